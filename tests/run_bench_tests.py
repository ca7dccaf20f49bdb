#!/usr/bin/env python3
import cmath
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "bench-tests"
VDD = 1.8
KELVIN = 300.15
BOLTZMANN = 1.380649e-23

# the sign-off tool's start-up file for sky130
INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
MODEL_FILES = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
               "models_bjt", "models_diodes", "models_resistors", "models_capacitors")

# ngspice forgets one of two definitions of a parameter that stands without braces, so the sign-off tool
# ends every deck with spare parameters, and so does this one
SPARE = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))

LOOPS = ("inst", "sum", "bp", "lp", "buffer")
FIGURES = {
    "gain": ["gain"], "flatness": ["deviation_pct"], "filter": ["q", "f0_khz"], "power": ["power_mw"],
    "startup": ["settle_us"], "channel": ["gain"], "noise": ["noise_nv"], "offset": ["offset_mv"],
    "cmrr": ["cmrr_db"], "thd": ["thd_db", "hd2_db", "hd3_db", "out_vpp"],
    "stability": [f"pm_{loop}" for loop in LOOPS] + [f"ugf_{loop}_mhz" for loop in LOOPS],
    "gm_cm": ["gm_spread_pct", "k_spread_pct", "k_mid_error_pct"],
    "ztransfer": ["zx_ratio_error_pct", "zx_mag_error_pct", "zx_phase_deg", "zerr_ua"],
    "offset_step": ["step_mv", "offset_low_mv", "offset_high_mv", "transition_v"],
}
NETLIST = re.compile(r"(?i)^\s*\.include\s+netlist/")
VALUE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*(error\b(?!: measure)|fatal\b|warning( from checkvalid|: (upper|lower) limit))|"
                   r"simulation\(s\) aborted|timestep too small|unable to open|undefined parameter|"
                   r"too (few|many) parameters for subcircuit")


class CannotRun(Exception):
    pass


@dataclasses.dataclass
class Case:
    bench: str
    name: str
    standins: tuple
    params: dict
    expect: dict = None
    models: bool = False


def known(bench, name, standins, params, models=False, **expect):
    return Case(bench, name, tuple(standins.split()), params, expect, models)


def fails(bench, name, standins, params, models=False):
    return Case(bench, name, tuple(standins.split()), params, None, models)


# expected figures

def worst_change(slope, curve):
    """Largest change in percent over the benches' 17 common modes, from 0.1 V to VDD - 0.1 V."""
    span = VDD / 2 - 0.1
    steps = [-span + n * 2 * span / 16 for n in range(17)]
    return 100 * max(abs(slope * d + curve * d * d) for d in steps)


def power(load):
    # the fixture's 10 uA and its 10 Mohm into the stand-in's 10 kohm
    bias = (10e-6 + VDD / 10e6) / (1 / 10e3 + 1 / 10e6) / 10e3
    return VDD * (load + bias) * 1e3


def noise(rx):
    return math.sqrt(4 * BOLTZMANN * KELVIN * (500 + 500 + rx)) * 1e9


def bend(freq, b2, b3):
    """thd_db, hd2_db, hd3_db and out_vpp of the bent channel."""
    a = 0.6 / abs(1 + 1j * freq / 100e3)
    first = a + 0.75 * b3 * a ** 3
    second = abs(b2) * a ** 2 / 2
    third = abs(b3) * a ** 3 / 4
    db = lambda x: 20 * math.log10(x) if x else -400
    return db(math.hypot(second, third) / first), db(second / first), db(third / first), 2 * a + 2 * b3 * a ** 3


def stability(**given):
    """Worst phase margin and lowest unity-gain frequency of each stand-in loop over the bench's five dc points."""
    settings = {loop: dict(k=1000, alpha=0, p2=20e6, ro=1e-3, rin=1e12) for loop in LOOPS}
    for name, value in given.items():
        key, loop = name.split("_", 1)
        settings[loop][key] = value
    points = [(VDD / 2, 0), (0.1, 0), (VDD - 0.1, 0), (VDD / 2, 0.06), (VDD / 2, -0.06)]
    expect = {}
    for loop, setting in settings.items():
        margins, crossings = [], []
        for cm, dm in points:
            # the 20 kohm ADC load pulls VREF through its 100 ohm source
            vref = VDD / 2 + 100 * 10 * dm / 20e3
            sense = cm + dm / 2 if loop == "inst" else vref + 10 * dm
            k = setting["k"] * (1 + setting["alpha"] * (sense - 0.9))
            if loop == "inst":
                load = 1 / (1 / 2e3 + 1 / setting["rin"])
                k *= load / (setting["ro"] + load)
            gain = lambda f: k / ((1 + 1j * f / 1e3) * (1 + 1j * f / setting["p2"]) * (1 + 1j * f / 200e6))
            low, high = 1.0, 1e9
            for _ in range(100):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
            margins.append(180 + math.degrees(cmath.phase(gain(low))))
            crossings.append(low)
        expect[f"pm_{loop}"] = (min(margins), 0.3)
        expect[f"ugf_{loop}_mhz"] = (min(crossings) / 1e6, min(crossings) / 1e8)
    return expect


def ztransfer(z_gain, z_leak, z_pole, z_error):
    """Ratio, magnitude and phase errors of the Z copy, worst of the R1 and R2 cells."""
    ratio = magnitude = phase = 0

    # R1 and R2 as the kit makes them at tt
    for load in (18.7623e3, 2 * 18.7623e3):
        low = z_gain + z_leak * load
        high = low / (1 + 1j * 300e3 / z_pole)
        ratio = max(ratio, 100 * abs(low - 1))
        magnitude = max(magnitude, 100 * abs(low - 1), 100 * abs(abs(high) - 1))
        phase = max(phase, abs(math.degrees(cmath.phase(high))))
    return dict(zx_ratio_error_pct=(ratio, 0.002), zx_mag_error_pct=(magnitude, 0.002), zx_phase_deg=(phase, 0.002),
                zerr_ua=(z_error * 1e6, 1e-4))


WORST_FIRST = {"p2_inst": 2e6, "alpha_inst": 0.5, "alpha_sum": -0.5, "alpha_bp": 0.5, "p2_lp": 1e6,
               "p2_buffer": 5e6, "alpha_buffer": -0.3}
WORST_LAST = {"p2_inst": 2e6, "alpha_inst": -0.5, "alpha_sum": 0.5, "alpha_bp": -0.5, "p2_lp": 1e6,
              "alpha_lp": 0.4, "p2_buffer": 5e6, "alpha_buffer": 0.3}
INST_LOADED = {"ro_inst": 1e3, "rin_inst": 2e3}
GM_HIGH_K_LOW = {"gm_slope": 0.1, "gm_curve": 0.05, "k_slope": -0.01, "k_curve": 0.01, "k0": 1.003}
GM_LOW_K_HIGH = {"gm_slope": 0.1, "gm_curve": -0.02, "k_slope": -0.01, "k_curve": -0.01, "k0": 0.996}
R2_WORSE = {"z_gain": 1.004, "z_leak": -0.16e-6, "z_pole": 30e6, "z_error": 0.2e-6}
R1_WORSE = {"z_gain": 1.004, "z_leak": -0.05e-6, "z_pole": 10e6, "z_error": -0.2e-6}


def cases():
    linear, bent, lowpass = "linear_channel.spice", "bent_channel.spice", "lowpass_channel.spice"
    cell = "conveyor_cell.spice"
    follower = "follower_cell.spice"
    thd, hd2, hd3, _ = bend(10e3, 0.004, 0.01)
    swing_thd, _, _, swing_bent = bend(50e3, 0.004, 0.01)
    _, _, _, swing = bend(50e3, 0, 0)
    at_1k = 10 / abs(1 + 1j * 0.01)
    return [
        known("gain", "nominal", linear, {}, gain=(at_1k, 1e-3)),
        known("gain", "half", linear, {"g": 5}, gain=(at_1k / 2, 1e-3)),
        fails("gain", "dead", linear, {"g": 0}),
        fails("gain", "inverted", linear, {"g": -10}),
        fails("gain", "resting_high", linear, {"vos": 0.4}),
        fails("gain", "no_channel", "absent_channel.spice", {}),

        known("flatness", "flat", linear, {}, deviation_pct=(0, 1e-3)),
        known("flatness", "worst_high", linear, {"slope": 0.03, "curve": 0.02},
              deviation_pct=(worst_change(0.03, 0.02), 1e-3)),
        known("flatness", "worst_low", linear, {"slope": -0.03, "curve": 0.02},
              deviation_pct=(worst_change(-0.03, 0.02), 1e-3)),
        known("flatness", "worst_low_falling", linear, {"slope": 0.03, "curve": -0.02},
              deviation_pct=(worst_change(0.03, -0.02), 1e-3)),
        fails("flatness", "dead_at_low_rail", linear, {"slope": 1.25}),
        fails("flatness", "resting_high", linear, {"vos": 0.4}),

        known("filter", "butterworth", lowpass, {}, q=(0.707, 2e-3), f0_khz=(100, 0.2)),
        known("filter", "peaking", lowpass, {"lp_f0": "40k", "lp_q": 2, "lp_gain": 0.8}, q=(2, 5e-3), f0_khz=(40, 0.1)),
        fails("filter", "inverted", lowpass, {"lp_gain": -1}),
        fails("filter", "low_passband", lowpass, {"lp_gain": 0.3}),
        fails("filter", "garbled", "garbled_channel.spice", {}),

        known("power", "half_milliamp", "loaded_channel.spice", {"load": "500u"}, power_mw=(power(500e-6), 1e-4)),
        known("power", "one_milliamp", "loaded_channel.spice", {"load": "1m"}, power_mw=(power(1e-3), 1e-4)),
        fails("power", "generator", "loaded_channel.spice", {"load": "-1m"}),
        fails("power", "no_channel", "absent_channel.spice", {}),

        known("startup", "ringing", "startup_ring.spice", {}, settle_us=(62, 0.05)),
        known("startup", "rising", "startup_rise.spice", {}, settle_us=(57.6, 0.05)),
        known("startup", "quiet", "startup_quiet.spice", {}, settle_us=(0, 1e-6)),
        fails("startup", "drifting", "startup_drift.spice", {}),

        known("channel", "linear", linear, {}, gain=(at_1k, 2e-3)),
        known("channel", "tones", "tone_channel.spice", {}, gain=(6, 2e-3)),
        fails("channel", "inverted", linear, {"g": -10}),
        fails("channel", "garbled", "garbled_channel.spice", {}),

        known("noise", "rx_2k", "noise_channel.spice", {}, noise_nv=(noise(2e3), 0.01)),
        known("noise", "rx_8k_gain_5", "noise_channel.spice", {"rx": "8k", "g": 5}, noise_nv=(noise(8e3), 0.01)),
        fails("noise", "silent_rx", "noise_channel.spice", {"rx_noisy": 0}),
        fails("noise", "no_channel", "absent_channel.spice", {}),

        known("offset", "input_plus", linear, {"vid": "2m"}, offset_mv=(2, 1e-3)),
        known("offset", "input_minus_low_cm", linear, {"vid": "-2m", "vicm": 0.1}, offset_mv=(-2, 1e-3)),
        known("offset", "output_gain_5", linear, {"vos": "-10m", "g": 5}, offset_mv=(-2, 1e-3)),
        fails("offset", "dead", linear, {"g": 0}),
        fails("offset", "resting_high", linear, {"vos": 0.5}),

        known("cmrr", "matched", linear, {}, cmrr_db=(200, 1e-3)),
        known("cmrr", "acm_10m", linear, {"acm": 0.01}, cmrr_db=(60, 0.01)),
        known("cmrr", "acm_minus_100m", linear, {"acm": -0.1}, cmrr_db=(40, 0.01)),
        fails("cmrr", "dead", linear, {"g": 0}),
        fails("cmrr", "no_channel", "absent_channel.spice", {}),

        known("thd", "bent", bent, {"b2": 0.004, "b3": 0.01},
              thd_db=(thd, 0.01), hd2_db=(hd2, 0.01), hd3_db=(hd3, 0.01)),
        known("thd", "square_law", bent, {"b2": 0.01}, hd2_db=(bend(10e3, 0.01, 0)[1], 0.01)),
        known("thd", "falling_cube", bent, {"b3": -0.004}, hd3_db=(bend(10e3, 0, -0.004)[2], 0.01)),
        known("thd", "linear", linear, {}, thd_db=(-250, 150)),
        fails("thd", "half_swing", linear, {"g": 5}),
        fails("thd", "drifting", linear, {"drift": "10m"}),
        fails("thd", "five_periods", linear, {"stop": "{settle + 5/freq}"}),

        known("thd", "bent_50k", bent, {"b2": 0.004, "b3": 0.01, "freq": "50k"}, thd_db=(swing_thd, 0.01),
              out_vpp=(swing_bent, 1e-3)),
        known("thd", "linear_50k", linear, {"freq": "50k"}, out_vpp=(swing, 1e-3)),
        fails("thd", "half_swing_50k", linear, {"g": 5, "freq": "50k"}),

        known("stability", "plain", "loops.spice", {}, **stability()),
        known("stability", "worst_first", "loops.spice", WORST_FIRST, **stability(**WORST_FIRST)),
        known("stability", "worst_last", "loops.spice", WORST_LAST, **stability(**WORST_LAST)),
        known("stability", "inst_loaded", "loops.spice", INST_LOADED, **stability(**INST_LOADED)),
        fails("stability", "sum_below_unity", "loops.spice", {"k_sum": 0.5}),
        fails("stability", "bp_peaking", "loops.spice", {"peak_bp": 1}),
        fails("stability", "lp_open", "loops.spice", {"k_lp": 0}),
        fails("stability", "no_blocks", "absent_loops.spice", {}),

        known("gm_cm", "flat", cell, {}, models=True,
              gm_spread_pct=(0, 1e-3), k_spread_pct=(0, 1e-3), k_mid_error_pct=(0, 1e-3)),
        known("gm_cm", "gm_high_k_low", cell, GM_HIGH_K_LOW, models=True, k_mid_error_pct=(0.3, 1e-3),
              gm_spread_pct=(worst_change(0.1, 0.05), 0.01), k_spread_pct=(worst_change(-0.01, 0.01), 0.01)),
        known("gm_cm", "gm_low_k_high", cell, GM_LOW_K_HIGH, models=True, k_mid_error_pct=(0.4, 1e-3),
              gm_spread_pct=(worst_change(0.1, -0.02), 0.01), k_spread_pct=(worst_change(-0.01, -0.01), 0.01)),
        fails("gm_cm", "inverted", cell, {"k0": -1}, models=True),
        fails("gm_cm", "no_cell", "absent_cell.spice", {}, models=True),
        fails("gm_cm", "dead_at_low_rail", cell, {"gm_slope": 1.25}, models=True),
        fails("gm_cm", "dead_at_high_rail", cell, {"gm_slope": -1.25}, models=True),

        known("ztransfer", "r2_worse", cell, R2_WORSE, models=True, **ztransfer(**R2_WORSE)),
        known("ztransfer", "r1_worse", cell, R1_WORSE, models=True, **ztransfer(**R1_WORSE)),
        fails("ztransfer", "inverted", cell, {"z_gain": -1}, models=True),
        fails("ztransfer", "no_cell", "absent_cell.spice", {}, models=True),

        known("offset_step", "rising", follower, {"vos_low": "0.1m", "vos_high": "0.6m", "vos_at": 1.2}, models=True,
              step_mv=(0.5, 2e-3), offset_low_mv=(0.1, 2e-3), offset_high_mv=(0.6, 2e-3), transition_v=(1.2, 0.011)),
        known("offset_step", "falling", follower, {"vos_low": "0.6m", "vos_high": "-0.4m", "vos_at": 0.5}, models=True,
              step_mv=(-1, 2e-3), offset_low_mv=(0.6, 2e-3), offset_high_mv=(-0.4, 2e-3), transition_v=(0.5, 0.011)),
        fails("offset_step", "dead", follower, {"gain": 0}, models=True),
        fails("offset_step", "low_gain", follower, {"gain": 1}, models=True),
        fails("offset_step", "no_cell", "absent_cell.spice", {}, models=True),
    ]


def models():
    if not os.environ.get("PDK_ROOT"):
        raise CannotRun("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous")
    paths = [folder / f"{name}.spice" for name in MODEL_FILES]
    for path in paths:
        if not path.is_file():
            raise CannotRun(f"{path} is missing")
    switches = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    return [switches, *(f".include {path}" for path in paths)]


def deck(case):
    lines = (ROOT / "bench" / f"{case.bench}.spice").read_text().splitlines()
    body = [line for line in lines[1:] if not NETLIST.match(line) and line.strip().lower() != ".end"]
    header = (models() if case.models else []) + [".temp 27", f".param vdd={VDD}"]
    standins = [f".include {CASES / name}" for name in case.standins]
    params = [f".param {name}={value}" for name, value in ({"vdd": VDD} | case.params).items()]
    return "\n".join([f"* {case.bench} {case.name}", *header, *standins, *body, *params, SPARE, ".end", ""])


def run(case):
    folder = WORK / f"{case.bench}.{case.name}"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(INIT.format(root=ROOT))
    (folder / "run.sp").write_text(deck(case))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotRun(str(error).splitlines()[0])
    (folder / "run.log").write_text(done.stdout)
    return done.returncode, done.stdout


def judge(case, code, log):
    values = {}
    for name, text in VALUE.findall(log):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            values[name.lower()] = math.nan
    errors = [match.group(0).strip() for match in ERROR.finditer(log)]
    printed = {name: values[name] for name in FIGURES[case.bench] if name in values}
    if case.expect is None:
        if printed:
            return False, f"printed {show(printed)}"
        if code == 0 and not errors:
            return False, "exited 0 with no error"
        return True, f"exit {code}, {first_error(log) or 'no figure'}"
    if code != 0 or errors:
        return False, f"exit {code}, {first_error(log) or errors[0]}"
    wrong = [f"{name} = {values.get(name)} (want {want:.6g} +- {tolerance:g})"
             for name, (want, tolerance) in case.expect.items()
             if not abs(values.get(name, math.nan) - want) <= tolerance]
    if wrong:
        return False, ", ".join(wrong)
    return True, show({name: values[name] for name in case.expect})


def show(values):
    return ", ".join(f"{name} = {value:.6g}" for name, value in values.items())


def first_error(log):
    lines = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    return lines[0][:120] if lines else ""


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    passed = failed = 0
    for case in cases():
        try:
            ok, detail = judge(case, *run(case))
        except CannotRun as error:
            ok, detail = False, f"cannot run: {error}"
        print(f"{'pass' if ok else 'FAIL'}  {case.bench} {case.name}: {detail}", flush=True)
        passed, failed = passed + ok, failed + (not ok)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
