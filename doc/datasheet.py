#!/usr/bin/env python3
"""Write the datasheet from its template and the values of one sign-off run of the channel.

usage: datasheet.py SIGNOFF_RUNS CURVE_RUNS TEMPLATE OUTPUT RUN_NAME
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
MARKER = ".. characteristics"
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
WHERE = re.compile(r"^(?P<corner>[a-z_]+?)(?P<at>(?: [a-z0-9_]+=[^ ,]+)*)"
                   r"(?:(?:, | )(?P<statistic>sigma|3sigma|mean|sigma/mean) of (?P<count>\d+) samples| sample (?P<sample>\d+))?$")


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"not a number in {where}: {text!r}")
    if not math.isfinite(value):
        raise DatasheetError(f"not a finite number in {where}: {text!r}")
    return value


def read_values(path):
    """Every value of the run as (row, corner, conditions, statistic, sample count, sample, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values at {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} does not start with the sign-off values header")
        values = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {line} has {len(fields)} fields")
            row, where, value, unit, netlist = fields
            match = WHERE.match(where)
            if not match or match.group("corner") not in CORNERS:
                raise DatasheetError(f"{path} line {line}: unread place {where!r}")
            values.append({
                "row": row, "corner": match.group("corner"), "at": match.group("at").strip(),
                "statistic": match.group("statistic"), "count": match.group("count"),
                "sample": match.group("sample"), "value": number(value, f"{path} line {line}"),
                "unit": unit, "netlist": netlist,
            })
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_statuses(path):
    """The status column of the run's table, in row order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not lines[0].rstrip().endswith("| Status |"):
        raise DatasheetError(f"{path} is not the sign-off table")
    statuses = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"unreadable table line in {path}: {line!r}")
        statuses.append((cells[0], cells[7]))
    return statuses


def read_figure(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log at {path}")
    found = [number(match.group(2), path) for match in map(FIGURE.match, path.read_text().splitlines())
             if match and match.group(1) == name]
    if len(found) != 1:
        raise DatasheetError(f"{path} prints {name} {len(found)} times, not once")
    return found[0]


def spec_rows():
    """Rows of the channel's configuration in the order that the sign-off table lists them."""
    rows = []
    for name in ("signoff/channel.limits.toml", "signoff/channel.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def extracted_cells():
    config = tomllib.loads((ROOT / "signoff/channel.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("extracted")]


def fmt(value):
    if value is None:
        return ""
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 1:
        return f"{value:.3f}"
    return f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"max {fmt(row['max'])}")
    return ", ".join(parts)


def summarise(row, values):
    """Min, typ and max of a row over its corners, or over its samples for a mismatch row."""
    if not values:
        return None
    statistic = {value["statistic"] for value in values} - {None}
    samples = [value for value in values if value["sample"]]
    numbers = [value["value"] for value in values]
    conditions = sorted({value["at"] for value in values if value["at"]})
    corners = [corner for corner in CORNERS if any(value["corner"] == corner for value in values)]
    if statistic:
        what = f"{statistic.pop()} of {values[0]['count']} samples at {', '.join(corners)}"
        typical = None
    elif samples:
        what = f"{len(samples)} samples at {', '.join(corners)}"
        typical = sorted(numbers)[len(numbers) // 2]
    else:
        what = ", ".join(corners)
        tt = [value["value"] for value in values if value["corner"] == "tt"]
        typical = tt[0] if len(tt) == 1 else None
    if conditions:
        what += "; " + "; ".join(condition.replace(" ", ", ") for condition in conditions)
    return {"conditions": what, "min": min(numbers), "typ": typical, "max": max(numbers)}


def table(rows, values, statuses, source):
    by_row = {}
    for value in values:
        by_row.setdefault(value["row"], []).append(value)
    unknown = set(by_row) - {row["name"] for row in rows}
    if unknown:
        raise DatasheetError(f"values of rows that the configuration does not hold: {sorted(unknown)}")
    if len(statuses) != len(rows):
        raise DatasheetError(f"the table has {len(statuses)} rows and the configuration {len(rows)}")
    lines = []
    for row, (about, status) in zip(rows, statuses):
        if about != row.get("about", "").strip():
            raise DatasheetError(f"the table's row {about!r} is not the configuration's {row['name']}")
        summary = summarise(row, by_row.get(row["name"], []))
        status = status.replace(" on the schematic", "")
        origin = "model" if row["figure"].startswith("model.") else source
        if summary is None:
            cells = [row["name"], about, "", "", "", limit_text(row), row.get("unit", ""), status, origin]
        else:
            cells = [row["name"], f"{about} ({summary['conditions']})", fmt(summary["min"]), fmt(summary["typ"]),
                     fmt(summary["max"]), limit_text(row), row.get("unit", ""), status, origin]
        lines.append(cells)
    return lines


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append("   * - " + (cells[0] or ".."))
        out += ["     - " + cell if cell else "     -" for cell in cells[1:]]
    return out


def filter_rows(signoff_runs, curve_runs):
    lines = []
    for corner in CORNERS:
        f0 = read_figure(Path(signoff_runs) / f"filter/{corner}/run.log", "f0_khz")
        q = read_figure(Path(signoff_runs) / f"filter/{corner}/run.log", "q")
        log = Path(curve_runs) / f"response_{corner}/spec/response/{corner}/run.log"
        lines.append([corner, fmt(f0), fmt(q), fmt(read_figure(log, "f3db_khz")), fmt(read_figure(log, "passband_gain")),
                      fmt(read_figure(log, "ibias_pin_v")), fmt(read_figure(log, "ibias_headroom_v"))])
    return lines


def write(signoff_runs, curve_runs, template, output, run):
    signoff_runs = Path(signoff_runs)
    text = Path(template).read_text()
    if text.count(MARKER) != 1:
        raise DatasheetError(f"{template} must hold the line {MARKER!r} once")
    cells = extracted_cells()
    source = "extracted " + ", ".join(cells) + ", other blocks schematic" if cells else "schematic"
    rows = spec_rows()
    lines = table(rows, read_values(signoff_runs / "values.csv"), read_statuses(signoff_runs / "table.md"), source)
    block = [
        f"The tables are generated by doc/datasheet.py from {run}. Min and max are",
        "taken over the three corners, or over the samples of a mismatch row, and typ is",
        "the tt value (the median sample of a mismatch row). Rows marked stretch gate",
        "nothing. A missed row is listed with its reasons in the project's pending list.",
        "",
    ]
    header = ["row", "parameter (conditions)", "min", "typ", "max", "limit", "unit", "status", "source"]
    block += list_table(header, lines)
    block += [
        "",
        f"Filter and bias figures per corner. f0 and Q are fitted to the poles of LP/vf by the filter",
        f"bench of {run}. The -3 dB frequency, passband gain and IBIAS pin voltage are",
        "from the response bench (make datasheet) on the same netlists, extracted conveyor.",
        "",
    ]
    block += list_table(["corner", "f0 (kHz)", "Q", "OUT -3 dB (kHz)", "gain at 10 Hz", "IBIAS pin (V)",
                         "VDD - IBIAS pin (V)"], filter_rows(signoff_runs, curve_runs))
    notice = (".. generated by doc/datasheet.py from doc/datasheet.in.rst and the values of one sign-off run;\n"
              "   edit those, not this file\n\n")
    Path(output).write_text(notice + text.replace(MARKER, "\n".join(block)))


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        write(*sys.argv[1:])
    except DatasheetError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
