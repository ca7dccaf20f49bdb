#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


class Values(unittest.TestCase):
    def setUp(self):
        self.values = datasheet.read_values(CASES / "values.csv")

    def pick(self, row):
        return [value for value in self.values if value["row"] == row]

    def test_places_read(self):
        offset = self.pick("offset")
        self.assertEqual([v["at"] for v in offset], ["vicm=0.1", "vicm=1.7"])
        self.assertEqual({v["statistic"] for v in offset}, {"sigma"})
        self.assertEqual([v["sample"] for v in self.pick("cmrr")], ["1", "2", "3"])
        thd = self.pick("thd_mismatch")[0]
        self.assertEqual((thd["corner"], thd["at"], thd["sample"], thd["value"]), ("tt", "vdd=1.62", "7", -37.0))
        self.assertEqual(self.pick("thd_50k")[0]["at"], "freq=50k vdd=1.62")
        self.assertEqual({v["statistic"] for v in self.pick("offset_step")}, {"3sigma"})

    def test_corner_summary(self):
        summary = datasheet.summarise({}, self.pick("gain"))
        self.assertEqual((summary["min"], summary["typ"], summary["max"]), (9.95, 9.98, 10.01))
        self.assertEqual(summary["conditions"], "tt, ss_cold, ff_hot")

    def test_summary_in_both_orders(self):
        gain = self.pick("gain")
        for order in (gain, list(reversed(gain))):
            summary = datasheet.summarise({}, order)
            self.assertEqual((summary["min"], summary["max"]), (9.95, 10.01))
            self.assertEqual(summary["typ"], 9.98)

    def test_sample_summary(self):
        summary = datasheet.summarise({}, self.pick("cmrr"))
        self.assertEqual((summary["min"], summary["typ"], summary["max"]), (66.6, 73.4, 80.1))
        self.assertEqual(summary["conditions"], "3 samples at tt")

    def test_statistic_summary(self):
        summary = datasheet.summarise({}, self.pick("offset"))
        self.assertIsNone(summary["typ"])
        self.assertEqual((summary["min"], summary["max"]), (2.6, 2.8))
        self.assertEqual(summary["conditions"], "sigma of 30 samples at tt; vicm=0.1; vicm=1.7")

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(CASES / "values_garbled.csv")

    def test_unknown_corner_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(CASES / "values_unknown_corner.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(CASES / "no_values.csv")


class Statuses(unittest.TestCase):
    def test_status_column(self):
        self.assertEqual(datasheet.read_statuses(CASES / "table.md"),
                         [("channel gain at 1 kHz", "met on the schematic"),
                          ("total harmonic distortion", "missed on the schematic")])

    def test_garbled_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_statuses(CASES / "table_garbled.md")

    def test_rows_must_match_table(self):
        rows = [{"name": "gain", "figure": "gain.gain", "about": "channel gain at 1 kHz", "min": 9.8, "max": 10.2},
                {"name": "thd", "figure": "thd.thd_db", "about": "something else", "max": -60}]
        values = [v for v in datasheet.read_values(CASES / "values.csv") if v["row"] == "gain"]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.table(rows, values, datasheet.read_statuses(CASES / "table.md"), "schematic")
        rows[1]["about"] = "total harmonic distortion"
        lines = datasheet.table(rows, values, datasheet.read_statuses(CASES / "table.md"), "schematic")
        self.assertEqual(lines[0][2:5], ["9.950", "9.980", "10.01"])
        self.assertEqual(lines[1][7], "missed")


if __name__ == "__main__":
    unittest.main()
