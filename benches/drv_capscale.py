#!/usr/bin/env python3
# ============================================================================
# drv_capscale.py  blk_drv with the extracted driver's capacitance at the corner
# ============================================================================
"""blk_drv on the drawn driver with its wire capacitance scaled to the corner.

The sign-off tool hands the extracted driver with the capacitances that Magic
wrote, the same numbers at every corner, while the corner's header loads the
kit's cap-high or cap-low file. The extracted capacitors are wire to
substrate and wire to wire, over field oxide. The kit gives that dielectric
one corner factor, sw_fox_cap in libs.tech/combined/continuous/
parameters_cap_{nom,high,low}.spice: {1.0 + corner_factor * 0.19} at cap
high, {1.0 + corner_factor * -0.19} at cap low, 1.0 at nominal. This bench
reads the factor from the file that the corner's header includes, multiplies
every capacitor of the driver's subcircuit by it, and runs
benches/blk_drv.sp, as it stands, on the scaled netlist. The kit's other cap
switches are left out: sw_fox_poly_cap is the same number (poly resistor to
substrate), sw_li_cap is local-interconnect capacitors', and the MIM terms
are the MIM's.

Run by signoff as a command bench; it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR. Prints "name = value" lines and
exits non-zero when ngspice fails or a figure is missing.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "benches", "blk_drv.sp")
CELLS = os.path.join(ROOT, "cells")
CELL = "drv"
FACTOR = "sw_fox_cap"
FIGURES = ("deadtime_pn_ns", "deadtime_np_ns", "tpd_pon_pg_ns")

# signoff's cap setting and the kit file that each one loads
CAP_FILES = {"typ": "parameters_cap_nom.spice",
             "high": "parameters_cap_high.spice",
             "low": "parameters_cap_low.spice"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?(f?)",
                    re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(.*?)\s*$")


class CapScaleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def spice_number(word):
    """Value of a SPICE number: 1.5f, 2e-15, 0.3p, 0.3pF, 4.7u, 1meg."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise CapScaleError(f"unparsed value '{word}'")
    mantissa, scale, _ = match.groups()
    return float(mantissa) * (SCALE[scale.lower()] if scale else 1.0)


def logical_lines(text):
    """Lists of physical lines, each list one SPICE line with its '+'
    continuations."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def scale_caps(text, factor, cell=CELL):
    """The netlist with every capacitor inside subcircuit `cell` times
    `factor`; returns (text, count, total before, total after) in farads.
    Every other line is kept as it was."""
    if not (math.isfinite(factor) and factor > 0):
        raise CapScaleError(f"factor {factor} is not a positive number")
    out, stack, count, before, after, found = [], [], 0, 0.0, 0.0, 0
    for group in logical_lines(text):
        words = " ".join(part.lstrip("+") for part in group).split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2:
                raise CapScaleError(f"'.subckt' with no name: '{group[0]}'")
            stack.append(words[1].lower())
            found += words[1].lower() == cell
        elif head == ".ends":
            if not stack:
                raise CapScaleError(f"'.ends' outside a subcircuit: '{group[0]}'")
            stack.pop()
        elif head.startswith("c") and cell in stack:
            if len(words) < 4:
                raise CapScaleError(f"short capacitor line '{' '.join(words)}'")
            value = spice_number(words[3])
            if value < 0:
                raise CapScaleError(f"negative capacitor '{' '.join(words)}'")
            if len(words) > 4 and words[4][0] not in "$;":
                raise CapScaleError(f"unread term '{words[4]}' on '{' '.join(words)}'")
            scaled = value * factor
            out.append(" ".join(words[:3] + [f"{scaled:.9g}"] + words[4:]))
            count += 1
            before += value
            after += scaled
            continue
        out.extend(group)
    if stack:
        raise CapScaleError(f"subcircuit {stack[-1]} has no '.ends'")
    if found != 1:
        raise CapScaleError(f"{found} subcircuits named {cell}, one expected")
    if count == 0:
        raise CapScaleError(f"no capacitor in {cell}: not an extracted netlist")
    return "\n".join(out) + "\n", count, before, after


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
def header_params(header):
    """.param name=value lines of the corner header, as numbers where they
    are numbers."""
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", header, re.M | re.I):
        try:
            params[name.lower()] = float(value)
        except ValueError:
            params[name.lower()] = value
    return params


def cap_file(header, setting):
    """The kit's cap-corner file that the header includes, checked against
    the corner's cap setting (typ, high or low)."""
    paths = [path for path in re.findall(r"^\.include\s+\"?([^\s\"]+)", header, re.M | re.I)
             if re.fullmatch(r"parameters_cap_\w+\.spice", os.path.basename(path))]
    if len(paths) != 1:
        raise CapScaleError(f"the header includes {len(paths)} cap-corner files, one expected")
    if setting not in CAP_FILES:
        raise CapScaleError(f"unknown cap setting '{setting}'")
    if os.path.basename(paths[0]) != CAP_FILES[setting]:
        raise CapScaleError(f"cap setting {setting} but the header loads {paths[0]}")
    return paths[0]


def field_factor(cap_text, header):
    """sw_fox_cap of a kit cap-corner file at the header's corner_factor,
    with process variation off (MC_PR_SWITCH = 0)."""
    params = header_params(header)
    if params.get("mc_pr_switch") != 0:
        raise CapScaleError("process variation is on (MC_PR_SWITCH), no fixed factor")
    corner = params.get("corner_factor")
    if not isinstance(corner, float):
        raise CapScaleError("the header sets no numeric corner_factor")
    match = re.search(r"^\.param\s+%s\s*=\s*\{\s*([-+.\deE]+)\s*\+\s*corner_factor\s*\*\s*"
                      r"([-+.\deE]+)\s*\}" % FACTOR, cap_text, re.M | re.I)
    if not match:
        raise CapScaleError(f"no '{FACTOR} = {{a + corner_factor*b}}' in the cap-corner file")
    base, step = (float(value) for value in match.groups())
    factor = base + corner * step
    if not 0.5 < factor < 2.0:
        raise CapScaleError(f"{FACTOR} = {factor}: outside any kit corner")
    return factor


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def bench_deck(deck, header_path, netlist_path, deck_dir=os.path.dirname(DECK)):
    """blk_drv's deck with the header and the scaled cells in place of its
    own includes of cells/; other relative includes made absolute."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise CapScaleError("the deck has no title line")
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.M):
        raise CapScaleError("the deck does not set num_threads=1")
    out = [lines[0], f".include {header_path}", f".include {netlist_path}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+\"?([^\s\"]+)\"?\s*$", line, re.I)
        if match:
            path = os.path.normpath(os.path.join(deck_dir, match.group(1)))
            if os.path.dirname(path) == CELLS:
                continue
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def figures(log, wanted=FIGURES):
    """{name: [values]} of the wanted figures in ngspice's output (stdout
    and stderr); an error, a failed measure, an aborted analysis, a value
    that is not a finite number or a missing figure fails."""
    for line in log.splitlines():
        if re.search(r"^\s*error\b|\bfailed!|\baborted\b", line, re.I):
            raise CapScaleError(f"ngspice: '{line.strip()}'")
    found = {name: [] for name in wanted}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise CapScaleError(f"unparsed figure '{line.strip()}'") from error
        if not math.isfinite(value):
            raise CapScaleError(f"figure that is not finite: '{line.strip()}'")
        found[match.group(1)].append(value)
    for name, values in found.items():
        if not values:
            raise CapScaleError(f"no {name} printed")
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        setting = os.environ["SIGNOFF_CAP"]
        vin = float(os.environ["SIGNOFF_VIN"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(header_path) as handle:
            header = handle.read()
        with open(netlist_path) as handle:
            netlist = handle.read()
        with open(DECK) as handle:
            deck = handle.read()
    except (KeyError, ValueError, OSError) as error:
        print(f"drv_capscale: {error}", file=sys.stderr)
        return 1

    try:
        params = header_params(header)
        for name, value in (("vin", vin), ("vdd", vdd)):
            if params.get(name) != value:
                raise CapScaleError(f"header {name} = {params.get(name)}, "
                                    f"environment {value}")
        path = cap_file(header, setting)
        with open(path) as handle:
            factor = field_factor(handle.read(), header)
        scaled, count, before, after = scale_caps(netlist, factor)
        scaled_path = os.path.join(folder, "cells_capscale.spice")
        with open(scaled_path, "w") as handle:
            handle.write(f"* {os.path.basename(netlist_path)} with every capacitor of {CELL} "
                         f"times {FACTOR} = {factor:.6g} ({os.path.basename(path)})\n")
            handle.write(scaled)
        run_path = os.path.join(folder, "drv_capscale.sp")
        with open(run_path, "w") as handle:
            handle.write(bench_deck(deck, header_path, scaled_path))
        run = subprocess.run(["ngspice", "-b", run_path], cwd=folder,
                             capture_output=True, text=True)
        with open(os.path.join(folder, "drv_capscale.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise CapScaleError(f"ngspice exited with {run.returncode} (see drv_capscale.log)")
        found = figures(run.stdout + run.stderr)
    except (CapScaleError, OSError) as error:
        print(f"drv_capscale: {error}", file=sys.stderr)
        return 1

    print(f"cap_factor = {factor:.6g}")
    print(f"caps_scaled = {count}")
    print(f"c_nominal_ff = {before * 1e15:.6g}")
    print(f"c_scaled_ff = {after * 1e15:.6g}")
    for name in FIGURES:
        for value in found[name]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
