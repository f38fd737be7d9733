#!/usr/bin/env python3
# ============================================================================
# ready_state.py  flop states after the wake-up, as SPICE .ic lines
# ============================================================================
"""Writes the state that the synthesised logic holds once its wake-up count
is done and it idles with the clock gated, as .ic lines on the storage nodes
of its kit cells. The state is not assumed: the gate netlist runs in Icarus
with the kit's cell models (EN rising, 200 clock cycles, SET, PK and ZC low),
and each storage element is read at a clock-low instant. The standby bench
starts from it, so that its transistor-level run needs no 4 us count.

Each sequential kit cell holds its bit on two internal nodes of its SPICE
netlist, the stored value and its complement (STORAGE below). A sequential
cell missing from that table stops the script.

usage: ready_state.py NETLIST.v PRIMITIVES.v CELLS.v PREFIX OUT.ic
"""

import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gates_to_spice import NetlistError, parse  # noqa: E402

# stored bit and its complement, read off each cell's kit SPICE netlist
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),    # slave latch
    "sky130_fd_sc_hd__dfbbp_1": ("a_1429_21#", "a_1255_47#"),    # slave latch
    # falling-edge flop: with the clock low its slave is transparent and the
    # master holds the bit
    "sky130_fd_sc_hd__dfrtn_1": ("a_761_289#", "a_543_47#"),     # master latch
    "sky130_fd_sc_hd__dlclkp_4": ("a_627_153#", "a_477_413#"),   # enable latch
}
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(s?e?df|dl|sdl|edf)")
CYCLES = 200
PERIOD_NS = 31.25


class StateError(Exception):
    pass


def storage_cells(cells):
    """(kind, instance) of every sequential cell; unknown kinds are errors."""
    found = []
    for kind, name, _ in cells:
        if kind in STORAGE:
            found.append((kind, name))
        elif SEQUENTIAL.match(kind):
            raise StateError(f"{name}: no storage nodes known for {kind}")
    if not found:
        raise StateError("no sequential cell in the netlist")
    return found


def reference(name):
    """Hierarchical reference to an instance, escaped where Verilog needs it."""
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        return name
    return "\\" + name.lstrip("\\") + " "


def bench(flops):
    """Icarus bench: wake-up, then each stored bit on its own line."""
    lines = [
        "`timescale 1ns / 1ps",
        "module ready_state_tb;",
        "    reg en = 1'b0, clk = 1'b0;",
        "    wire act, boost, pon, non, pken, zcen;",
        "    pfm_ctrl u (.en(en), .clk(clk), .set(1'b0), .pk(1'b0), .zc(1'b0),",
        "                .act(act), .boost(boost), .pon(pon), .non(non),",
        "                .pken(pken), .zcen(zcen));",
        f"    always #{PERIOD_NS / 2} clk = ~clk;",
        "    initial begin",
        "        #100 en = 1'b1;",
        f"        repeat ({CYCLES}) @(posedge clk);",
        "        @(negedge clk); #5;",
        '        $display("outputs %b%b%b%b%b%b", act, boost, pon, non, pken, zcen);',
    ]
    for kind, name in flops:
        # an enable latch holds its GATE input while the clock is low
        pin = "GATE" if "dlclkp" in kind else "Q"
        lines.append(f'        $display("state {name} %b", u.{reference(name)}.{pin});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(netlist, primitives, cells_v, flops):
    with tempfile.TemporaryDirectory() as work:
        tb = os.path.join(work, "ready_state_tb.v")
        image = os.path.join(work, "ready_state.vvp")
        with open(tb, "w") as handle:
            handle.write(bench(flops))
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "ready_state_tb",
             "-o", image, tb, netlist, primitives, cells_v],
            capture_output=True, text=True)
        if compile_run.returncode:
            raise StateError("iverilog failed: " + compile_run.stderr.strip()[-400:])
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
        if run.returncode:
            raise StateError("vvp failed: " + run.stderr.strip()[-400:])
    return read_states(run.stdout, flops)


def read_states(text, flops):
    """Stored bit of each flop from the bench's output, checked for the idle state."""
    outputs = re.search(r"^outputs ([01xz]{6})$", text, re.M)
    if not outputs:
        raise StateError("the bench printed no outputs line")
    # act high, everything else low: awake, idle, clock gated
    if outputs.group(1) != "100000":
        raise StateError(f"outputs act,boost,pon,non,pken,zcen = {outputs.group(1)}, "
                         "not the gated idle state 100000")
    states = dict(re.findall(r"^state (\S+) (\S+)$", text, re.M))
    result = {}
    for _, name in flops:
        value = states.get(name)
        if value not in ("0", "1"):
            raise StateError(f"{name}: stored bit '{value}' after the wake-up")
        result[name] = int(value)
    return result


def ic_lines(flops, states, prefix):
    lines = [
        "* " + "=" * 76,
        "* pfm_logic_ready.ic  logic state after the wake-up (generated)",
        "* " + "=" * 76,
        "* Written by flow/ready_state.py from an Icarus run of the synthesised",
        "* netlist; not committed. Rebuild with `make logic`.",
    ]
    for kind, name in flops:
        stored, complement = STORAGE[kind]
        label = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        node = f"{prefix}.xg{label}".lower()
        high, low = ("{vdd}", "0") if states[name] else ("0", "{vdd}")
        lines.append(f".ic v({node}.{stored})={high} v({node}.{complement})={low}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    netlist, primitives, cells_v, prefix, out = argv[1:]
    try:
        with open(netlist) as handle:
            cells, _ = parse(handle.read())
        flops = storage_cells(cells)
        states = simulate(netlist, primitives, cells_v, flops)
        with open(out, "w") as handle:
            handle.write(ic_lines(flops, states, prefix))
    except (OSError, NetlistError, StateError) as error:
        print(f"ready_state: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
