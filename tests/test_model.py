#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "model-tests"
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

VDD = 1.8
BASE = dict(GAIN=10.0, OFFSET=0.0, CM_GAIN=0.0, F0=100e3, Q=0.707, FILTER_GAIN=1.0, FILTER_OFFSET=0.0,
            BUFFER_GAIN=1.0, BUFFER_OFFSET=0.0, A2=0.0, A3=0.0, Z_HEADROOM_LOW=0.1, Z_HEADROOM_HIGH=0.1, Z_KNEE_LOW=0.05,
            Z_KNEE_HIGH=0.05, X_HEADROOM_LOW=0.1, X_HEADROOM_HIGH=0.1, X_KNEE_LOW=0.05, X_KNEE_HIGH=0.05)


# expected figures

def lowpass_corner(f0, q):
    """-3 dB frequency of a second-order low-pass, from |H|^2 = 1/2."""
    b = 1 / q ** 2 - 2
    return f0 * math.sqrt((-b + math.sqrt(b * b + 4)) / 2)


def lowpass(f0, q, gain=1.0):
    return lambda f: gain / (1 + 1j * f / (q * f0) - (f / f0) ** 2)


def sweep(transfer, start=100, stop=10e6, per_decade=200):
    count = round(per_decade * math.log10(stop / start))
    return [(start * 10 ** (n / per_decade), transfer(start * 10 ** (n / per_decade))) for n in range(count + 1)]


def tone(amplitude, second=0.0, third=0.0, periods=2, per_period=200):
    count = periods * per_period
    return [amplitude * (math.sin(2 * math.pi * periods * n / count)
                         + second * math.cos(4 * math.pi * periods * n / count)
                         + third * math.sin(6 * math.pi * periods * n / count)) + 0.05 for n in range(count)]


def bent(x, start, width):
    """The model's own knee on both sides, start and width given as (low, high)."""
    if x > start[1]:
        return start[1] + width[1] * (1 - math.exp(-(x - start[1]) / width[1]))
    if x < start[0]:
        return start[0] - width[0] * (1 - math.exp((x - start[0]) / width[0]))
    return x


def ramp(start, width, out_start=None, out_width=None, gain=10.0, span=0.12, count=751, expand=False):
    """(time, drive, vf, out) rows of the bench's ramp: up to +span by 0.5 ms, down to -span by 1.5 ms. vf
    bends with the given knees, and OUT follows vf with its own knees or none."""
    rows = []
    for n in range(count):
        time = 1.5e-3 * n / (count - 1)
        drive = span * time / 0.5e-3 if time <= 0.5e-3 else span * (1 - 2 * (time - 0.5e-3) / 1e-3)
        line = gain * drive
        vf = bent(line, start, width)
        if expand and line > start[1]:
            vf = line + 0.3 * (line - start[1]) ** 2
        out = bent(0.999 * vf - 1e-4, out_start, out_width) if out_start else 0.999 * vf - 1e-4
        rows.append([time, drive, vf, out])
    return rows


def thd_of(second, third):
    return 20 * math.log10(math.hypot(second, third))


def bent_tone(amplitude, a2, a3, phase=0.0, count=400, periods=2):
    """A sine through u + a2 u^2 + a3 u^3."""
    line = [amplitude * math.sin(2 * math.pi * periods * n / count + phase) for n in range(count)]
    return [u + a2 * u * u + a3 * u ** 3 for u in line]


def polynomial_case(a2, a3, phase=0.0, model_a2=0.0, model_a3=0.0, amplitudes=(0.4, 0.6)):
    """a2 and a3 fitted to the tones of one polynomial against those of another."""
    def case():
        transistor = [model.harmonics(bent_tone(a, a2, a3, phase), 2) for a in amplitudes]
        bare = [model.harmonics(bent_tone(a, model_a2, model_a3, 0.3), 2) for a in amplitudes]
        return model.polynomial(transistor, bare)
    return case


def tone_file_case(text):
    def case():
        path = Path(tempfile.mkdtemp(prefix="tonefile_", dir=WORK)) / "tone.txt"
        path.write_text(text)
        return len(model.read_tone(path))
    return case


def tone_rows(count, step=10e-9, drift=0.0):
    return "time level\n" + "".join(f"{n * step:.9e} {math.sin(2 * math.pi * 1e4 * n * step) + drift * n:.9e}\n"
                                     for n in range(count))


def model_polynomial_case(a2, a3):
    """The compiled model's own harmonics, read back as its polynomial."""
    def case():
        folder = Path(tempfile.mkdtemp(prefix="poly_", dir=WORK))
        channel = model.Model(folder, dict(BASE, A2=a2, A3=a3), VDD)
        with_polynomial = [channel.harmonics(a) for a in (0.04, 0.06)]
        channel = model.Model(folder, BASE, VDD)
        without = [channel.harmonics(a) for a in (0.04, 0.06)]
        return model.polynomial(with_polynomial, without)
    return case


def sweep_case(measure, reach):
    def case():
        path = Path(tempfile.mkdtemp(prefix="sweep_", dir=WORK)) / "sweep.txt"
        model.write_sweep(path, model.sweep(measure, reach), "tt", 1.62)
        rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines()
                if not line.startswith("#")]
        if not all(len(row) == 2 for row in rows) or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
            raise model.BenchError("the sweep file is not two rising columns")
        return len(rows), rows[0][0], rows[-1][0], rows[-1][1]
    return case


def swing_curve(points):
    """A THD curve from (amplitude, thd_db) corners, linear in between, with the swing twice the amplitude."""
    def measure(amplitude):
        for (a1, t1), (a2, t2) in zip(points, points[1:]):
            if a1 <= amplitude <= a2:
                return 2 * amplitude, t1 + (t2 - t1) * (amplitude - a1) / (a2 - a1)
        raise ValueError(amplitude)
    return measure


# cases: each returns the figure it checks, or raises model.BenchError

def model_corner_case(f0, q):
    def case():
        folder = Path(tempfile.mkdtemp(prefix="corner_", dir=WORK))
        channel = model.Model(folder, dict(BASE, F0=f0, Q=q), VDD)
        return channel.corner(2e-3)
    return case


def model_tone_case(figure, **given):
    def case():
        folder = Path(tempfile.mkdtemp(prefix="tone_", dir=WORK))
        channel = model.Model(folder, dict(BASE, **given), VDD)
        if figure == "top":
            return max(channel.record("sine", 0.02, 10e3, 10000, 20000, 50))
        return channel.tone(0.02)[figure]
    return case


def limits_case(side, start, width, out_start=None, out_width=None, stage="z", expand=False):
    def case():
        limits = model.swing_limits(ramp(start, width, out_start, out_width, expand=expand), 0.5e-3, VDD)
        if limits[stage][side] is None:
            return None
        return model.knee(*limits[stage][side])
    return case


def headroom_case():
    limits = model.swing_limits(ramp((-0.75, 0.6), (0.06, 0.03)), 0.5e-3, VDD)
    values = model.parameters((0, 0, 0), (10, 0, 1, 0), (0, 0), dict(f0=1e5, q=0.707, gain=1), limits, VDD)
    return tuple(values[name] for name in ("Z_HEADROOM_LOW", "Z_HEADROOM_HIGH", "X_HEADROOM_LOW", "X_HEADROOM_HIGH"))


def resting_case(rest):
    limits = model.swing_limits(ramp((-0.75, 0.6), (0.06, 0.03)), 0.5e-3, VDD)
    return lambda: model.parameters(rest, (10, 0, 1, 0), (0, 0), dict(f0=1e5, q=0.707, gain=1), limits, VDD)["OFFSET"]


def file_case(name, columns):
    return lambda: model.read_table(CASES / name, columns)


def echo_case(text, key, count):
    return lambda: model.read_echo(text, key, count)


def main_without(variable):
    """The bench with one variable of its environment missing, or with a header file that is missing."""
    def case():
        folder = Path(tempfile.mkdtemp(prefix="bench_", dir=WORK))
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
        environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / "absent_header.spice"),
                           SIGNOFF_NETLIST=str(CASES / "conveyor_cell.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
        environment.pop(variable, None)
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py")], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
        if done.returncode != 0 and " = " not in done.stdout:
            raise model.BenchError(done.stdout.strip())
        return done.stdout.strip()
    return case


def cases():
    corner = lowpass_corner(100e3, 0.707)
    return [
        ("corner_butterworth", lambda: model.falling_crossing(sweep(lowpass(100e3, 0.707))), (corner, corner * 1e-4)),
        ("corner_peaking", lambda: model.falling_crossing(sweep(lowpass(60e3, 1.5, gain=0.9))),
         (lowpass_corner(60e3, 1.5), 10)),
        ("corner_damped", lambda: model.falling_crossing(sweep(lowpass(150e3, 0.5, gain=10))),
         (lowpass_corner(150e3, 0.5), 15)),
        ("corner_not_at_reference", lambda: model.falling_crossing(sweep(lowpass(100e3, 0.707), start=1e3)), None),
        ("corner_never_falls", lambda: model.falling_crossing(sweep(lowpass(100e3, 0.707), stop=50e3)), None),

        ("model_corner_butterworth", model_corner_case(100e3, 0.707), (corner, corner * 2e-4)),
        ("model_corner_peaking", model_corner_case(80e3, 1.2), (lowpass_corner(80e3, 1.2), 20)),
        ("model_corner_damped", model_corner_case(120e3, 0.6), (lowpass_corner(120e3, 0.6), 25)),

        ("thd_third", lambda: model.distortion(tone(0.5, third=0.01), 2), (thd_of(0, 0.01), 0.01)),
        ("thd_second_and_third", lambda: model.distortion(tone(0.3, second=0.003, third=0.001), 2),
         (thd_of(0.003, 0.001), 0.01)),
        ("thd_pure", lambda: model.distortion(tone(0.5), 2), (-250, 150)),
        ("thd_part_period", lambda: model.distortion(tone(0.5)[:-7], 2), None),
        ("thd_silent", lambda: model.distortion([0.05] * 400, 2), None),
        ("model_tone_linear", model_tone_case(1), (-250, 150)),
        ("model_tone_swing", model_tone_case(0), (2 * 0.02 * 10 * abs(lowpass(100e3, 0.707)(10e3)), 1e-3)),
        ("model_tone_clipped_high", model_tone_case(1, Z_HEADROOM_HIGH=0.85, Z_KNEE_HIGH=1e-3), (-15, 10)),
        ("model_tone_clipped_top", model_tone_case("top", Z_HEADROOM_HIGH=0.85, Z_KNEE_HIGH=1e-3), (0.051, 0.001)),
        ("model_tone_knee_not_compounded", model_tone_case("top", Z_HEADROOM_HIGH=0.75, Z_KNEE_HIGH=0.05),
         (0.15 + 0.05 * (1 - math.exp(-(0.15 + 0.05 * (1 - math.exp(-1)) - 0.15) / 0.05)), 4e-3)),
        ("model_tone_clipped_bottom", model_tone_case("top", X_HEADROOM_LOW=0.85, X_KNEE_LOW=1e-3), (0.2, 0.001)),
        ("model_tone_clipped_swing", model_tone_case(0, Z_HEADROOM_HIGH=0.85, Z_KNEE_HIGH=1e-3), (0.25, 0.01)),

        ("swing_monotonic", lambda: model.largest_swing(swing_curve([(0, -100), (1, -50)]), [0.1 * n for n in
                                                                                              range(1, 11)]),
         (1.6, 0.01)),
        ("swing_dip_after_first_miss", lambda: model.largest_swing(
            swing_curve([(0, -100), (0.4, -55), (0.6, -80), (1, -50)]), [0.1 * n for n in range(1, 11)]),
         (2 * 0.4 * 40 / 45, 0.01)),
        ("swing_miss_before_dip", lambda: model.largest_swing(
            swing_curve([(0, -100), (0.4, -80), (0.6, -55), (1, -100)]), [0.1 * n for n in range(1, 11)]),
         (2 * (0.4 + 0.2 * 20 / 25), 0.01)),
        ("swing_never_misses", lambda: model.largest_swing(swing_curve([(0, -100), (1, -70)]),
                                                          [0.1 * n for n in range(1, 11)]), None),
        ("swing_misses_at_once", lambda: model.largest_swing(swing_curve([(0, -50), (1, -40)]),
                                                            [0.1 * n for n in range(1, 11)]), None),

        ("knee_high_tighter", limits_case("high", (-0.75, 0.6), (0.06, 0.03)), ((0.6, 0.03), 1e-3)),
        ("knee_low_of_high_tighter", limits_case("low", (-0.75, 0.6), (0.06, 0.03)), ((-0.75, 0.06), 1e-3)),
        ("knee_low_tighter", limits_case("low", (-0.55, 0.7), (0.03, 0.06)), ((-0.55, 0.03), 1e-3)),
        ("knee_high_of_low_tighter", limits_case("high", (-0.55, 0.7), (0.03, 0.06)), ((0.7, 0.06), 1e-3)),
        ("knee_out_high", limits_case("high", (-0.8, 0.8), (0.03, 0.03), (-0.7, 0.5), (0.03, 0.02), stage="x"),
         ((0.5, 0.02), 2e-3)),
        ("knee_out_low", limits_case("low", (-0.8, 0.8), (0.03, 0.03), (-0.5, 0.7), (0.02, 0.03), stage="x"),
         ((-0.5, 0.02), 2e-3)),
        ("knee_out_follows", limits_case("high", (-0.6, 0.6), (0.03, 0.03), stage="x"), (None, 0)),
        ("headroom_from_rails", headroom_case, ((0.15, 0.3, 0, 0), 1e-3)),
        ("offset_input_referred", resting_case((0.02, 0.02, 0.02)), (0.002, 1e-12)),
        ("resting_at_rail", resting_case((0.02, 0.02, -0.8)), None),
        ("knee_expanding", limits_case("high", (-0.6, 0.6), (0.05, 0.05), expand=True), None),
        ("knee_beyond_ramp", limits_case("high", (-2.0, 2.0), (0.05, 0.05)), None),

        ("polynomial_negative_second_negative_third", polynomial_case(-0.02, -0.05), ((-0.02, -0.05), 1e-4)),
        ("polynomial_positive_second_negative_third", polynomial_case(0.03, -0.01), ((0.03, -0.01), 1e-4)),
        ("polynomial_negative_second_positive_third", polynomial_case(-0.01, 0.03), ((-0.01, 0.03), 1e-4)),
        ("polynomial_shifted_fundamental", polynomial_case(0.02, 0.04, phase=0.9), ((0.02, 0.04), 1e-4)),
        ("polynomial_above_the_model", polynomial_case(-0.03, -0.06, model_a2=-0.01, model_a3=-0.02),
         ((-0.02, -0.04), 1e-4)),
        ("polynomial_below_the_model", polynomial_case(0.01, 0.01, model_a2=0.03, model_a3=0.05),
         ((-0.02, -0.04), 1e-4)),
        ("step_quadrature", lambda: model.step_along(0.003, 0.001 + 0.004j, 1), ((math.sqrt(17) - 3) * 1e-3, 1e-9)),
        ("step_quadrature_third", lambda: model.step_along(0.003j, 0.004 - 0.001j, 1j),
         ((-math.sqrt(17) - 3) * 1e-3, 1e-9)),
        ("step_unreachable", lambda: model.step_along(0.004j, 0.001, 1), (0, 1e-12)),
        ("polynomial_one_tone", polynomial_case(0.02, 0.02, amplitudes=(0.5,)), None),
        ("harmonics_silent", lambda: model.harmonics([0.0] * 400, 2), None),
        ("harmonics_part_period", lambda: model.harmonics(bent_tone(0.5, 0.01, 0.01)[:-3], 2), None),
        ("model_polynomial", model_polynomial_case(-0.04, 0.08), ((-0.04, 0.08), 1e-3)),
        ("model_polynomial_thd", model_tone_case(1, A2=0.05), (20 * math.log10(0.05 * 0.2 * abs(
            lowpass(100e3, 0.707)(10e3)) / 2), 0.3)),
        ("tone_file", tone_file_case(tone_rows(10100)), (10000, 0)),
        ("tone_file_drifting", tone_file_case(tone_rows(10100, drift=1e-7)), None),
        ("tone_file_short", tone_file_case(tone_rows(8000)), None),
        ("tone_file_coarse", tone_file_case(tone_rows(10100, step=20e-9)), None),
        ("tone_file_garbled", tone_file_case(tone_rows(10100).replace("e-05 ", "e-05 x", 1)), None),
        ("sweep_rising", sweep_case(lambda target: (0.99 * target, -80 + 20 * target), 1.4),
         ((15, 0.198, 1.386, -52), 1e-3)),
        ("sweep_flat", sweep_case(lambda target: (min(target, 1.0), -70), 1.4), None),
        ("table_garbled", file_case("garbled_ramp.txt", 4), None),
        ("table_short_line", file_case("short_ramp.txt", 4), None),
        ("table_missing", file_case("absent_ramp.txt", 4), None),
        ("echo_present", echo_case("rest -1e-3 2e-3 0.5\ndone\n", "rest", 3), ((-1e-3, 2e-3, 0.5), 1e-12)),
        ("echo_missing", echo_case("differential 1 0 1 0\n", "rest", 3), None),
        ("echo_garbled", echo_case("rest -1e-3 2e-3 nan\n", "rest", 3), None),
        ("echo_short", echo_case("rest -1e-3 2e-3\n", "rest", 3), None),
        ("agreement_model_high", lambda: model.agreement(103e3, 100e3), (3, 1e-9)),
        ("agreement_model_low", lambda: model.agreement(98e3, 100e3), (2, 1e-9)),
        ("agreement_no_corner", lambda: model.agreement(98e3, 0), None),
        ("signed_negative", lambda: model.signed(-3.0, 4.0), (-5.0, 1e-12)),
        ("signed_positive", lambda: model.signed(3.0, -4.0), (5.0, 1e-12)),
        ("bench_without_header", main_without("SIGNOFF_HEADER"), None),
        ("bench_without_supply", main_without("SIGNOFF_VDD"), None),
        ("bench_header_file_missing", main_without(None), None),
    ]


def close(value, want, tolerance):
    if want is None or value is None:
        return want is None and value is None
    if isinstance(want, tuple):
        return len(value) == len(want) and all(close(v, w, tolerance) for v, w in zip(value, want))
    return abs(value - want) <= tolerance


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    passed = failed = 0
    for name, case, expect in cases():
        try:
            value = case()
        except model.BenchError as error:
            ok = expect is None
            detail = f"fails: {error}"
        else:
            if expect is None:
                ok, detail = False, f"gave {value!r} where it must fail"
            else:
                ok = close(value, *expect)
                detail = f"{value!r}" + ("" if ok else f" (want {expect[0]!r} +- {expect[1]:g})")
        print(f"{'pass' if ok else 'FAIL'}  model {name}: {detail}", flush=True)
        passed, failed = passed + ok, failed + (not ok)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
