#!/usr/bin/env python3
# ============================================================================
# pkdet_offset.py  peak-detector threshold offset, share of each device
# ============================================================================
"""Threshold spread of the peak detector over mismatch, device by device.

The kit draws a threshold-voltage offset for each MOSFET with a sigma of
A / sqrt(W L m), A from its mismatch table. A threshold shift acts as a
voltage source in series with the gate, so each device of the sense loop and
the comparator gets such a source in turn, and a DC sweep of the inductor
current finds how far the trip point moves for a 2 mV step. The trip point
is found by bisection of operating points, which runs several times faster
than a DC sweep under the kit's HSPICE-compatible settings. That slope
times the device's sigma is its share of the threshold spread in mA; the
shares add as root sum of squares. Referred to M2, whose gate-source offset
sits directly on the replica's drain, the same figures are the sense loop's
input-referred offset.

Matched units are drawn as separate instances named NAME_1, NAME_2, ... so
that each draws its own mismatch; each unit gets its own line, and the group
gets a line of its own under NAME, the root sum of squares of its units.

Run by signoff as a command bench; it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and works in $SIGNOFF_DIR. Prints "name = value" lines.
"""

import math
import os
import re
import subprocess
import sys

BLOCKS = ("pkdet_front", "pkdet_cmp")
REFERENCE = ("pkdet_front", "xm2")   # its offset is the loop's input offset
STEP_V = 0.002                       # test offset on each gate
RANGE = (0.05, 0.45)                 # inductor current searched, A
STEPS = 18                           # bisection steps: 1.5 uA


class OffsetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def joined(text):
    """SPICE text with its continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


def mosfets(text, blocks=BLOCKS):
    """(block, name, model, w, l, m) of every MOSFET in the named blocks."""
    found, block = [], None
    for line in joined(text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            block = words[1].lower()
        elif words[0].lower() == ".ends":
            block = None
        elif block in blocks and words[0][0] in "xX":
            model = next((word for word in words if "fet_" in word), None)
            if model is None:
                continue
            values = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", line.lower()))
            try:
                width, length = float(values["w"]), float(values["l"])
            except KeyError as error:
                raise OffsetError(f"no W or L on '{line.strip()}'") from error
            found.append((block, words[0].lower(), model.lower(), width,
                          length, float(values.get("m", 1))))
    if not found:
        raise OffsetError("no MOSFET found in " + ", ".join(blocks))
    return found


def with_sources(text, devices):
    """The netlist with a 0 V source in series with each listed gate.

    The source of device D in block B is named Vos_D inside B and sits
    between the gate net and a new net g_D that the device's gate takes.
    """
    wanted = {(block, name) for block, name, *_ in devices}
    lines, block = [], None
    for line in joined(text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1].lower()
        if words and (block, words[0].lower()) in wanted:
            name, drain, gate = words[0], words[1], words[2]
            lines.append(" ".join([name, drain, "g_" + name] + words[3:]))
            lines.append(f"Vos_{name} g_{name} {gate} DC 0")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------
def mismatch_table(header):
    """Threshold mismatch coefficient A (V um) of each model, from the kit
    files that the corner header includes."""
    table = {}
    for path in re.findall(r"^\.include\s+(\S+)", header, re.M):
        if "models_global" not in os.path.basename(path):
            continue
        with open(path) as handle:
            for model, value in re.findall(
                    r"sw_mm_vth0_(\w+)\s*=\s*([-+.\deE]+)", handle.read()):
                table[model.lower()] = float(value)
    if not table:
        raise OffsetError("the corner header includes no mismatch table")
    return table


def sigma_v(device, table):
    """Threshold sigma of one device, V."""
    _, name, model, width, length, mult = device
    if model not in table:
        raise OffsetError(f"{name}: no mismatch coefficient for {model}")
    return table[model] / math.sqrt(width * length * mult)


def shares(devices, trips, base, table, step=STEP_V):
    """Each device's share of the threshold spread, A, in device order, and
    the root sum of squares."""
    result = []
    for device in devices:
        key = device[:2]
        if key not in trips:
            raise OffsetError(f"{key[1]}: no trip point")
        slope = (trips[key] - base) / step
        result.append((device, slope, slope * sigma_v(device, table)))
    return result, math.sqrt(sum(share ** 2 for *_, share in result))


def groups(result):
    """(block, group, share) of each group of units NAME_1, NAME_2, ...: the
    root sum of squares of its units' shares, in order of first appearance."""
    found, singles = {}, set()
    for (block, name, *_), _, share in result:
        unit = re.fullmatch(r"(.+)_\d+", name)
        if unit:
            found.setdefault((block, unit.group(1)), []).append(share)
        else:
            singles.add((block, name))
    clash = [key for key in found if key in singles]
    if clash:
        raise OffsetError(f"{clash[0][1]}: a device and a group of units share the name")
    return [(block, group, math.sqrt(sum(share ** 2 for share in shares)))
            for (block, group), shares in found.items()]


def tag(block, name):
    """Figure name of a device or group: front_NAME or cmp_NAME without the x."""
    return ("front_" if block == "pkdet_front" else "cmp_") + name[1:]


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
BENCH = """
VDD vdd 0 {vdd}
VIN vin 0 {vin}
Ib vdd nb 1u
XMb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vref vref2 0 0.4
Vpken pken 0 {vdd}
Vpg pg 0 0
Xsw vin pg lx pswitch
Il lx 0 DC 0.2
Xdut vin lx pg vref2 pken nb pk vdd 0 pkdet
"""

INSTANCE = {"pkdet_front": "xdut.xfe", "pkdet_cmp": "xdut.xcmp"}


def bisect(label):
    """Control lines that find the trip current by bisection of operating
    points: PK high above it, low below it."""
    return [f"set lo = {RANGE[0]}", f"set hi = {RANGE[1]}",
            f"repeat {STEPS}", "  let mid = ($lo + $hi)/2", "  alter il dc = mid",
            "  op", "  if v(pk) > 0.9", '    set hi = "$&mid"', "  else",
            '    set lo = "$&mid"', "  end", "  destroy all", "end",
            f'echo "TRIP {label} $hi"']


def deck(header, netlist, devices):
    lines = [header, with_sources(netlist, devices), BENCH, ".control",
             "set num_threads=1"] + bisect("base")
    for block, name, *_ in devices:
        source = f"v.{INSTANCE[block]}.vos_{name}"
        lines += [f"alter {source} dc={STEP_V}"] + bisect(f"{block}.{name}")
        lines += [f"alter {source} dc=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_points(log):
    """Trip currents by device from the deck's echo lines, and the base."""
    trips, base = {}, None
    for key, value in re.findall(r"^TRIP (\S+) (\S+)$", log, re.M):
        try:
            current = float(value)
        except ValueError as error:
            raise OffsetError(f"unparsed trip point '{key} {value}'") from error
        if key == "base":
            base = current
        else:
            block, name = key.split(".")
            trips[(block, name)] = current
    if base is None:
        raise OffsetError("no base trip point")
    return trips, base


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
    except (KeyError, OSError) as error:
        print(f"pkdet_offset: {error}", file=sys.stderr)
        return 1

    try:
        devices = mosfets(netlist)
        table = mismatch_table(header)
        path = os.path.join(folder, "offset.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, devices))
        run = subprocess.run(["ngspice", "-b", path], cwd=folder,
                             capture_output=True, text=True, timeout=1800)
        with open(os.path.join(folder, "offset.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise OffsetError(f"ngspice exited with {run.returncode}")
        trips, base = trip_points(run.stdout)
        result, total = shares(devices, trips, base, table)
        grouped = groups(result)
    except OffsetError as error:
        print(f"pkdet_offset: {error}", file=sys.stderr)
        return 1

    reference = next((slope for device, slope, _ in result
                      if device[:2] == REFERENCE), None)
    if not reference:
        print("pkdet_offset: no sensitivity for the loop's input device", file=sys.stderr)
        return 1
    print(f"pk_thresh_dc_ma = {base * 1e3:.6g}")
    print(f"offset_sigma_ma = {total * 1e3:.6g}")
    print(f"offset_sigma_uv = {abs(total / reference) * 1e6:.6g}")
    for (block, name, *_), slope, share in result:
        print(f"share_ma_{tag(block, name)} = {abs(share) * 1e3:.6g}")
        print(f"share_uv_{tag(block, name)} = {abs(share / reference) * 1e6:.6g}")
    for block, group, share in grouped:
        print(f"share_ma_{tag(block, group)} = {share * 1e3:.6g}")
        print(f"share_uv_{tag(block, group)} = {abs(share / reference) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
