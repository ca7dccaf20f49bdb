#!/usr/bin/env python3
"""Draw the datasheet's curves from the last sign-off run's folders and the response runs of make curves."""
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
GM_ROW = re.compile(r"^vcm\s+(\S+)\s+gm_us\s+(\S+)\s+k\s+(\S+)\s*$")


class CurveError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CurveError(f"not a number in {where}: {text!r}")
    if not math.isfinite(value):
        raise CurveError(f"not a finite number in {where}: {text!r}")
    return value


def read_response(path):
    """Frequency, gain in dB and phase in degrees from the response deck's table."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no response at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "gain_db", "phase_deg"]:
        raise CurveError(f"{path} does not start with the response table's header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise CurveError(f"unreadable line in {path}: {line.strip()!r}")
        rows.append(tuple(number(field, path) for field in fields))
    if len(rows) < 20 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise CurveError(f"{path} holds no rising frequency sweep")
    return rows


def read_gm(path):
    """Common mode, total gm in uS and k from the rows that the gm_cm deck echoes."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no gm_cm log at {path}")
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("vcm"):
            match = GM_ROW.match(line)
            if not match:
                raise CurveError(f"unreadable gm row in {path}: {line.strip()!r}")
            rows.append(tuple(number(field, path) for field in match.groups()))
    if len(rows) < 5 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise CurveError(f"{path} holds no rising common-mode sweep")
    return rows


def read_figure(path, name):
    """The one value printed as 'name = number' in a run's log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no log at {path}")
    values = []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(number(match.group(2), path))
    if len(values) != 1:
        raise CurveError(f"{path} prints {name} {len(values)} times, not once")
    return values[0]


def read_offsets(folder, corner="tt"):
    """Offsets in mV of every mismatch sample, grouped by input common mode."""
    folder = Path(folder)
    pattern = re.compile(rf"^{corner}_vicm_([0-9.]+)_sample_([0-9]+)$")
    groups = {}
    runs = []
    for run in folder.iterdir() if folder.is_dir() else []:
        match = pattern.match(run.name)
        if match:
            runs.append((float(match.group(1)), int(match.group(2)), run))
    for vicm, _, run in sorted(runs):
        groups.setdefault(vicm, []).append(read_figure(run / "run.log", "offset_mv"))
    if not groups:
        raise CurveError(f"no offset samples under {folder}")
    sizes = {len(values) for values in groups.values()}
    if len(sizes) != 1 or sizes.pop() < 10:
        raise CurveError(f"offset samples under {folder} are too few or uneven: {[len(v) for v in groups.values()]}")
    return dict(sorted(groups.items()))


def read_sweep(path):
    """Amplitude (Vpp) and THD (dB) of the model's amplitude sweep."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no amplitude sweep at {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise CurveError(f"unreadable line in {path}: {line.strip()!r}")
        rows.append(tuple(number(field, path) for field in fields))
    if len(rows) < 5 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise CurveError(f"{path} holds no rising amplitude sweep")
    return rows


def draw(signoff_runs, curve_runs, out, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    signoff_runs, curve_runs, out = Path(signoff_runs), Path(curve_runs), Path(out)
    style = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        rows = read_response(curve_runs / f"response_{corner}/spec/response/{corner}/response.txt")
        f3db = read_figure(curve_runs / f"response_{corner}/spec/response/{corner}/run.log", "f3db_khz")
        axis.semilogx([r[0] for r in rows], [r[1] for r in rows], style[corner], label=f"{corner}, -3 dB at {f3db:.1f} kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / bridge input (dB)")
    axis.set_ylim(-40, 25)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"channel gain, extracted conveyor,\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "gain_response.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        rows = read_gm(signoff_runs / f"gm_cm/{corner}/run.log")
        axis.plot([r[0] for r in rows], [r[1] for r in rows], style[corner], label=corner)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("first pair's total gm (uS)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"conveyor transconductance, extracted,\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "gm_common_mode.png")
    plt.close(figure)

    groups = read_offsets(signoff_runs / "offset")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.hist(list(groups.values()), bins=12, label=[f"{vicm:g} V common mode" for vicm in groups])
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(f"channel offset, fixed-seed mismatch at tt, extracted conveyor,\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset_histogram.png")
    plt.close(figure)

    sweep = signoff_runs / "model/tt/sweep.txt"
    if sweep.exists():
        rows = read_sweep(sweep)
        figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
        axis.plot([r[0] for r in rows], [r[1] for r in rows], "-o", markersize=3)
        axis.axhline(-60, color="gray", linewidth=0.8)
        axis.set_xlabel("OUT swing at 10 kHz (Vpp)")
        axis.set_ylabel("THD (dB)")
        axis.grid(True, alpha=0.3)
        axis.set_title(f"THD against amplitude at 10 kHz, model at tt and 1.62 V,\n{run}", fontsize=9)
        figure.tight_layout()
        figure.savefig(out / "thd_amplitude.png")
        plt.close(figure)
    else:
        raise CurveError(f"no model amplitude sweep at {sweep}")


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: curves.py SIGNOFF_RUNS CURVE_RUNS OUT_FOLDER RUN_NAME")
    try:
        draw(*sys.argv[1:])
    except CurveError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
