#!/usr/bin/env python3
# ============================================================================
# make_datasheet.py  datasheet and curves from a sign-off run
# ============================================================================
"""The Intapt datasheet and its curves, from the values of one sign-off run."""

import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import textwrap
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import GATE_ON_V, MeasureError, crossings, read_raw  # noqa: E402

TEMPLATE = os.path.join(ROOT, "doc", "datasheet_template.md")
MACRO_CONFIG = "signoff/intapt.toml"
DRIVER_CONFIG = "signoff/drv.toml"
MODEL_SOURCE = "model/intapt_model.sv"
LAYOUT_PNG = "doc/drv_layout.png"
GENERATOR = "doc/make_datasheet.py"

# the netlist behind each bench's figures
SOURCES = {
    "loop": "extracted driver",
    "start": "extracted driver",
    "lowvout": "extracted driver",
    "standby": "extracted driver",
    "pdown": "extracted driver",
    "blk_drv": "extracted driver",
    "blk_drv_novdd": "extracted driver",
    "drv_capscale": "extracted driver, capacitance at the corner's factor",
    "blk_pkdet": "schematic",
    "blk_fbcmp": "schematic",
    "blk_fbcmp_pulse": "schematic",
    "blk_zcd": "schematic",
    "isense": "schematic",
    "model": "model",
    "logic": "logic (Icarus)",
    "flow": "routed logic (OpenROAD)",
}
LOGIC_BENCHES = ("logic", "flow")
UNIT_SUFFIXES = ("ns", "us", "v", "mv", "ma", "ua", "pct", "deg", "db")

# headline rows of section 1
HEADLINE = (
    ("vout", "Output voltage, mean, 1.5 V target into 39 ohm"),
    ("efficiency", "Efficiency at 1.5 V into 39 ohm"),
    ("ipk", "Peak inductor current, from VOUT 1.45 V"),
    ("ipk_low_vout", "Peak inductor current, from VOUT 0.1 V"),
    ("ipk_mismatch", "Peak inductor current, from VOUT 1.45 V, over mismatch samples"),
    ("standby", "Standby current, enabled, clock gated"),
    ("powerdown", "Power-down current, EN low"),
    ("wakeup", "Wake-up, EN to the first switching edge"),
    ("model_wakeup", "Wake-up from 0 V to within 3 % of 1.5 V"),
)
# the whole converter's peak current over mismatch (make mismatch, outside
# CI): its values file and the VOUT of each row, for the headline
MISMATCH_CONFIG = "benches/mismatch.toml"
MISMATCH_VALUES = "doc/mismatch_values.csv"
MISMATCH_HEADLINE = (
    ("ipk_start_mismatch_corners", "Peak inductor current, from VOUT 1.45 V, over mismatch samples"),
    ("ipk_low_vout_mismatch_corners", "Peak inductor current, from VOUT 0.1 V, over mismatch samples"),
)
STRESS_ROW = "stress_18v"
MODEL_EFFICIENCY_ROW = "model_efficiency_tt"
LOOP_EFFICIENCY_ROW = "efficiency"
LOOP_EFFICIENCY_TT_ROW = "efficiency_tt"
WAKEUP_ROW = "model_wakeup"
AGREEMENT_GOAL = "model_efficiency_error_pts"

# model bench output (model/run_model.py)
MODEL_LOG = "command.log"
MODEL_TRACE = "trace_settle.txt"
CURVE_FIGURE = re.compile(r"^eff_(\d+)v(\d)_pct$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
TARGET_V = 1.5              # VOUT target of the model's wake-up run
CURVE_RANGE_V = (0.1, 1.5)

# switching cycle from the loop's raw file
CYCLE_CORNER = "tt"
CYCLE_AFTER_S = 20e-6       # first pulse after this time
CYCLE_MARGIN = 0.08         # share of the pulse shown before and after

FIGURE_SIZE = (6.4, 4.0)    # 640 x 400 at 100 dpi
FIGURE_DPI = 100
PNG_LIMIT_BYTES = 100_000
COLOURS = ("#1f77b4", "#2ca02c", "#9467bd", "#d62728", "#ff7f0e", "#8c564b", "#17becf")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def number(value):
    """Four significant digits, plain between 1e-3 and 1e5."""
    if value == 0:
        return "0"
    size = abs(value)
    if 1e-3 <= size < 1e5:
        decimals = max(0, 3 - math.floor(math.log10(size)))
        text = f"{value:.{decimals}f}"
        # rounding up can add a fifth digit (99.996 gives 100.00)
        if len(text.replace("-", "").replace(".", "").lstrip("0")) > 4 and "." in text:
            text = f"{value:.{max(0, decimals - 1)}f}"
        return text
    mantissa, exponent = f"{value:.3e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise DatasheetError(f"row {row['name']} has no limit")


def outside(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def span_text(row, values):
    """min to max of a row's values, an end outside the limit in bold."""
    low, high = min(values), max(values)
    parts = []
    for value in (low, high) if number(low) != number(high) else (low,):
        text = number(value)
        parts.append(f"**{text}**" if outside(row, value) else text)
    return " to ".join(parts)


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(path, root):
    """Corners, rows and benches of a configuration with its includes."""
    data = read_toml(path)
    config = {"corners": [], "rows": [], "goals": [], "benches": {}}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(os.path.join(root, name), root)
        config["corners"] += included["corners"]
        config["rows"] += included["rows"]
        config["goals"] += included["goals"]
        config["benches"].update(included["benches"])
    config["corners"] += data.get("corner", [])
    config["rows"] += data.get("spec", [])
    config["goals"] += data.get("goal", [])
    for bench in data.get("bench", []):
        config["benches"][bench["name"]] = bench
    return config


def pin_combinations(row):
    """Every combination of the row's pinned parameters, as dicts."""
    pinned = row.get("at", {})
    keys = list(pinned)
    lists = [value if isinstance(value, list) else [value] for value in
             (pinned[key] for key in keys)]
    return [dict(zip(keys, combination)) for combination in itertools.product(*lists)]


def prepare_rows(config, label):
    corners = [corner["name"] for corner in config["corners"]]
    if not corners:
        raise DatasheetError(f"{label}: no corner")
    rows = []
    for row in config["rows"]:
        row = dict(row)
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{label}: a row has no {key}")
        if "." not in row["figure"]:
            raise DatasheetError(f"{label}: row {row['name']} has no bench in its figure")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"{label}: row {row['name']} reads bench {bench}, "
                                 "whose netlist source is not known")
        row["bench"] = bench
        row["source"] = SOURCES[bench]
        row["config"] = label
        if "corners" in row:
            unknown = [name for name in row["corners"] if name not in corners]
            if unknown:
                raise DatasheetError(f"{label}: row {row['name']} names unknown corners {unknown}")
        else:
            row["corners"] = ["tt"] if row.get("samples") else corners
        row["pins"] = pin_combinations(row)
        limit_text(row)
        rows.append(row)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{label}: a row name appears twice")
    return corners, rows


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def parse_where(text, path, line):
    """(corner, sample or None, pins) of a values.csv place."""
    tokens = text.replace(",", " ").split()
    if not tokens:
        raise DatasheetError(f"{path}:{line}: empty place")
    corner, sample, pins = tokens[0], None, {}
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample":
            if not rest or not rest[0].isdigit():
                raise DatasheetError(f"{path}:{line}: unparsed place '{text}'")
            sample = int(rest.pop(0))
        elif "=" in token:
            key, value = token.split("=", 1)
            try:
                pins[key] = float(value)
            except ValueError as error:
                raise DatasheetError(f"{path}:{line}: unparsed place '{text}'") from error
        else:
            raise DatasheetError(f"{path}:{line}: unparsed place '{text}'")
    return corner, sample, pins


def read_values(path, note=None):
    """Lines of a values.csv as dicts (row, corner, sample, pins, value, unit).
    With a list as note, a first line "# ..." is taken into it."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if note is not None:
        if not lines or not lines[0] or not lines[0][0].startswith("# ") or len(lines[0]) != 1:
            raise DatasheetError(f"{path}: no '# ...' line naming its run")
        note.append(lines[0][0][2:].strip())
        lines = lines[1:]
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a values.csv header")
    values = []
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, 5 expected")
        row, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}:{index}: value '{value}' is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{index}: value that is not finite")
        corner, sample, pins = parse_where(where, path, index)
        values.append(dict(row=row, corner=corner, sample=sample, pins=pins,
                           value=value, unit=unit, line=index))
    return values


def attach_values(rows, values, path):
    """Each row gets values[(corner, pin index)] = [(sample, value)]."""
    by_name = {row["name"]: row for row in rows}
    for row in rows:
        row["values"] = {}
    for entry in values:
        where = f"{path}:{entry['line']}"
        row = by_name.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{where}: row {entry['row']} is in no configuration")
        if entry["corner"] not in row["corners"]:
            raise DatasheetError(f"{where}: row {row['name']} does not run at {entry['corner']}")
        if (entry["sample"] is None) != (not row.get("samples")):
            raise DatasheetError(f"{where}: sample number does not fit row {row['name']}")
        if entry["unit"] != row.get("unit", "") and entry["unit"]:
            raise DatasheetError(f"{where}: unit {entry['unit']}, row {row['name']} has "
                                 f"{row.get('unit', 'none')}")
        matches = [index for index, pins in enumerate(row["pins"]) if pins == entry["pins"]]
        if len(matches) != 1:
            raise DatasheetError(f"{where}: pinned parameters {entry['pins']} are not "
                                 f"those of row {row['name']}")
        key = (entry["corner"], matches[0])
        row["values"].setdefault(key, []).append((entry["sample"], entry["value"]))


def row_values(row, corner=None):
    return [value for (place, _), found in row["values"].items()
            if corner is None or place == corner for _, value in found]


def measured(row):
    return bool(row["values"])


def unmeasured_places(row):
    return [(corner, index) for corner in row["corners"] for index in range(len(row["pins"]))
            if (corner, index) not in row["values"]]


# ----------------------------------------------------------------------------
# Project files
# ----------------------------------------------------------------------------
def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_pending(path):
    """{key: reason} of signoff/pending."""
    entries = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{index}: pending entry without a reason")
        entries[fields[0]] = fields[1]
    return entries


def readme_section(text, heading):
    """Lines of the README section under a heading, to the next heading of
    the same or a higher level."""
    lines = text.splitlines()
    level = heading.split(" ")[0]
    for index, line in enumerate(lines):
        if line.strip() == heading:
            body = []
            for later in lines[index + 1:]:
                mark = later.split(" ")[0]
                if later.startswith("#") and set(mark) == {"#"} and len(mark) <= len(level):
                    break
                body.append(later)
            return body
    raise DatasheetError(f"README has no section '{heading}'")


def first_table(lines, what):
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        raise DatasheetError(f"README: no table of {what}")
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    if len(table) < 3:
        raise DatasheetError(f"README: the table of {what} has no rows")
    return "\n".join(table)


def first_fence(lines, what):
    marks = [index for index, line in enumerate(lines) if line.strip().startswith("```")]
    if len(marks) < 2:
        raise DatasheetError(f"README: no block of {what}")
    return "\n".join(lines[marks[0] + 1:marks[1]])


def model_constant(text, name):
    match = re.search(rf"localparam\s+real\s+{name}\s*=\s*([-+0-9.eE]+)\s*;", text)
    if not match:
        raise DatasheetError(f"{MODEL_SOURCE}: no localparam {name}")
    return float(match.group(1))


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    return report


# ----------------------------------------------------------------------------
# Model run folders
# ----------------------------------------------------------------------------
def model_folder(build, corner):
    return os.path.join(build, "intapt", "spec", "model", corner)


def read_model_log(build, corner):
    """{name: [values]} of the model bench's printed figures at a corner."""
    path = os.path.join(model_folder(build, corner), MODEL_LOG)
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}: unparsed figure '{line.strip()}'") from error
        found.setdefault(name, []).append(value)
    return path, found


def model_curve(build, corner):
    """(VOUT, efficiency %) points of the model at a corner."""
    path, found = read_model_log(build, corner)
    points = []
    for name, values in found.items():
        match = CURVE_FIGURE.match(name)
        if not match:
            continue
        if len(values) != 1:
            raise DatasheetError(f"{path}: {len(values)} values of {name}")
        points.append((int(match.group(1)) + int(match.group(2)) / 10, values[0]))
    points.sort()
    volts = [point[0] for point in points]
    if len(points) < 2 or min(volts) > CURVE_RANGE_V[0] or max(volts) < CURVE_RANGE_V[1]:
        raise DatasheetError(f"{path}: no efficiency curve from {CURVE_RANGE_V[0]} "
                             f"to {CURVE_RANGE_V[1]} V")
    return np.array(points)


def model_settle(build, corner):
    path, found = read_model_log(build, corner)
    values = found.get("t_settle_us", [])
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} values of t_settle_us")
    return values[0]


def model_trace(build, corner):
    """(time in us, VOUT in V) of the model's wake-up trace at a corner."""
    path = os.path.join(model_folder(build, corner), MODEL_TRACE)
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: no column header")
    columns = lines[0].lstrip("#").split()
    if "time_us" not in columns or "v_out_v" not in columns:
        raise DatasheetError(f"{path}: no time_us or v_out_v column")
    time_column, vout_column = columns.index("time_us"), columns.index("v_out_v")
    table = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, {len(columns)} expected")
        try:
            table.append((float(fields[time_column]), float(fields[vout_column])))
        except ValueError as error:
            raise DatasheetError(f"{path}:{index}: unparsed line") from error
    if len(table) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    data = np.array(table)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not rise")
    return data


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def generated_note(run):
    return f"Generated by {GENERATOR} from {run}. Do not edit by hand."


def figure_title(axes, what, run):
    """What the figure shows, and the run on the lines below."""
    title = f"{what}, {run}"
    axes.set_title("\n".join(textwrap.wrap(title, 95)), fontsize=8.5)
    return title


def save_figure(figure, path, title, run):
    note = "\n".join(textwrap.wrap(generated_note(run), 120))
    figure.text(0.01, 0.01, note, fontsize=6.5, color="0.35", va="bottom")
    metadata = {"Title": title, "Description": generated_note(run),
                "Software": f"{GENERATOR} with matplotlib"}
    figure.savefig(path, dpi=FIGURE_DPI, metadata=metadata)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > PNG_LIMIT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over {PNG_LIMIT_BYTES}")


def efficiency_figure(path, corners, curves, loop_points, run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for colour, corner in zip(COLOURS, corners):
        points = curves[corner]
        axes.plot(points[:, 0], points[:, 1], "o-", color=colour, markersize=3,
                  linewidth=1.2, label=f"{corner}, model")
        if corner in loop_points:
            axes.plot([1.5], [loop_points[corner]], "x", color=colour, markersize=8,
                      markeredgewidth=1.5)
    if loop_points:
        axes.plot([], [], "x", color="0.2", markersize=8, markeredgewidth=1.5,
                  label="transistor loop, colour of its corner")
    axes.set_xlabel("VOUT (V), 39 ohm load")
    axes.set_ylabel("efficiency (%)")
    axes.set_xlim(0, 1.6)
    axes.grid(True, linewidth=0.4, color="0.85")
    axes.legend(fontsize=6.5, loc="lower right")
    title = figure_title(axes, "Efficiency, model and transistor loop", run)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.88, bottom=0.18)
    save_figure(figure, path, title, run)


def wakeup_figure(path, corners, traces, settles, en_us, band, limit_us, run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.axhspan(TARGET_V * (1 - band), TARGET_V * (1 + band), color="0.88",
                 label=f"{TARGET_V:g} V within {100 * band:g} %")
    axes.axvline(limit_us, color="0.3", linestyle="--", linewidth=1,
                 label=f"{limit_us:g} us limit")
    end = limit_us * 1.1
    for colour, corner in zip(COLOURS, corners):
        trace = traces[corner]
        axes.plot(trace[:, 0] - en_us, trace[:, 1], color=colour, linewidth=1.2,
                  label=f"{corner}, settled at {number(settles[corner])} us")
        end = max(end, trace[-1, 0] - en_us)
    axes.set_xlim(0, end)
    axes.set_xlabel("time from EN rising (us)")
    axes.set_ylabel("VOUT (V)")
    axes.grid(True, linewidth=0.4, color="0.85")
    axes.legend(fontsize=6.5, loc="lower right")
    title = figure_title(axes, "Wake-up from 0 V into 39 ohm, model", run)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.88, bottom=0.18)
    save_figure(figure, path, title, run)


def cycle_window(vectors):
    """Start and end of the first whole pulse after CYCLE_AFTER_S: PMOS on
    to NMOS off, with a margin each side."""
    t, gate_p, gate_n = vectors["time"], vectors["gate_p"], vectors["gate_n"]
    p_on = crossings(t, gate_p, GATE_ON_V, True)
    p_on = p_on[p_on > CYCLE_AFTER_S]
    if not len(p_on):
        raise DatasheetError(f"loop.raw: no pulse after {CYCLE_AFTER_S * 1e6:g} us")
    n_off = crossings(t, gate_n, GATE_ON_V, False)
    n_off = n_off[n_off > p_on[0]]
    if not len(n_off):
        raise DatasheetError("loop.raw: the NMOS never turns off after the pulse")
    margin = CYCLE_MARGIN * (n_off[0] - p_on[0])
    begin, end = p_on[0] - margin, n_off[0] + margin
    if end > t[-1]:
        raise DatasheetError("loop.raw: the run ends inside the pulse")
    return begin, end


def load_cycle(raw):
    """Vectors of the loop's raw file and the window of one pulse."""
    try:
        vectors = read_raw(raw)
    except MeasureError as error:
        raise DatasheetError(str(error)) from error
    missing = [name for name in ("time", "gate_p", "gate_n", "il", "lx") if name not in vectors]
    if missing:
        raise DatasheetError(f"{raw}: no vectors {', '.join(missing)}")
    return vectors, cycle_window(vectors)


def cycle_figure(path, vectors, begin, end, run):
    t = vectors["time"]
    shown = (t >= begin) & (t <= end)
    time_us = (t[shown] - begin) * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    upper.plot(time_us, vectors["il"][shown] * 1e3, color=COLOURS[0], linewidth=1.2)
    upper.set_ylabel("inductor current (mA)")
    lower.plot(time_us, vectors["lx"][shown], color="0.2", linewidth=1.2, label="LX")
    lower.plot(time_us, vectors["gate_p"][shown], color=COLOURS[3], linewidth=1,
               label="PMOS gate drive, VIN - PG")
    lower.plot(time_us, vectors["gate_n"][shown], color=COLOURS[1], linewidth=1,
               label="NMOS gate drive, NG")
    lower.set_ylabel("voltage (V)")
    lower.set_xlabel(f"time from {begin * 1e6:.3f} us (us)")
    high = max(vectors[name][shown].max() for name in ("lx", "gate_p", "gate_n"))
    lower.set_ylim(top=1.4 * high)
    lower.legend(fontsize=6.5, loc="upper center", ncol=3)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, color="0.85")
    title = figure_title(upper, f"One switching cycle, transistor loop at {CYCLE_CORNER}", run)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.88, bottom=0.18, hspace=0.12)
    save_figure(figure, path, title, run)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def volts(value):
    text = f"{value:g}"
    return text if "." in text or "e" in text else text + ".0"


def pins_text(pins):
    parts = []
    for key, value in pins.items():
        parts.append(f"{key.upper()} {volts(value)} V" if key in ("vin", "vdd")
                     else f"{key} {value:g}")
    return ", ".join(parts)


def row_label(row, index=0):
    """The row's words for a table: its about text, else its figure's name."""
    text = row.get("about")
    if not text:
        words = row["figure"].split(".", 1)[1].split("_")
        if len(words) > 1 and words[-1] in UNIT_SUFFIXES:
            words = words[:-1]
        text = " ".join([row["bench"]] + words)
    text = text[0].upper() + text[1:]
    pins = pins_text(row["pins"][index])
    if pins:
        text += f" (at {pins})"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def row_name(row):
    return f"`{row['name']}`"


def corner_cell(row, corner, index):
    if corner not in row["corners"]:
        return "—"
    found = row["values"].get((corner, index))
    if not found:
        return "not measured"
    return span_text(row, [value for _, value in found])


def corner_table(rows, corners):
    lines = []
    for row in rows:
        for index in range(len(row["pins"])):
            lines.append([row_label(row, index), row_name(row), row["source"], limit_text(row),
                          row.get("unit", "")] +
                         [corner_cell(row, corner, index) for corner in corners])
    return table(["parameter", "row", "source", "limit", "unit"] + corners, lines)


def mismatch_table(rows):
    lines = []
    for row in rows:
        for corner in row["corners"]:
            for index in range(len(row["pins"])):
                found = row["values"].get((corner, index), [])
                samples = len({sample for sample, _ in found})
                values = [value for _, value in found]
                lines.append([row_label(row, index), row_name(row), row["source"],
                              limit_text(row), row.get("unit", ""), corner,
                              f"{samples} of {row['samples']}",
                              span_text(row, values) if values else "not measured"])
    return table(["parameter", "row", "source", "limit", "unit", "corner", "samples", "range"],
                 lines)


def corners_table(config):
    lines = []
    for corner in config["corners"]:
        params = corner.get("params", {})
        if "vin" not in params:
            raise DatasheetError(f"corner {corner['name']} has no VIN")
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"resistors {corner.get('res')}, capacitors {corner.get('cap')}"
        lines.append([corner["name"], corner["process"], volts(corner["vdd"]),
                      volts(params["vin"]), f"{corner['temp']:g}", passives])
    return table(["corner", "process", "VDD (V)", "VIN (V)", "temperature (C)", "passives"], lines)


def headline_table(by_name, corners, mismatch_rows, mismatch_run):
    """Headline rows of this run, then the whole converter's peak current over
    mismatch from its own run, named in the source column."""
    lines = []
    for (name, label), rows, source in itertools.chain(
            ((entry, by_name, None) for entry in HEADLINE),
            ((entry, mismatch_rows, mismatch_run) for entry in MISMATCH_HEADLINE)):
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"headline row {name} is in no configuration")
        if row["corners"] != corners:
            label += f" (at {join_words(row['corners'])})"
        values = row_values(row)
        where = row["source"] if source is None else f"{row['source']}, {source}"
        lines.append([label, row.get("unit", ""), limit_text(row),
                      span_text(row, values) if values else "not measured", where])
    return table(["parameter", "unit", "limit", "measured", "source"], lines)


def logic_table(rows):
    lines = []
    for row in rows:
        values = row_values(row)
        lines.append([row_label(row), row_name(row), row["source"], limit_text(row),
                      row.get("unit", ""), span_text(row, values) if values else "not measured"])
    return table(["parameter", "row", "source", "limit", "unit", "value"], lines)


# ----------------------------------------------------------------------------
# Sentences
# ----------------------------------------------------------------------------
def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def stress_sentence(row):
    if not measured(row):
        return (f"That row (`{row['name']}`) was not measured in this run, so the limit "
                "is not shown to hold.")
    met, missed = [], []
    for corner in row["corners"]:
        values = row_values(row, corner)
        if not values:
            continue
        if any(outside(row, value) for value in values):
            missed.append(f"{corner} ({number(max(values))} {row.get('unit', '')})")
        else:
            met.append(corner)
    parts = []
    if met:
        parts.append(f"met at {join_words(met)}")
    if missed:
        parts.append(f"missed at {join_words(missed)}")
    text = (f"The row that holds it (`{row['name']}`, on the {row['bench']} bench) is "
            + " and ".join(parts) + ".")
    lost = [corner for corner in row["corners"] if not row_values(row, corner)]
    if lost:
        text += f" It was not measured at {join_words(lost)}."
    if missed:
        text += " Section 6 gives the reason."
    return text


def verdict_sentence(reports):
    parts = [f"the {label} configuration ended SIGNOFF {report['verdict']}"
             for label, report in reports]
    text = join_words(parts)
    return text[0].upper() + text[1:] + "."


def physical_sentence(report, path):
    checks = report["checks"]
    words = []
    for check, name in (("drc", "DRC"), ("lvs", "LVS")):
        entry = checks.get(check)
        if not entry or "status" not in entry:
            raise DatasheetError(f"{path}: no {check} check")
        items = "; ".join(item.get("text", "") for item in entry.get("items", []))
        words.append(f"{name} {entry['status']}" + (f" ({items})" if items else ""))
    return (f"In the driver's configuration of this run it reads {join_words(words)}, and "
            "the macro's benches simulate it as extracted (capacitance only).")


# ----------------------------------------------------------------------------
# Section 6
# ----------------------------------------------------------------------------
def pending_reason(pending, config, row):
    return pending.get(f"{config}:spec:{row['name']}")


def misses_section(rows, pending):
    lines = []
    for row in rows:
        missed = []
        for corner in row["corners"]:
            values = [value for value in row_values(row, corner) if outside(row, value)]
            if values:
                worst = max(values) if row.get("max") is not None and max(values) > row["max"] \
                    else min(values)
                missed.append(f"{number(worst)} at {corner}")
        if missed:
            reason = pending_reason(pending, row["config"], row) or "not on the pending list"
            lines.append([row_label(row), row_name(row),
                          limit_text(row) + f" {row.get('unit', '')}".rstrip(),
                          ", ".join(missed), reason])
    if not lines:
        return "Every measured row meets its limit at every corner and sample of this run."
    return ("The rows below were measured and missed their limit in this run. The reason "
            "comes from the design's pending list.\n\n" +
            table(["parameter", "row", "limit", "measured outside the limit", "reason"], lines))


def not_measured_section(rows, pending):
    lines = []
    for row in rows:
        lost = unmeasured_places(row)
        if not lost:
            continue
        if measured(row):
            places = {corner for corner, _ in lost}
            where = ", ".join(corner for corner in row["corners"] if corner in places)
        else:
            where = "every place it runs"
        reason = pending_reason(pending, row["config"], row) or "not on the pending list"
        lines.append([row_label(row), row_name(row), row["source"], where, reason])
    if not lines:
        return "Every row has a value from this run."
    return ("The rows below have no value from this run, in whole or at the corners "
            "named.\n\n" + table(["parameter", "row", "source", "not measured at", "reason"], lines))


def parts_section(pending):
    parts = [(key, reason) for key, reason in pending.items() if ":" not in key]
    if not parts:
        return "Every part of the design is built."
    return ("The parts below are not built yet in the checkout that made this "
            "datasheet.\n\n" + table(["part", "what is missing"], parts))


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
def fill(template, fields):
    text = re.sub(r"\A<!--.*?-->\s*", "", template, flags=re.S)
    used = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = sorted(used - set(fields))
    if missing:
        raise DatasheetError(f"template placeholders without text: {', '.join(missing)}")
    unused = sorted(set(fields) - used)
    if unused:
        raise DatasheetError(f"texts without a template placeholder: {', '.join(unused)}")
    for name, value in fields.items():
        text = text.replace("{{" + name + "}}", value)
    return text


def build(args):
    root = os.path.abspath(args.project)
    build_dir = os.path.abspath(args.build or os.path.join(root, "build", "signoff"))
    out = os.path.abspath(args.out or os.path.join(root, "doc"))
    run = args.run.strip()
    if not run:
        raise DatasheetError("the run label is empty")

    # configurations and values
    macro_config = load_config(os.path.join(root, args.config), root)
    driver_config = load_config(os.path.join(root, DRIVER_CONFIG), root)
    corners, macro_rows = prepare_rows(macro_config, "intapt")
    driver_corners, driver_rows = prepare_rows(driver_config, "drv")
    if driver_corners != corners:
        raise DatasheetError("the two configurations name different corners")
    macro_values = os.path.join(build_dir, "intapt", "spec", "values.csv")
    driver_values = os.path.join(build_dir, "drv", "spec", "values.csv")
    attach_values(macro_rows, read_values(macro_values), macro_values)
    attach_values(driver_rows, read_values(driver_values), driver_values)
    by_name = {row["name"]: row for row in macro_rows}
    mismatch_config = load_config(os.path.join(root, MISMATCH_CONFIG), root)
    _, mismatch_rows = prepare_rows(mismatch_config, "intapt-mismatch")
    wanted = {name for name, _ in MISMATCH_HEADLINE}
    mismatch_rows = [row for row in mismatch_rows if row["name"] in wanted]
    mismatch_path = os.path.join(root, args.mismatch)
    note = []
    mismatch_values = [entry for entry in read_values(mismatch_path, note)
                       if entry["row"] in wanted]
    attach_values(mismatch_rows, mismatch_values, mismatch_path)
    mismatch_run = f"{note[0]}, outside CI"
    for name in (STRESS_ROW, MODEL_EFFICIENCY_ROW, LOOP_EFFICIENCY_ROW,
                 LOOP_EFFICIENCY_TT_ROW, WAKEUP_ROW):
        if name not in by_name:
            raise DatasheetError(f"row {name} is in no configuration")
    reports = [("macro's", read_report(os.path.join(build_dir, "intapt", "report.json"))),
               ("driver's", read_report(os.path.join(build_dir, "drv", "report.json")))]

    # project files
    readme = read_text(os.path.join(root, "README.md"))
    diagram_lines = readme_section(readme, "## 1. Block diagram")
    budget_lines = readme_section(readme, "### Block budgets not met")
    pending = read_pending(os.path.join(root, "signoff", "pending"))
    model_text = read_text(os.path.join(root, MODEL_SOURCE))
    en_us = model_constant(model_text, "EN_NS") * 1e-3
    band = model_constant(model_text, "BAND")
    layout = os.path.join(root, LAYOUT_PNG)
    if not os.path.isfile(layout):
        raise DatasheetError(f"no layout picture {layout}")

    # curves
    curves = {corner: model_curve(build_dir, corner) for corner in corners}
    traces = {corner: model_trace(build_dir, corner) for corner in corners}
    settles = {corner: model_settle(build_dir, corner) for corner in corners}
    loop_row = by_name[LOOP_EFFICIENCY_ROW]
    loop_points = {}
    for corner in corners:
        values = row_values(loop_row, corner)
        if len(values) > 1:
            raise DatasheetError(f"{len(values)} loop efficiencies at {corner}")
        if values:
            loop_points[corner] = values[0]
    raw = os.path.join(build_dir, "intapt", "spec", "loop", CYCLE_CORNER, "loop.raw")
    vectors, (begin, end) = load_cycle(raw)
    limit_us = by_name[WAKEUP_ROW].get("max")
    if limit_us is None:
        raise DatasheetError(f"row {WAKEUP_ROW} has no upper limit")
    agreement = [goal for goal in macro_config["goals"] if goal.get("figure") == AGREEMENT_GOAL]
    if len(agreement) != 1 or agreement[0].get("max") is None:
        raise DatasheetError(f"no single goal {AGREEMENT_GOAL} with an upper bound")

    # sentences of section 5
    model_tt = row_values(by_name[MODEL_EFFICIENCY_ROW], "tt")
    loop_tt = row_values(by_name[LOOP_EFFICIENCY_TT_ROW], "tt")
    if len(model_tt) == 1 and len(loop_tt) == 1:
        efficiency_note = (f"At tt the model reads {number(model_tt[0])} % at 1.5 V against "
                           f"{number(loop_tt[0])} % on transistors, "
                           f"{number(abs(model_tt[0] - loop_tt[0]))} points apart, where the "
                           f"specification allows {agreement[0]['max']:g}.")
    else:
        efficiency_note = ("The model's agreement with the transistors at tt was not "
                           "measured in this run.")
    lost = [corner for corner in corners if corner not in loop_points]
    if lost:
        efficiency_note += f" The transistor point is not measured at {join_words(lost)}."
    wakeup_note = ("The model settles at " +
                   join_words(f"{number(settles[corner])} us at {corner}" for corner in corners)
                   + ".")
    cycle_note = (f"It is the first pulse after {CYCLE_AFTER_S * 1e6:g} us of the run, from "
                  f"{begin * 1e6:.3f} to {end * 1e6:.3f} us, with the drawn driver extracted.")

    # placement of the rows
    section_rows = [row for row in macro_rows if row["bench"] not in LOGIC_BENCHES]
    corner_rows = [row for row in section_rows if not row.get("samples")]
    sample_rows = [row for row in section_rows if row.get("samples")]
    logic_rows = [row for row in macro_rows if row["bench"] in LOGIC_BENCHES]
    every_row = macro_rows + driver_rows

    run_sentence = (f"Every figure in this section comes from one sign-off run, {run}, of "
                    f"`signoff run {args.config}` (the macro) and `signoff run {DRIVER_CONFIG}` "
                    "(the drawn driver alone), read from the values that it left. " +
                    verdict_sentence(reports))
    layout_link = os.path.relpath(layout, out)
    fields = {
        "generated_note": f"*{generated_note(run)} The configurations are "
                          f"`{args.config}` and `{DRIVER_CONFIG}`.*",
        "run": run,
        "headline_table": headline_table(by_name, corners,
                                         {row["name"]: row for row in mismatch_rows},
                                         mismatch_run),
        "block_diagram": first_fence(diagram_lines, "the block diagram"),
        "pin_table": first_table(diagram_lines, "pins"),
        "stress_sentence": stress_sentence(by_name[STRESS_ROW]),
        "run_sentence": run_sentence,
        "corner_table": corners_table(macro_config),
        "macro_table": corner_table(corner_rows, corners),
        "mismatch_table": mismatch_table(sample_rows),
        "driver_table": corner_table(driver_rows, corners),
        "efficiency_note": efficiency_note,
        "wakeup_note": wakeup_note,
        "cycle_note": cycle_note,
        "misses_section": misses_section(every_row, pending),
        "not_measured_section": not_measured_section(every_row, pending),
        "parts_section": parts_section(pending),
        "budget_table": first_table(budget_lines, "block budgets"),
        "logic_table": logic_table(logic_rows),
        "physical_sentence": physical_sentence(reports[1][1], "drv/report.json"),
        "layout_png": layout_link,
        "layout_note": ("The layout picture is made by `make png` from the drawn driver "
                        "(layout/drv_png.py) and is not remade by this generator, so it "
                        "names no run."),
    }
    text = fill(read_text(TEMPLATE), fields)
    header = (f"<!-- {generated_note(run)} Configurations {args.config} and "
              f"{DRIVER_CONFIG}. -->\n")

    os.makedirs(out, exist_ok=True)
    efficiency_figure(os.path.join(out, "efficiency_curve.png"), corners, curves, loop_points, run)
    wakeup_figure(os.path.join(out, "wakeup.png"), corners, traces, settles, en_us, band,
                  limit_us, run)
    cycle_figure(os.path.join(out, "switching_cycle.png"), vectors, begin, end, run)
    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write(header + text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help='the run that left the values, e.g. "make check on commit 1a2b3c4"')
    parser.add_argument("--project", default=ROOT, help="checkout with the configurations")
    parser.add_argument("--config", default=MACRO_CONFIG, help="the macro's configuration")
    parser.add_argument("--build", help="sign-off output (default: build/signoff)")
    parser.add_argument("--out", help="folder of the datasheet and curves (default: doc)")
    parser.add_argument("--mismatch", default=MISMATCH_VALUES,
                        help="values of the whole converter's mismatch run (make mismatch)")
    args = parser.parse_args(argv)
    try:
        build(args)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
