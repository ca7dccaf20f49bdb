#!/usr/bin/env python3
"""Parameters of the channel's real-number model from block simulations at one corner, and the model's figures."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import filter_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

STEP_NS = 10.0
DEPARTURE = 0.01
THD_LIMIT = -60.0
HARMONICS = 9
REFERENCE_HZ = 100.0
TONE_HZ = 10e3
SWING_STEP = 0.1
SWING_ITERATIONS = 8

# the thd row's supply, and the bridge tones (peak of SP - CM) that give about 0.8 and 1.2 Vpp at OUT
TONE_VDD = 1.62
TONE_LEVELS = (0.02, 0.03)
TONE_SETTLE = 30e-6
TONE_PERIODS = 1
SWEEP_POINTS = 15
FIT_PASSES = 2
SETTLED = 1e-4

INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
SPARE = ".param " + " ".join(f"model_spare{n}=0" for n in range(100))
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"undefined parameter|too (few|many) parameters for subcircuit|no such vector|doAnalyses")

INCLUDES = """.include {header}
.include {netlist}
.include {root}/netlist/inst_amp.spice
.include {root}/netlist/biquad.spice
.include {root}/netlist/buffer.spice
.include {root}/netlist/channel.spice
.include {root}/bench/fixture.spice
"""

DECK = """model bench: channel blocks at {corner}

""" + INCLUDES + """
vdd VDD 0 {{vdd}}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

* bridge, the differential source split symmetrically about the common mode
vcm CM 0 dc {{vdd/2}} ac 0
vdp SP CM dc 0 ac 0.5 pwl(0 0 {ramp_turn} {ramp_high} {ramp_stop} {ramp_low})
esn SN CM SP CM -1
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT LP BP VREF SP SN CM xdut.vf

* rest
op
let vf_rest = v(xdut.vf) - v(VREF)
let lp_rest = v(LP) - v(VREF)
let out_rest = v(OUT) - v(VREF)
echo "rest $&vf_rest $&lp_rest $&out_rest"

* differential gains at 1 kHz
ac lin 1 1k 1k
let inst = (v(xdut.vf) - v(VREF)) / (v(SP) - v(SN))
let buffer = (v(OUT) - v(VREF)) / (v(LP) - v(VREF))
let inst_re = real(inst)
let inst_im = imag(inst)
let buffer_re = real(buffer)
let buffer_im = imag(buffer)
echo "differential $&inst_re $&inst_im $&buffer_re $&buffer_im"

* common mode at 1 kHz
alter vdp acmag = 0
alter vcm acmag = 1
ac lin 1 1k 1k
let common = (v(xdut.vf) - v(VREF)) / v(CM)
let common_re = real(common)
let common_im = imag(common)
echo "common $&common_re $&common_im"

* biquad and whole channel
alter vcm acmag = 0
alter vdp acmag = 0.5
ac dec 200 100 10meg
let lowpass = (v(LP) - v(VREF)) / (v(xdut.vf) - v(VREF))
let real_part = real(lowpass)
let imag_part = imag(lowpass)
wrdata response.txt real_part imag_part
let whole = (v(OUT) - v(VREF)) / (v(SP) - v(SN))
let real_part = real(whole)
let imag_part = imag(whole)
wrdata channel.txt real_part imag_part

* output swing, from a slow ramp because a dc sweep needs gmin steps at every point
tran {ramp_step} {ramp_stop} 0 {ramp_step}
let drive = v(SP) - v(SN)
let vf_level = v(xdut.vf) - v(VREF)
let out_level = v(OUT) - v(VREF)
wrdata ramp.txt drive vf_level out_level
echo "done"
quit 0
.endc

{spare}
.end
"""


TONE_DECK = """model bench: channel tones at {corner}

""" + INCLUDES + """
.param level = 0
.param ramp = 1

vdd VDD 0 {{vdd}}
xref VREF 0 vref_source
xib IBIAS VDD ibias_source

vcm CM 0 dc {{vdd/2}}
vdp TONE CM dc 0 sin(0 {{level}} {frequency} 0 0 0)
vdr SP TONE dc 0 pwl(0 0 {ramp_turn} {{ramp * {ramp_high}}} {ramp_stop} {{ramp * {ramp_low}}})
esn SN CM SP CM -1
xbridge SP SN INP INN bridge

xdut INP INN VREF IBIAS OUT LP BP VDD 0 channel
xload OUT VREF adc_load

* as the thd bench, to hold the solver's own distortion far below the channel's
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save OUT VREF VDD SP SN xdut.vf
alterparam vdd = {vdd}
reset

* swing at this supply
tran {ramp_step} {ramp_stop} 0 {ramp_step}
let drive = v(SP) - v(SN)
let vf_level = v(xdut.vf) - v(VREF)
let out_level = v(OUT) - v(VREF)
wrdata ramp_tones.txt drive vf_level out_level
destroy all
alterparam ramp = 0

{runs}
echo "done"
quit 0
.endc

{spare}
.end
"""

TONE_RUN = """alterparam level = {level}
reset
tran 10n {stop} {settle} 20n
linearize OUT VREF VDD
let supply = mean(v(VDD))
echo "supply{index} $&supply"
let level = v(OUT) - v(VREF)
wrdata {name} level
destroy all
"""


class BenchError(Exception):
    pass


class NoDeparture(BenchError):
    pass


def read_table(path, columns):
    """Rows of numbers from a wrdata or testbench file, after at most one line of names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 0:
                continue
            raise BenchError(f"unreadable line in {path}: {line.strip()!r}")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise BenchError(f"bad line in {path}: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path} holds no data")
    return rows


def read_echo(log, key, count):
    """The numbers that the deck echoed after a key."""
    found = re.findall(rf"(?m)^{key}((?: \S+)+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} '{key}' lines, not one")
    try:
        values = [float(field) for field in found[0].split()]
    except ValueError:
        raise BenchError(f"unreadable '{key}' line: {found[0].strip()!r}")
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"the '{key}' line holds {found[0].strip()!r}, not {count} numbers")
    return values


def signed(real, imag):
    """Magnitude with the sign of the real part."""
    return math.copysign(math.hypot(real, imag), real)


def falling_crossing(rows, reference=REFERENCE_HZ):
    """Frequency where |h| first falls 3 dB below its value at the first point, interpolated in log
    frequency and dB. The first point must lie at the reference frequency."""
    if not rows or abs(rows[0][0] / reference - 1) > 0.01:
        raise BenchError(f"the response does not start at {reference:g} Hz")
    if abs(rows[0][1]) == 0:
        raise BenchError("the response is zero at the reference frequency")
    target = 20 * math.log10(abs(rows[0][1]) / math.sqrt(2))
    level = lambda h: 20 * math.log10(max(abs(h), 1e-300))
    for (f1, h1), (f2, h2) in zip(rows, rows[1:]):
        if level(h1) > target >= level(h2):
            share = (level(h1) - target) / (level(h1) - level(h2))
            return f1 * (f2 / f1) ** share
    raise BenchError("the response never falls 3 dB")


def agreement(model_frequency, transistor_frequency):
    """Distance of the model's frequency from the transistors', in percent of the latter."""
    if not transistor_frequency > 0 or not model_frequency > 0:
        raise BenchError("a -3 dB frequency is not positive")
    return 100 * abs(model_frequency / transistor_frequency - 1)


def impulse_response(levels):
    """Impulse response from a step response whose first sample precedes the step."""
    if len(levels) < 3:
        raise BenchError("the step response is too short")
    return [after - before for before, after in zip(levels, levels[1:])]


def spectrum(impulse, step_seconds, frequency):
    z = cmath.exp(2j * math.pi * frequency * step_seconds)
    total = 0j
    for value in reversed(impulse):
        total = total / z + value
    return total


def model_corner(impulse, step_seconds, per_decade=50, start=REFERENCE_HZ, stop=10e6):
    """-3 dB frequency of a sampled impulse response, bracketed on a log grid and refined by bisection."""
    count = round(per_decade * math.log10(stop / start))
    grid = [start * 10 ** (n / per_decade) for n in range(count + 1)]
    rows = [(f, spectrum(impulse, step_seconds, f)) for f in grid]
    rough = falling_crossing(rows, start)
    target = abs(rows[0][1]) / math.sqrt(2)
    low = max(f for f in grid if f <= rough)
    high = min(f for f in grid if f >= rough)
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(spectrum(impulse, step_seconds, middle)) > target else (low, middle)
    return math.sqrt(low * high)


def distortion(samples, periods, harmonics=HARMONICS):
    """THD in dB of a record of whole periods, from the DFT bins of the fundamental and its harmonics."""
    count = len(samples)
    if periods < 1 or count % periods or count // periods <= 2 * (harmonics + 1):
        raise BenchError(f"{count} samples do not hold {periods} whole periods with {harmonics} harmonics")

    def bin_of(k):
        return abs(sum(value * cmath.exp(-2j * math.pi * k * periods * n / count)
                       for n, value in enumerate(samples)))

    fundamental = bin_of(1)
    if fundamental < 1e-9 * count:
        raise BenchError("the record holds no fundamental")
    rest = math.sqrt(sum(bin_of(k) ** 2 for k in range(2, harmonics + 2)))
    return 20 * math.log10(max(rest, 1e-30 * fundamental) / fundamental)


def harmonics(samples, periods):
    """Amplitude A of the sine u, and the second and third harmonics relative to it as phasors referred
    to a fundamental in sine phase: u + a2 u^2 + a3 u^3 gives -a2 A/2 and j a3 A^2/4."""
    count = len(samples)
    if periods < 1 or count % periods or count // periods <= 8:
        raise BenchError(f"{count} samples do not hold {periods} whole periods")

    def phasor(k):
        return 2 / count * sum(value * cmath.exp(-2j * math.pi * k * periods * n / count)
                               for n, value in enumerate(samples))

    first = phasor(1)
    if abs(first) < 1e-9:
        raise BenchError("the record holds no fundamental")
    turn = first / (-1j * abs(first))
    second = phasor(2) / turn ** 2
    third = phasor(3) / turn ** 3

    # a3 adds 3 a3 A^3/4 to the fundamental, so it is taken off to leave the amplitude of u
    amplitude = abs(first) - 3 * third.imag
    return amplitude, second / amplitude, third / amplitude


def step_along(modelled, measured, direction):
    """The real step s along a unit direction that brings the modelled phasor to the measured one's
    magnitude: the root nearest the in-phase part of their difference, or the closest approach."""
    along = (modelled * direction.conjugate()).real
    discriminant = along ** 2 - abs(modelled) ** 2 + abs(measured) ** 2
    if discriminant < 0:
        return -along
    wanted = ((measured - modelled) * direction.conjugate()).real
    roots = (-along + math.sqrt(discriminant), -along - math.sqrt(discriminant))
    return min(roots, key=lambda root: abs(root - wanted))


def polynomial(transistor, model):
    """Steps of a2 and a3 that bring the model's second and third harmonics to the transistor channel's
    levels, from lists of (amplitude, h2, h3) at the same tones. Each tone gives a step of the
    harmonic's phasor along the polynomial's own direction, and the steps are fitted by least squares
    over the amplitudes."""
    if len(transistor) != len(model) or len(transistor) < 2:
        raise BenchError("the polynomial needs the same two or more tones from the channel and the model")
    amplitudes = [amplitude for amplitude, _, _ in transistor]
    second = [step_along(m2, h2, 1) for (_, h2, _), (_, m2, _) in zip(transistor, model)]
    third = [step_along(m3, h3, 1j) for (_, _, h3), (_, _, m3) in zip(transistor, model)]
    a2 = -2 * sum(s * a for s, a in zip(second, amplitudes)) / sum(a ** 2 for a in amplitudes)
    a3 = 4 * sum(s * a ** 2 for s, a in zip(third, amplitudes)) / sum(a ** 4 for a in amplitudes)
    return a2, a3


def read_tone(path, periods=TONE_PERIODS, frequency=TONE_HZ, step=STEP_NS * 1e-9):
    """The last whole periods of a tone on a uniform grid, from a wrdata file of time and level."""
    rows = read_table(path, 2)
    count = round(periods / (frequency * step))
    if len(rows) < count + 1:
        raise BenchError(f"{path} holds {len(rows)} samples, fewer than {count + 1}")
    rows = rows[-count - 1:]
    levels = [level for _, level in rows]
    if abs(levels[-1] - levels[0]) > SETTLED * (max(levels) - min(levels)):
        raise BenchError(f"{path} moves by {levels[-1] - levels[0]:.3g} V over a period, so it has not settled")
    rows = rows[:-1]
    spacing = (rows[-1][0] - rows[0][0]) / (count - 1)
    if abs(spacing / step - 1) > 1e-3:
        raise BenchError(f"{path} is sampled every {spacing:.4g} s, not {step:.4g} s")
    return [level for _, level in rows]


def largest_swing(measure, amplitudes, limit=THD_LIMIT, iterations=SWING_ITERATIONS):
    """Largest swing whose THD meets the limit below the first amplitude that misses it. measure(amplitude)
    gives (swing, thd_db); the amplitudes rise."""
    passed = failed = None
    for amplitude in amplitudes:
        swing, thd = measure(amplitude)
        if thd > limit:
            failed = amplitude
            break
        passed = (amplitude, swing)
    if failed is None:
        raise BenchError("THD meets the limit up to the largest amplitude, so the swing is not found")
    if passed is None:
        raise BenchError("THD misses the limit at the smallest amplitude")
    low, best = passed
    high = failed
    for _ in range(iterations):
        middle = (low + high) / 2
        swing, thd = measure(middle)
        if thd <= limit:
            low, best = middle, swing
        else:
            high = middle
    return best


def departure(segment, span, deviation=DEPARTURE):
    """Level at which a ramped transfer curve leaves its line by the deviation, and its last level.
    The segment holds (input, output) points in time order, and the line is fitted to those whose
    input lies within span."""
    inside = [index for index, (x, _) in enumerate(segment) if span[0] <= x <= span[1]]
    if len(inside) < 5:
        raise BenchError(f"the ramp holds {len(inside)} points between {span[0]:.4g} and {span[1]:.4g}")
    points = [segment[index] for index in inside]
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    line = lambda x: mean_y + slope * (x - mean_x)

    rising = segment[-1][0] > segment[inside[-1]][0]
    previous = segment[inside[-1]][1] - line(segment[inside[-1]][0])
    for (x1, y1), (x2, y2) in zip(segment[inside[-1]:], segment[inside[-1] + 1:]):
        error = y2 - line(x2)
        if abs(error) > deviation:
            if (error > 0) == (rising == (slope > 0)):
                raise BenchError(f"the curve expands beyond its line at {x2:.4g}")
            share = (deviation - abs(previous)) / (abs(error) - abs(previous))
            return y1 + share * (y2 - y1), segment[-1][1]
        previous = error
    raise NoDeparture("the ramp ends before the curve leaves its line")


def knee(level, last, deviation=DEPARTURE):
    """Start and width of the model's exponential knee that leaves the line by the deviation at level and
    settles at last."""
    distance = max(abs(last - level), 1e-4)
    error = lambda width: width * (math.log(width / distance) - 1) + distance - deviation
    low, high = distance, 2 * distance
    while error(high) < 0:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) < 0 else (low, middle)
    width = (low + high) / 2
    start = last - width if last > level else last + width
    return start, width


def swing_limits(ramp, turn, vdd):
    """Departures of vf from the input's line and of OUT from vf's line, high side on the rising ramp and
    low side on the falling one. Each row is (time, drive, vf, out), referred to VREF. OUT that follows vf
    to the end of the ramp has no limit of its own there, which is None."""
    rising = [row for row in ramp if row[0] <= turn]
    falling = [row for row in ramp if row[0] >= turn]
    if len(rising) < 20 or len(falling) < 20:
        raise BenchError("the ramp does not turn where it should")
    drive_span = vdd / 20
    limits = {}
    for name, pick, scale in (("z", lambda row: (row[1], row[2]), drive_span), ("x", lambda row: (row[2], row[3]),
                                                                                 vdd / 2)):
        limits[name] = {}
        for edge, segment, span in (("high", rising, (0.1 * scale, 0.4 * scale)),
                                    ("low", falling, (-0.4 * scale, -0.1 * scale))):
            try:
                limits[name][edge] = departure([pick(row) for row in segment], span)
            except NoDeparture:
                if name == "z":
                    raise
                limits[name][edge] = None
    return limits


def parameters(rest, differential, common, fit, limits, vdd):
    vf_rest, lp_rest, out_rest = rest
    if max(abs(level) for level in rest) > 0.3:
        raise BenchError(f"the channel rests away from VREF (vf, LP, OUT at {vf_rest:.3g}, {lp_rest:.3g}, "
                         f"{out_rest:.3g} V), so the operating point is not a working one")
    gain = signed(*differential[:2])
    buffer_gain = signed(*differential[2:])
    if abs(gain) < 1:
        raise BenchError(f"the instrumentation gain is {gain:.4g}")
    if abs(buffer_gain) < 0.5:
        raise BenchError(f"the buffer gain is {buffer_gain:.4g}")
    values = dict(GAIN=gain, OFFSET=vf_rest / gain, CM_GAIN=signed(*common), F0=fit["f0"], Q=fit["q"],
                  FILTER_GAIN=fit["gain"], FILTER_OFFSET=lp_rest - fit["gain"] * vf_rest,
                  BUFFER_GAIN=buffer_gain, BUFFER_OFFSET=out_rest - buffer_gain * lp_rest)
    values.update(knees(limits, vdd))
    return values


def knees(limits, vdd):
    values = {}
    for stage, side in limits.items():
        for edge in ("low", "high"):
            # a stage with no limit of its own on the ramp clips at the rail
            start, width = knee(*side[edge]) if side[edge] else ((-1 if edge == "low" else 1) * vdd / 2, 1e-3)
            values[f"{stage.upper()}_HEADROOM_{edge.upper()}"] = vdd / 2 + (start if edge == "low" else -start)
            values[f"{stage.upper()}_KNEE_{edge.upper()}"] = width
    return values


def write_parameters(path, values):
    Path(path).write_text("".join(f"localparam real {name} = {value:.9e};\n" for name, value in values.items()))


def run_deck(folder, name, deck, ends):
    (folder / ".spiceinit").write_text(INIT)
    (folder / name).write_text(deck)
    for end in ends:
        (folder / end).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=900,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice did not run: {error}")
    (folder / name).with_suffix(".log").write_text(done.stdout)
    errors = [match.group(0).strip() for match in ERROR.finditer(done.stdout)]
    if done.returncode != 0 or errors or not re.search(r"(?m)^done\s*$", done.stdout):
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): "
                         f"{errors[0] if errors else 'no end mark'}")
    return done.stdout


def simulate_tones(folder):
    """Transistor channel at the thd row's supply: OUT about VREF over whole periods of each tone, and the
    swing ramp of the corner's own run."""
    span = 1.5 * TONE_VDD / 40
    stop = TONE_SETTLE + TONE_PERIODS / TONE_HZ + 1e-6
    runs = "".join(TONE_RUN.format(level=level, stop=f"{stop:.6g}", settle=f"{TONE_SETTLE:.6g}",
                                   name=f"tone{index}.txt", index=index)
                   for index, level in enumerate(TONE_LEVELS))
    deck = TONE_DECK.format(corner=os.environ["SIGNOFF_CORNER"], header=os.environ["SIGNOFF_HEADER"],
                            netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, frequency=TONE_HZ, vdd=TONE_VDD,
                            ramp_turn="0.5m", ramp_stop="1.5m", ramp_step="2u", ramp_high=f"{span:.6g}",
                            ramp_low=f"{-span:.6g}", runs=runs, spare=SPARE)
    names = [f"tone{index}.txt" for index in range(len(TONE_LEVELS))]
    log = run_deck(folder, "tones.sp", deck, names + ["ramp_tones.txt"])
    records = []
    for index, name in enumerate(names):
        supply = read_echo(log, f"supply{index}", 1)[0]
        if abs(supply - TONE_VDD) > 1e-6:
            raise BenchError(f"the tone ran at {supply:.4g} V, not {TONE_VDD} V")
        records.append(read_tone(folder / name))
    return records, read_table(folder / "ramp_tones.txt", 4)


def simulate(folder, vdd):
    """Block simulations of the channel's transistors: the deck's log and its files."""
    span = 1.5 * vdd / 40
    deck = DECK.format(corner=os.environ["SIGNOFF_CORNER"], header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, ramp_turn="0.5m", ramp_stop="1.5m",
                       ramp_step="2u", ramp_high=f"{span:.6g}", ramp_low=f"{-span:.6g}", spare=SPARE)
    return run_deck(folder, "model.sp", deck, ("response.txt", "channel.txt", "ramp.txt"))


class Model:
    """The compiled testbench around model/channel.sv, run once for each record."""

    def __init__(self, folder, values, vdd):
        self.folder = folder
        self.vdd = vdd
        write_parameters(folder / "channel_params.svh", values)
        self.program = folder / "channel.vvp"
        self.run(["iverilog", "-g2012", f'-DPARAMETERS="{folder / "channel_params.svh"}"', "-o", str(self.program),
                  str(MODEL / "channel.sv"), str(MODEL / "channel_tb.sv")])

    def run(self, command):
        try:
            done = subprocess.run(command, cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} did not run: {error}")
        if done.returncode != 0 or re.search(r"(?im)error|warning", done.stdout):
            raise BenchError(f"{command[0]} failed (exit {done.returncode}): {done.stdout.strip()[:300]}")

    def record(self, test, amplitude, frequency, settle, count, every):
        path = self.folder / "record.txt"
        path.unlink(missing_ok=True)
        self.run(["vvp", "-n", str(self.program), f"+test={test}", f"+vdd={self.vdd}", f"+amplitude={amplitude}",
                  f"+frequency={frequency}", f"+settle={settle}", f"+record={count}", f"+every={every}",
                  f"+output={path}"])
        rows = read_table(path, 4)
        if len(rows) != count // every:
            raise BenchError(f"the model wrote {len(rows)} samples, not {count // every}")
        return [row[1] for row in rows]

    def corner(self, amplitude):
        levels = self.record("step", amplitude, 0, 20000, 10000, 1)
        return model_corner(impulse_response(levels), STEP_NS * 1e-9)

    def tone(self, amplitude):
        """Peak-to-peak swing and THD of OUT for a differential input of the given amplitude."""
        # one period to settle, two recorded at 200 samples each
        steps = round(1 / (TONE_HZ * STEP_NS * 1e-9))
        samples = self.record("sine", amplitude, TONE_HZ, steps, 2 * steps, steps // 200)
        return max(samples) - min(samples), distortion(samples, 2)

    def harmonics(self, amplitude):
        steps = round(1 / (TONE_HZ * STEP_NS * 1e-9))
        return harmonics(self.record("sine", amplitude, TONE_HZ, steps, 2 * steps, steps // 200), 2)


def sweep(measure, reach, low=0.2, points=SWEEP_POINTS):
    """(swing, thd_db) rows from measure(target), for targets of linear swing spread evenly from low to
    reach. The swings must rise."""
    rows = [measure(low + (reach - low) * n / (points - 1)) for n in range(points)]
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError("the model's swing does not rise with its input")
    return rows


def write_sweep(path, rows, corner, vdd):
    lines = [f"# model THD of OUT against its swing, 10 kHz, {corner} at {vdd:g} V", "# out_vpp thd_db"]
    lines += [f"{swing:.6f} {thd:.3f}" for swing, thd in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"error: the sign-off environment lacks {', '.join(missing)}")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"error: SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number")
        return 1
    try:
        log = simulate(folder, vdd)
        rest = read_echo(log, "rest", 3)
        differential = read_echo(log, "differential", 4)
        common = read_echo(log, "common", 2)
        try:
            fit = filter_fit.fit(filter_fit.read_response(folder / "response.txt"))
            channel = filter_fit.read_response(folder / "channel.txt")
        except (OSError, filter_fit.FitError) as error:
            raise BenchError(str(error))
        transistor_corner = falling_crossing(channel)
        ramp = read_table(folder / "ramp.txt", 4)
        limits = swing_limits(ramp, 0.5e-3, vdd)
        values = parameters(rest, differential, common, fit, limits, vdd)
        values.update(A2=0.0, A3=0.0)
        total = values["GAIN"] * values["FILTER_GAIN"] * values["BUFFER_GAIN"]

        # distortion below the knees, from tones at the thd row's supply
        tones, low_ramp = simulate_tones(folder)
        low_values = dict(values, **knees(swing_limits(low_ramp, 0.5e-3, TONE_VDD), TONE_VDD))
        transistor_tones = [harmonics(record, TONE_PERIODS) for record in tones]
        for _ in range(FIT_PASSES):
            shaped = Model(folder, low_values, TONE_VDD)
            step2, step3 = polynomial(transistor_tones, [shaped.harmonics(2 * level) for level in TONE_LEVELS])
            low_values["A2"] += step2
            low_values["A3"] += step3
        values.update(A2=low_values["A2"], A3=low_values["A3"])
        transistor_thd = distortion(tones[-1], TONE_PERIODS)
        low_supply = Model(folder, low_values, TONE_VDD)
        model_vpp, model_thd = low_supply.tone(2 * TONE_LEVELS[-1])
        reach = low_supply.tone(2 * TONE_VDD / (2 * total))[0]
        rows = sweep(lambda target: low_supply.tone(target / (2 * total)), reach)
        write_sweep(folder / "sweep.txt", rows, os.environ["SIGNOFF_CORNER"], TONE_VDD)

        model = Model(folder, values, vdd)
        model_f3db = model.corner(2e-3)
        targets = [0.2 + SWING_STEP * n for n in range(round((vdd + 0.2) / SWING_STEP))]
        swing = largest_swing(model.tone, [target / (2 * total) for target in targets])
        error_pct = agreement(model_f3db, transistor_corner)
    except BenchError as error:
        print(f"error: model bench: {error}")
        return 1

    print(f"at {TONE_VDD} V and 10 kHz, transistor channel: THD {transistor_thd:.2f} dB at "
          f"{2 * transistor_tones[-1][0]:.3f} Vpp, model: {model_thd:.2f} dB at {model_vpp:.3f} Vpp")
    print(f"transistor channel: -3 dB at {transistor_corner / 1e3:.3f} kHz, model: {model_f3db / 1e3:.3f} kHz")
    figures = dict(
        f3db_error_pct=error_pct, swing_vpp=swing,
        transistor_f3db_khz=transistor_corner / 1e3, model_f3db_khz=model_f3db / 1e3,
        model_gain=values["GAIN"], model_offset_mv=1e3 * values["OFFSET"],
        model_cmrr_db=20 * math.log10(abs(values["GAIN"]) / max(abs(values["CM_GAIN"]), 1e-10 * abs(values["GAIN"]))),
        model_f0_khz=values["F0"] / 1e3, model_q=values["Q"], model_filter_gain=values["FILTER_GAIN"],
        model_buffer_gain=values["BUFFER_GAIN"], model_buffer_offset_mv=1e3 * values["BUFFER_OFFSET"],
        model_vf_low_v=vdd / 2 + limits["z"]["low"][0], model_vf_high_v=vdd / 2 + limits["z"]["high"][0],
        model_out_low_v=vdd / 2 + limits["x"]["low"][0] if limits["x"]["low"] else 0.0,
        model_out_high_v=vdd / 2 + limits["x"]["high"][0] if limits["x"]["high"] else vdd,
        model_a2=values["A2"], model_a3=values["A3"], model_thd_db=model_thd, transistor_thd_db=transistor_thd,
        model_thd_vpp=model_vpp)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
