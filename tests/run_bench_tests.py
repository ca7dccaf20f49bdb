#!/usr/bin/env python3
import cmath
import dataclasses
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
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
STAGES = [f"{stage}_{figure}_db" for stage in ("x", "vf", "lp", "copy") for figure in ("thd", "hd2", "hd3")]
FIGURES = {
    "gain": ["gain"], "flatness": ["deviation_pct"], "filter": ["q", "f0_khz"],
    "power": ["power_mw", "power_tone_mw"], "startup": ["settle_us", "settle_fast_us", "settle_slow_us"],
    "channel": ["gain"], "noise": ["noise_nv"], "offset": ["offset_mv"],
    "cmrr": ["cmrr_db"], "thd": ["thd_db", "hd2_db", "hd3_db", "out_vpp", *STAGES],
    "stability": [f"pm_{loop}" for loop in LOOPS] + [f"ugf_{loop}_mhz" for loop in LOOPS] + ["pm_vref"],
    "gm_cm": ["gm_spread_pct", "k_spread_pct", "k_mid_error_pct"],
    "ztransfer": ["zx_ratio_error_pct", "zx_mag_error_pct", "zx_phase_deg", "zerr_ua"],
    "cell": ["x_rout_ohm", "x_drive_ua", "cell_current_ua", "cell_offset_mv"],
    "offset_step": ["step_mv", "offset_low_mv", "offset_high_mv", "transition_v"],
    "regulators": ["pm_zreg_p", "pm_zreg_n", "pm_xreg_p", "pm_xreg_n", "pm_regulators", "z_rout_mohm",
                   "z_rout_level_v"],
}
BENCHES = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())["bench"]
POSTS = {bench["name"]: bench["post"] for bench in BENCHES if "post" in bench}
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
    response: str = None


def known(bench, name, standins, params, models=False, **expect):
    return Case(bench, name, tuple(standins.split()), params, expect, models)


def fails(bench, name, standins, params, models=False):
    return Case(bench, name, tuple(standins.split()), params, None, models)


def fitted(name, response, **expect):
    """The filter's post script alone, on a response file written here."""
    return Case("filter", name, (), {}, expect or None, response=response)


def sweep(transfer, start=100, stop=10e6, per_decade=200):
    count = round(per_decade * math.log10(stop / start))
    lines = ["frequency real_part imag_part"]
    for n in range(count + 1):
        f = start * 10 ** (n / per_decade)
        h = transfer(1j * f)
        lines.append(f"{f:.10e} {h.real:.10e} {h.imag:.10e}")
    return "\n".join(lines) + "\n"


def biquad(f0, q, zero=math.inf, gain=1.0, extra=math.inf):
    return lambda s: (gain * (1 + s / zero) / (1 + s / (q * f0) + (s / f0) ** 2) / (1 + s / extra))


# expected figures

def worst_change(slope, curve):
    """Largest change in percent over the benches' 17 common modes, from 0.1 V to VDD - 0.1 V."""
    span = VDD / 2 - 0.1
    steps = [-span + n * 2 * span / 16 for n in range(17)]
    return 100 * max(abs(slope * d + curve * d * d) for d in steps)


def power(load, signal_load=0):
    # the fixture's 10 uA and its 10 Mohm into the stand-in's 10 kohm, and the mean of |sin| on the signal load
    bias = (10e-6 + VDD / 10e6) / (1 / 10e3 + 1 / 10e6) / 10e3
    return VDD * (load + bias + signal_load * 2 / math.pi) * 1e3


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


def spectrum(samples):
    """Bins 0 to N - 1 of the DFT of one period of N samples."""
    count = len(samples)
    return [sum(value * cmath.exp(-2j * math.pi * k * n / count) for n, value in enumerate(samples)) / count
            for k in range(count)]


def through_pole(samples, freq, pole):
    """One period of samples in the steady state of a first-order low-pass."""
    count = len(samples)
    bins = [value / (1 + 1j * (k if k <= count // 2 else k - count) * freq / pole)
            for k, value in enumerate(spectrum(samples))]
    return [sum(value * cmath.exp(2j * math.pi * k * n / count) for k, value in enumerate(bins)).real
            for n in range(count)]


def cubic(samples, b1, b2, b3):
    return [b1 * value + b2 * value ** 2 + b3 * value ** 3 for value in samples]


def stages(freq=10e3, x_gain=1, x2=0, x3=0, z_gain=10, z_pole=math.inf, z2=0, z3=0, lp2=0, lp3=0, out2=0, out3=0):
    """THD, HD2 and HD3 of the staged channel at X, vf, LP and OUT, and of the Z copy's share: vf's harmonics less
    X's carried at the vf/X gain of the fundamental, relative to vf's fundamental."""
    # 256 points per period hold the 81st harmonic of the four cubics without aliasing
    points = 256
    source = [0.06 * math.sin(2 * math.pi * n / points) for n in range(points)]
    x = cubic(source, x_gain, x2, x3)
    vf = cubic(through_pole(x, freq, z_pole), z_gain, z_gain * z2, z_gain * z3)
    lp = cubic(through_pole(vf, freq, 100e3), 1, lp2, lp3)
    out = cubic(lp, 1, out2, out3)

    phasors = {name: spectrum(samples)[:10] for name, samples in (("x_", x), ("vf_", vf), ("lp_", lp), ("", out))}
    gain = phasors["vf_"][1] / phasors["x_"][1]
    phasors["copy_"] = [z - gain * xk for z, xk in zip(phasors["vf_"], phasors["x_"])]
    expect = {}
    for prefix, harmonics in phasors.items():
        first = abs(phasors["vf_" if prefix == "copy_" else prefix][1])
        expect[f"{prefix}thd_db"] = (20 * math.log10(math.hypot(*map(abs, harmonics[2:])) / first), 0.01)
        expect[f"{prefix}hd2_db"] = (20 * math.log10(abs(harmonics[2]) / first), 0.01)
        expect[f"{prefix}hd3_db"] = (20 * math.log10(abs(harmonics[3]) / first), 0.01)
    return expect


def unwrapped(values):
    """Continuous phase in degrees, as ngspice's cph gives it from the first point."""
    phases = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    return phases


def margins(ratio):
    """Worst margin and last unity crossing of a return ratio on the bench's sweep, 40 points a decade from 10 Hz
    to 1 GHz: the angle from -1 at every unity crossing, or the depth of a lag past -180 deg above unity."""
    grid = [10 * 10 ** (n / 40) for n in range(321)]
    values = [ratio(f) for f in grid]
    phases = unwrapped(values)
    worst, last = 180, None
    for n in range(320):
        if (abs(values[n]) > 1) != (abs(values[n + 1]) > 1):
            low, high = grid[n], grid[n + 1]
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if (abs(ratio(middle)) > 1) == (abs(values[n]) > 1) else (low, middle)
            phase = phases[n] + math.remainder(math.degrees(cmath.phase(ratio(low))) - phases[n], 360)
            worst, last = min(worst, 180 - abs(math.remainder(phase, 360))), low
    lag = min([phase for value, phase in zip(values, phases) if abs(value) > 1] or [0])
    if lag <= -180:
        worst = min(worst, 180 + lag)
    return worst, last


def lag_pair(f):
    zero, pole = 1 / (2 * math.pi * 5.3052e-6), 1 / (2 * math.pi * (1586.2 + 5.3052) * 1e-6)
    return ((1 + 1j * f / zero) / (1 + 1j * f / pole)) ** 2


def resonance(f):
    omega = 2 * math.pi * f
    return 1 / (1 + 1j * omega * 3 * 253.3e-12 - omega ** 2 * 1e-6 * 253.3e-12)


def inner(f, q):
    return 1000 / (1 + 1j * f / (q * 2e3) - (f / 2e3) ** 2)


def stability(**given):
    """Worst phase margin and lowest unity-gain frequency of each stand-in loop over the bench's five dc points."""
    plain = dict(k=1000, alpha=0, p2=20e6, ro=1e-3, rin=1e12, sign=1, lag=0, nest=0, nestq=0.5, peak=0)
    settings = {loop: dict(plain) for loop in LOOPS}
    for name, value in given.items():
        key, loop = name.split("_", 1)
        if loop in settings:
            settings[loop][key] = value
    points = [(VDD / 2, 0), (0.1, 0), (VDD - 0.1, 0), (VDD / 2, 0.06), (VDD / 2, -0.06)]
    expect = {}
    for loop, setting in settings.items():
        worst, crossings = [], []
        for cm, dm in points:
            # the 20 kohm ADC load pulls VREF through its 100 ohm source
            vref = VDD / 2 + 100 * 10 * dm / 20e3
            sense = cm + dm / 2 if loop == "inst" else vref + 10 * dm
            k = setting["sign"] * setting["k"] * (1 + setting["alpha"] * (sense - 0.9))
            if loop == "inst":
                load = 1 / (1 / 2e3 + 1 / setting["rin"])
                k *= load / (setting["ro"] + load)

            def ratio(f, k=k, setting=setting):
                forward = k / ((1 + 1j * f / 1e3) * (1 + 1j * f / setting["p2"]) * (1 + 1j * f / 200e6))
                forward *= lag_pair(f) if setting["lag"] else 1
                forward *= resonance(f) if setting["peak"] else 1
                return forward / (1 + forward * setting["nest"] * inner(f, setting["nestq"]))

            margin, crossing = margins(ratio)
            worst.append(margin)
            crossings.append(crossing)
        expect[f"pm_{loop}"] = (min(worst), 0.3)
        expect[f"ugf_{loop}_mhz"] = (min(crossings) / 1e6, min(crossings) / 1e8)

    # VREF carries the bench's 100 fF, the stand-in's cwvf 30 fF through its output source, and c_vref with r_vref
    c_vref, r_vref = given.get("c_vref", 1e-15), given.get("r_vref", 1e-3)
    admittance = lambda f: 2j * math.pi * f * (130e-15 + c_vref / (1 + 2j * math.pi * f * r_vref * c_vref))
    expect["pm_vref"] = (margins(lambda f: 100 * admittance(f))[0], 0.3)
    return expect


def ztransfer(z_gain, z_leak, z_pole, z_error, z_cap=0):
    """Ratio, magnitude and phase errors of the Z copy, worst of the R1 and R2 cells."""
    ratio = magnitude = phase = 0

    # R1 and R2 as the kit makes them at tt
    for load in (18.7623e3, 2 * 18.7623e3):
        copy = lambda f: (z_gain + z_leak * load + 2j * math.pi * f * z_cap * load) / (1 + 1j * f / z_pole)
        low, high = copy(1e3), copy(300e3)
        ratio = max(ratio, 100 * abs(low - 1))
        magnitude = max(magnitude, 100 * abs(abs(low) - 1), 100 * abs(abs(high) - 1))
        phase = max(phase, abs(math.degrees(cmath.phase(low))), abs(math.degrees(cmath.phase(high))))
    return dict(zx_ratio_error_pct=(ratio, 0.002), zx_mag_error_pct=(magnitude, 0.002), zx_phase_deg=(phase, 0.002),
                zerr_ua=(z_error * 1e6, 1e-4))


def x_output(x_rout, x_source, x_sink):
    """Output resistance and drive of the stand-in's saturating X output, as the cell bench reads them."""
    def shift(current, limit):
        return x_rout * limit * math.atanh(current / limit)

    resistances, drives = [x_rout], []
    for limit in (x_source, x_sink):
        # 100 mV across the 2 kohm pull, less the shift of X
        current = 0
        for _ in range(200):
            current = (0.1 - shift(current, limit)) / 2e3
        resistances.append(x_rout / (1 - (current / limit) ** 2))
        drives.append(limit * math.tanh(1e-3 / (x_rout * limit)))
    return dict(x_rout_ohm=(max(resistances), max(resistances) * 1e-3), x_drive_ua=(min(drives) * 1e6, 0.3))


def regulators(**given):
    """Worst margin of each stand-in regulation loop over the bench's five dc points, and the smallest Z output
    resistance over its nine Z levels."""
    plain = dict(a=100, p1=30e3, p2=10e6, p3=100e9, slope=0)
    settings = {loop: dict(plain) for loop in ("zp", "zn", "xp", "xn")}
    for name, value in given.items():
        key, loop = name.rsplit("_", 1)
        if loop in settings:
            settings[loop][key] = value
    expect = {}
    for loop, setting in settings.items():
        worst = None
        for level in (VDD / 2, VDD / 2, VDD / 2, 0.2, VDD - 0.2):
            gain = setting["a"] * (1 + setting["slope"] * (level - VDD / 2))
            poles = (setting["p1"], setting["p2"], setting["p3"])
            magnitude = lambda f: gain / math.prod(abs(1 + 1j * f / pole) for pole in poles)
            if magnitude(10) <= 1:
                continue
            low, high = 10, 10e9
            for _ in range(100):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
            margin = 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)
            worst = margin if worst is None else min(worst, margin)
        expect[f"pm_{loop}"] = worst
    result = {f"pm_{loop[0]}reg_{loop[1]}": (value, 0.5) for loop, value in
              ((loop, expect[f"pm_{loop}"]) for loop in settings)}
    result["pm_regulators"] = (min(expect.values()), 0.5)

    # Z conductance z_g0 + 2 z_g1 (v(Z) - VREF) beside z_cap, at 1 kHz where the capacitance counts most
    g0, g1, cap = given.get("z_g0", 5e-9), given.get("z_g1", 0), given.get("z_cap", 0)
    levels = [0.2 + (VDD - 0.4) * n / 8 for n in range(9)]
    routs = [1 / abs(g0 + 2 * g1 * (level - VDD / 2) + 2j * math.pi * 1e3 * cap) / 1e6 for level in levels]
    smallest = min(routs)
    result["z_rout_mohm"] = (smallest, smallest * 1e-3)
    if g1:
        result["z_rout_level_v"] = (levels[routs.index(smallest)], 1e-3)
    return result


X_WORSE = {"x2": 0.1, "x3": 1, "z2": 0.03, "z3": -0.5, "out2": 0.005, "out3": 0.02}
COPY_WORSE = {"x2": -0.03, "x3": 0.4, "z2": 0.1, "z3": -1.5, "lp2": 0.004, "lp3": -0.02}
LAGGING_COPY = {"x2": 0.1, "x3": 1, "z_pole": 60e3}
SOURCE_LIMITED = {"x_rout": 10, "x_source": "60u", "x_sink": "200u", "cell_iq": "70u"}
SINK_LIMITED = {"x_rout": 10, "x_source": "200u", "x_sink": "60u", "cell_iq": "70u"}
WORST_FIRST = {"p2_inst": 2e6, "alpha_inst": 0.5, "alpha_sum": -0.5, "alpha_bp": 0.5, "p2_lp": 1e6,
               "p2_buffer": 5e6, "alpha_buffer": -0.3}
WORST_LAST = {"p2_inst": 2e6, "alpha_inst": -0.5, "alpha_sum": 0.5, "alpha_bp": -0.5, "p2_lp": 1e6,
              "alpha_lp": 0.4, "p2_buffer": 5e6, "alpha_buffer": 0.3}
INST_LOADED = {"ro_inst": 1e3, "rin_inst": 2e3}
SUM_LOW_WORSE = {"nest_sum": 0.03, "nestq_sum": 0.5}
LP_HIGH_WORSE = {"nest_lp": 0.01, "nestq_lp": 0.5, "p2_lp": 3e5}
LP_CONDITIONAL = {"lag_lp": 1, "k_lp": 9e7}
VREF_LOSSY = {"c_vref": "5p", "r_vref": 10}
GM_HIGH_K_LOW = {"gm_slope": 0.1, "gm_curve": 0.05, "k_slope": -0.01, "k_curve": 0.01, "k0": 1.003}
GM_LOW_K_HIGH = {"gm_slope": 0.1, "gm_curve": -0.02, "k_slope": -0.01, "k_curve": -0.01, "k0": 0.996}
R2_WORSE = {"z_gain": 1.004, "z_leak": -0.16e-6, "z_pole": 30e6, "z_error": 0.2e-6}
R1_WORSE = {"z_gain": 1.004, "z_leak": -0.05e-6, "z_pole": 10e6, "z_error": -0.2e-6}
R2_PHASE_WORSE = {"z_gain": 0.998, "z_leak": 0, "z_pole": 10e6, "z_error": 0.1e-6, "z_cap": 1e-12}
R1_PHASE_WORSE = {"z_gain": 0.998, "z_leak": 0, "z_pole": 10e6, "z_error": 0.1e-6, "z_cap": 0.1e-12}
Z_P_WORST = {"p2_zp": 3e6, "p2_zn": 5e6, "p2_xp": 8e6, "p2_xn": 20e6}
X_N_WORST = {"p2_zp": 20e6, "p2_zn": 8e6, "p2_xp": 5e6, "p2_xn": 3e6}
LOW_END_WORSE = {"slope_zn": -0.8, "p2_zn": 5e6, "z_g1": -2.5e-9}
HIGH_END_WORSE = {"slope_xp": 0.8, "p2_xp": 5e6, "z_g1": 2.5e-9}
THIRD_POLE = {"p3_xp": 1.5e6}
UNSTABLE = {"p2_zn": 1e6, "p3_zn": 1e6}
OPEN_AT_HIGH_END = {"slope_zp": -1.42, "p2_zp": 4e6}
Z_CAPACITIVE = {"z_g1": 2.5e-9, "z_cap": 1e-12}


def cases():
    linear, bent, lowpass = "linear_channel.spice", "bent_channel.spice", "lowpass_channel.spice"
    staged = "staged_channel.spice"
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
        fails("flatness", "garbled", "garbled_channel.spice", {}),
        fails("flatness", "no_channel", "absent_channel.spice", {}),

        known("filter", "butterworth", lowpass, {}, q=(0.707, 2e-3), f0_khz=(100, 0.2)),
        known("filter", "peaking", lowpass, {"lp_f0": "40k", "lp_q": 2, "lp_gain": 0.8}, q=(2, 5e-3), f0_khz=(40, 0.1)),
        known("filter", "zero_above", lowpass, {"lp_q": 0.7, "lp_zero": "1.5meg"}, q=(0.7, 2e-3), f0_khz=(100, 0.2)),
        known("filter", "zero_near", lowpass, {"lp_f0": "80k", "lp_q": 0.75, "lp_zero": "400k"}, q=(0.75, 2e-3),
              f0_khz=(80, 0.2)),
        fails("filter", "inverted", lowpass, {"lp_gain": -1}),
        fails("filter", "low_passband", lowpass, {"lp_gain": 0.3}),
        fails("filter", "garbled", "garbled_channel.spice", {}),

        fitted("fit_zero_above", sweep(biquad(100e3, 0.696, zero=1.8e6)), q=(0.696, 1e-4), f0_khz=(100, 0.01)),
        fitted("fit_zero_near_f0", sweep(biquad(120e3, 1.4, zero=500e3, gain=1.3)), q=(1.4, 1e-4), f0_khz=(120, 0.01)),
        fitted("fit_right_half_plane_zero", sweep(biquad(81e3, 0.5, zero=-2e6)), q=(0.5, 1e-4), f0_khz=(81, 0.01)),
        fitted("fit_third_pole_far", sweep(biquad(100e3, 0.707, extra=30e6)), q=(0.707, 2e-3), f0_khz=(100, 0.2)),
        fitted("fit_third_pole_near", sweep(biquad(100e3, 0.707, extra=150e3))),
        fitted("fit_first_order", sweep(lambda s: 1 / (1 + s / 100e3))),
        fitted("fit_band_cut", sweep(biquad(100e3, 0.707), stop=200e3)),
        fitted("fit_garbled", sweep(biquad(100e3, 0.707)).replace("e+05", "e+0x", 3)),
        fitted("fit_empty", ""),

        known("power", "half_milliamp", "loaded_channel.spice", {"load": "500u"}, power_mw=(power(500e-6), 1e-4)),
        known("power", "one_milliamp", "loaded_channel.spice", {"load": "1m"}, power_mw=(power(1e-3), 1e-4),
              power_tone_mw=(power(1e-3), 1e-4)),
        known("power", "signal_load", "loaded_channel.spice", {"load": "400u", "signal_load": "200u"},
              power_mw=(power(400e-6), 1e-4), power_tone_mw=(power(400e-6, 200e-6), 2e-3)),
        fails("power", "generator", "loaded_channel.spice", {"load": "-1m"}),
        fails("power", "half_swing", "loaded_channel.spice", {"g": 5}),
        fails("power", "garbled", "garbled_channel.spice", {}),
        fails("power", "no_channel", "absent_channel.spice", {}),

        known("startup", "ringing", "startup_ring.spice", {}, settle_us=(62, 0.05), settle_slow_us=(62, 0.05)),
        known("startup", "rising", "startup_rise.spice", {}, settle_us=(57.6, 0.05)),
        known("startup", "quiet", "startup_quiet.spice", {}, settle_us=(0, 1e-6)),
        known("startup", "late_after_slow_ramp", "startup_late.spice", {}, settle_us=(84, 0.05),
              settle_fast_us=(4.8, 0.05), settle_slow_us=(84, 0.05)),
        fails("startup", "drifting", "startup_drift.spice", {}),
        fails("startup", "dead", "startup_quiet.spice", {"g": 0}),
        fails("startup", "half_gain", "startup_quiet.spice", {"g": 5}),
        fails("startup", "inverted", "startup_quiet.spice", {"g": -10}),
        fails("startup", "garbled", "garbled_channel.spice", {}),
        fails("startup", "no_channel", "absent_channel.spice", {}),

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
        fails("offset", "garbled", "garbled_channel.spice", {}),
        fails("offset", "no_channel", "absent_channel.spice", {}),

        known("cmrr", "matched", linear, {}, cmrr_db=(200, 1e-3)),
        known("cmrr", "acm_10m", linear, {"acm": 0.01}, cmrr_db=(60, 0.01)),
        known("cmrr", "acm_minus_100m", linear, {"acm": -0.1}, cmrr_db=(40, 0.01)),
        fails("cmrr", "dead", linear, {"g": 0}),
        fails("cmrr", "no_channel", "absent_channel.spice", {}),

        known("thd", "bent", bent, {"b2": 0.004, "b3": 0.01},
              thd_db=(thd, 0.01), hd2_db=(hd2, 0.01), hd3_db=(hd3, 0.01)),
        known("thd", "square_law", bent, {"b2": 0.01}, hd2_db=(bend(10e3, 0.01, 0)[1], 0.01)),
        known("thd", "falling_cube", bent, {"b3": -0.004}, hd3_db=(bend(10e3, 0, -0.004)[2], 0.01)),
        known("thd", "linear", linear, {}, thd_db=(-250, 150), **{name: (-250, 150) for name in STAGES}),
        fails("thd", "half_swing", linear, {"g": 5}),
        fails("thd", "drifting", linear, {"drift": "10m"}),
        fails("thd", "five_periods", linear, {"stop": "{settle + 5/freq}"}),
        fails("thd", "garbled", "garbled_channel.spice", {}),
        fails("thd", "no_channel", "absent_channel.spice", {}),

        known("thd", "bent_50k", bent, {"b2": 0.004, "b3": 0.01, "freq": "50k"}, thd_db=(swing_thd, 0.01),
              out_vpp=(swing_bent, 1e-3)),
        known("thd", "linear_50k", linear, {"freq": "50k"}, out_vpp=(swing, 1e-3)),
        fails("thd", "half_swing_50k", linear, {"g": 5, "freq": "50k"}),

        known("thd", "x_worse", staged, X_WORSE, **stages(**X_WORSE)),
        known("thd", "copy_worse", staged, COPY_WORSE, **stages(**COPY_WORSE)),
        known("thd", "copy_worse_50k", staged, COPY_WORSE | {"freq": "50k"}, **stages(50e3, **COPY_WORSE)),
        known("thd", "lagging_copy", staged, LAGGING_COPY, **stages(**LAGGING_COPY)),
        fails("thd", "x_at_half", staged, {"x_gain": 0.5, "z_gain": 20}),
        fails("thd", "unnamed_x", "unnamed_x_channel.spice", {}),
        fails("thd", "unnamed_vf", "unnamed_vf_channel.spice", {}),

        known("stability", "plain", "loops.spice", {}, **stability()),
        known("stability", "worst_first", "loops.spice", WORST_FIRST, **stability(**WORST_FIRST)),
        known("stability", "worst_last", "loops.spice", WORST_LAST, **stability(**WORST_LAST)),
        known("stability", "inst_loaded", "loops.spice", INST_LOADED, **stability(**INST_LOADED)),
        known("stability", "sum_low_crossing_worse", "loops.spice", SUM_LOW_WORSE, **stability(**SUM_LOW_WORSE)),
        known("stability", "lp_high_crossing_worse", "loops.spice", LP_HIGH_WORSE, **stability(**LP_HIGH_WORSE)),
        known("stability", "lp_conditional", "loops.spice", LP_CONDITIONAL, **stability(**LP_CONDITIONAL)),
        known("stability", "vref_lossy_load", "loops.spice", VREF_LOSSY, **stability(c_vref=5e-12, r_vref=10)),
        fails("stability", "bp_positive_at_dc", "loops.spice", {"sign_bp": -1}),
        fails("stability", "vref_negative_load", "loops.spice", {"r_neg": -60}),
        fails("stability", "sum_below_unity", "loops.spice", {"k_sum": 0.5}),
        known("stability", "bp_peaking", "loops.spice", {"peak_bp": 1}, **stability(peak_bp=1)),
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
        known("ztransfer", "r2_phase_worse", cell, R2_PHASE_WORSE, models=True, **ztransfer(**R2_PHASE_WORSE)),
        known("ztransfer", "r1_phase_worse", cell, R1_PHASE_WORSE, models=True, **ztransfer(**R1_PHASE_WORSE)),
        fails("ztransfer", "inverted", cell, {"z_gain": -1}, models=True),
        fails("ztransfer", "no_cell", "absent_cell.spice", {}, models=True),

        known("cell", "ideal_x", cell, {"x_offset": "0.5m", "k0": 1.003, "cell_iq": "70u"},
              cell_offset_mv=(0.5 / 1.003, 1e-4), cell_current_ua=(70, 1e-3), x_rout_ohm=(1e-3, 1e-5),
              x_drive_ua=((VDD / 2 - 0.5e-3) / 2e3 * 1e6, 0.1)),
        known("cell", "offset_negative", cell, {"x_offset": "-0.8m", "k0": 0.8, "cell_iq": "45u"},
              cell_offset_mv=(-1, 1e-4), cell_current_ua=(45, 1e-3)),
        known("cell", "source_limited", cell, SOURCE_LIMITED, **x_output(10, 60e-6, 200e-6)),
        known("cell", "sink_limited", cell, SINK_LIMITED, **x_output(10, 200e-6, 60e-6)),
        fails("cell", "dead", cell, {"k0": 0, "cell_iq": "70u"}),
        fails("cell", "inverted", cell, {"k0": -1, "cell_iq": "70u"}),
        fails("cell", "no_supply_current", cell, {}),
        fails("cell", "weak_x", cell, {"x_rout": 100, "x_source": "20u", "x_sink": "20u", "cell_iq": "70u"}),
        fails("cell", "no_cell", "absent_cell.spice", {}),
        known("offset_step", "rising", follower, {"vos_low": "0.1m", "vos_high": "0.6m", "vos_at": 1.2}, models=True,
              step_mv=(0.5, 2e-3), offset_low_mv=(0.1, 2e-3), offset_high_mv=(0.6, 2e-3), transition_v=(1.2, 0.011)),
        known("offset_step", "falling", follower, {"vos_low": "0.6m", "vos_high": "-0.4m", "vos_at": 0.5}, models=True,
              step_mv=(-1, 2e-3), offset_low_mv=(0.6, 2e-3), offset_high_mv=(-0.4, 2e-3), transition_v=(0.5, 0.011)),
        fails("offset_step", "dead", follower, {"gain": 0}, models=True),
        fails("offset_step", "low_gain", follower, {"gain": 1}, models=True),
        fails("offset_step", "no_cell", "absent_cell.spice", {}, models=True),

        known("regulators", "z_p_worst", "regulated_cell.spice", Z_P_WORST, **regulators(**Z_P_WORST)),
        known("regulators", "x_n_worst", "regulated_cell.spice", X_N_WORST, **regulators(**X_N_WORST)),
        known("regulators", "low_end_worse", "regulated_cell.spice", LOW_END_WORSE, **regulators(**LOW_END_WORSE)),
        known("regulators", "high_end_worse", "regulated_cell.spice", HIGH_END_WORSE,
              **regulators(**HIGH_END_WORSE)),
        known("regulators", "third_pole", "regulated_cell.spice", THIRD_POLE, **regulators(**THIRD_POLE)),
        known("regulators", "unstable", "regulated_cell.spice", UNSTABLE, **regulators(**UNSTABLE)),
        known("regulators", "open_at_high_end", "regulated_cell.spice", OPEN_AT_HIGH_END,
              **regulators(**OPEN_AT_HIGH_END)),
        known("regulators", "z_capacitive", "regulated_cell.spice", Z_CAPACITIVE, **regulators(**Z_CAPACITIVE)),
        fails("regulators", "positive_feedback", "regulated_cell.spice", {"sign_zn": -1}),
        fails("regulators", "not_regulating", "regulated_cell.spice", {"a_xp": 0.5}),
        fails("regulators", "inverted_at_low_end", "regulated_cell.spice", {"slope_xn": 5}),
        fails("regulators", "no_regulator_nets", "conveyor_cell.spice", {"cell_iq": "70u"}),
        fails("regulators", "no_cell", "absent_cell.spice", {}),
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
    if case.response is not None:
        (folder / "response.txt").write_text(case.response)
        return post(case, folder, 0, "")
    (folder / ".spiceinit").write_text(INIT.format(root=ROOT))
    (folder / "run.sp").write_text(deck(case))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotRun(str(error).splitlines()[0])
    (folder / "run.log").write_text(done.stdout)
    return post(case, folder, done.returncode, done.stdout)


def post(case, folder, code, log):
    """The bench's post script, as the sign-off tool runs it after a deck that succeeded."""
    if code != 0 or case.bench not in POSTS:
        return code, log
    try:
        done = subprocess.run(shlex.split(POSTS[case.bench]), cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotRun(str(error).splitlines()[0])
    return done.returncode, log + done.stdout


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


def main(benches):
    shutil.rmtree(WORK, ignore_errors=True)
    passed = failed = 0
    for case in cases():
        if benches and case.bench not in benches:
            continue
        try:
            ok, detail = judge(case, *run(case))
        except CannotRun as error:
            ok, detail = False, f"cannot run: {error}"
        print(f"{'pass' if ok else 'FAIL'}  {case.bench} {case.name}: {detail}", flush=True)
        passed, failed = passed + ok, failed + (not ok)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
