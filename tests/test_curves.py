#!/usr/bin/env python3
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import curves  # noqa: E402

CASES = ROOT / "tests" / "cases" / "curves"


class ResponseTable(unittest.TestCase):
    def test_values_read_as_written(self):
        rows = curves.read_response(CASES / "response.txt")
        self.assertEqual(len(rows), 25)
        self.assertEqual(rows[0], (10.0, 20.0, -0.01))
        self.assertAlmostEqual(rows[21][1], 12.0)
        self.assertAlmostEqual(rows[-1][1], 0.0)

    def test_garbled_line_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_response(CASES / "response_garbled.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_response(CASES / "no_such_response.txt")


class GmRows(unittest.TestCase):
    def test_rows_in_order(self):
        rows = curves.read_gm(CASES / "gm_cm.log")
        self.assertEqual([r[0] for r in rows], [0.1, 0.5, 0.9, 1.3, 1.7])
        self.assertEqual(rows[2], (0.9, 120.0, 1.002))

    def test_garbled_row_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_gm(CASES / "gm_cm_garbled.log")


class Figures(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp(dir=ROOT / "build"))
        path = folder / "run.log"
        path.write_text(text)
        return path

    def test_one_figure(self):
        self.assertEqual(curves.read_figure(self.write("a = 1\noffset_mv = -2.5\n"), "offset_mv"), -2.5)

    def test_figure_twice_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_figure(self.write("offset_mv = 1\noffset_mv = 2\n"), "offset_mv")

    def test_figure_missing_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_figure(self.write("gain = 10\n"), "offset_mv")

    def test_offsets_grouped_and_uneven_fails(self):
        folder = Path(tempfile.mkdtemp(dir=ROOT / "build"))
        for vicm in (0.1, 0.9):
            for sample in range(1, 11):
                run = folder / f"tt_vicm_{vicm}_sample_{sample}"
                run.mkdir()
                (run / "run.log").write_text(f"offset_mv = {vicm * sample}\n")
        groups = curves.read_offsets(folder)
        self.assertEqual(list(groups), [0.1, 0.9])
        self.assertAlmostEqual(groups[0.9][9], 9.0)
        (folder / "tt_vicm_0.9_sample_11").mkdir()
        (folder / "tt_vicm_0.9_sample_11" / "run.log").write_text("offset_mv = 1\n")
        with self.assertRaises(curves.CurveError):
            curves.read_offsets(folder)


if __name__ == "__main__":
    (ROOT / "build").mkdir(exist_ok=True)
    unittest.main()
