#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py  gate netlist to kit-transistor SPICE subcircuit
# ============================================================================
"""Writes pfm_logic as kit cells at transistor level, from the synthesised
gate-level Verilog. Each X line follows the kit's .subckt pin order, with VPWR
and VPB on VDD and VGND and VNB on VSS. The boundary cells match those of
benches/pfm_logic_cosim.sp, so both views load the analog blocks alike.

usage: gates_to_spice.py NETLIST.v KIT.spice OUT.sp
"""

import re
import sys

PORTS_IN = ["en", "clk", "set", "pk", "zc"]
PORTS_OUT = ["act", "boost", "pon", "non", "pken", "zcen"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def kit_pins(kit_path):
    pins = {}
    with open(kit_path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt sky130_fd_sc_hd__"):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    return pins


def net_name(text):
    text = text.strip()
    if text in ("1'b0", "1'h0"):
        return "VSS"
    if text in ("1'b1", "1'h1"):
        return "VDD"
    if not re.fullmatch(r"\\?[A-Za-z0-9_\[\]\.$]+", text):
        raise NetlistError(f"unsupported connection '{text}'")
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", text.lstrip("\\"))


def parse(verilog):
    body = re.search(r"\bmodule\s+pfm_ctrl\b(.*?)\bendmodule\b", verilog, re.S)
    if not body:
        raise NetlistError("no module pfm_ctrl")
    text = re.sub(r"/\*.*?\*/", "", body.group(1), flags=re.S)
    cells, aliases = [], []
    for statement in text.split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(\(|input|output|wire)\b", statement):
            continue
        assign = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
        if assign:
            aliases.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        cell = re.fullmatch(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*)\)", statement, re.S)
        if not cell:
            raise NetlistError(f"unparsed statement '{statement[:60]}'")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", cell.group(3)))
        cells.append((cell.group(1), cell.group(2), pins))
    return cells, aliases


def resolve(aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a != b:
            parent[a] = b
    return find


def write(cells, aliases, pins, out):
    find = resolve(aliases)
    lines = [
        "* " + "=" * 76,
        "* pfm_logic_gates.sp  pfm_ctrl as kit transistors (generated)",
        "* " + "=" * 76,
        "* Written by flow/gates_to_spice.py from the synthesised netlist; not",
        "* committed. Rebuild with `make logic`.",
        "",
        ".subckt pfm_logic EN CLK SET PK ZC ACT BOOST PON NON PKEN ZCEN VDD VSS",
        "",
        "* input cells",
    ]
    for port in PORTS_IN:
        lines.append(f"Xi_{port} {port.upper()} VSS VSS VDD VDD {find(net_name(port))} sky130_fd_sc_hd__buf_1")

    lines += ["", "* synthesised cells"]
    spare = 0
    for kind, name, connections in cells:
        if kind not in pins:
            raise NetlistError(f"{kind} is not in the kit's SPICE")
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise NetlistError(f"{name}: pins {sorted(unknown)} not on {kind}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif connections.get(pin):
                nodes.append(find(net_name(connections[pin])))
            else:
                spare += 1
                nodes.append(f"n_open{spare}")
        label = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        lines.append(f"Xg{label} " + " ".join(nodes) + f" {kind}")

    lines += ["", "* output cells"]
    for port in PORTS_OUT:
        lines.append(f"Xo_{port} {find(net_name(port))} VSS VSS VDD VDD {port.upper()} sky130_fd_sc_hd__buf_2")
    lines += ["", ".ends pfm_logic", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            cells, aliases = parse(handle.read())
        if not cells:
            raise NetlistError("no cells")
        write(cells, aliases, kit_pins(argv[2]), argv[3])
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
