# ============================================================================
# test_ready_state.py  tests of the post-wake-up state generator
# ============================================================================
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import ready_state  # noqa: E402
from gates_to_spice import parse  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "logic", "pfm_ctrl.v")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                   "sky130_fd_sc_hd", "verilog")


def generated(tmp_path):
    out = tmp_path / "ready.ic"
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "ready_state.py"),
                          NETLIST, os.path.join(KIT, "primitives.v"),
                          os.path.join(KIT, "sky130_fd_sc_hd.v"), "xdut.xlogic", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out.read_text()


def stored(text, instance):
    """1 or 0 stored by an instance, from its .ic line."""
    node = "xdut.xlogic.xg" + re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\")).lower()
    match = re.search(r"^\.ic v\(" + re.escape(node) + r"\.[^)]*\)=(\S+) ", text, re.M)
    assert match, f"no .ic line for {instance}"
    return 1 if match.group(1) == "{vdd}" else 0


# ----------------------------------------------------------------------------
# Known answer: the wake-up count stops at 128 with ready and act set
# ----------------------------------------------------------------------------
def test_counter_holds_128_after_wake_up(tmp_path):
    text = generated(tmp_path)
    with open(NETLIST) as handle:
        cells, _ = parse(handle.read())
    bits = {}
    for kind, name, pins in cells:
        match = re.fullmatch(r"\\?phase_count\[(\d)\]", pins.get("Q", "").strip())
        if kind in ready_state.STORAGE and match:
            bits[int(match.group(1))] = stored(text, name)
    assert sorted(bits) == list(range(9))
    assert sum(value << index for index, value in bits.items()) == 128


def test_ready_and_act_set_phases_clear(tmp_path):
    text = generated(tmp_path)
    assert stored(text, "u_ready") == 1
    assert stored(text, "u_rst_sync") == 1
    assert stored(text, "u_on_phase") == 0
    assert stored(text, "u_off_phase") == 0
    assert stored(text, "u_clk_gate") == 0


def test_every_sequential_cell_has_one_line(tmp_path):
    text = generated(tmp_path)
    with open(NETLIST) as handle:
        cells, _ = parse(handle.read())
    flops = [name for kind, name, _ in cells if kind in ready_state.STORAGE]
    assert len(re.findall(r"^\.ic ", text, re.M)) == len(flops) > 20


def test_falling_edge_copy_clear_on_its_master_latch(tmp_path):
    # set_fall, the falling-edge copy of set_sync, is low after the wake-up;
    # with the clock low its bit sits in the master latch
    text = generated(tmp_path)
    with open(NETLIST) as handle:
        cells, _ = parse(handle.read())
    found = [(kind, name) for kind, name, pins in cells if pins.get("Q", "").strip() == "set_fall"]
    assert [kind for kind, _ in found] == ["sky130_fd_sc_hd__dfrtn_1"]
    assert stored(text, found[0][1]) == 0
    assert re.search(r"\.a_761_289#\)=0 v\([^)]*\.a_543_47#\)=\{vdd\}$", text, re.M)


def test_ic_polarity_of_each_latch():
    flops = [("sky130_fd_sc_hd__dfrtn_1", "u_fall"), ("sky130_fd_sc_hd__dfrtp_1", "u_rise")]
    text = ready_state.ic_lines(flops, {"u_fall": 1, "u_rise": 0}, "xdut")
    assert ".ic v(xdut.xgu_fall.a_761_289#)={vdd} v(xdut.xgu_fall.a_543_47#)=0" in text
    assert ".ic v(xdut.xgu_rise.a_1108_47#)=0 v(xdut.xgu_rise.a_1283_21#)={vdd}" in text
    text = ready_state.ic_lines(flops, {"u_fall": 0, "u_rise": 1}, "xdut")
    assert ".ic v(xdut.xgu_fall.a_761_289#)=0 v(xdut.xgu_fall.a_543_47#)={vdd}" in text
    assert ".ic v(xdut.xgu_rise.a_1108_47#)={vdd} v(xdut.xgu_rise.a_1283_21#)=0" in text


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
FLOPS = [("sky130_fd_sc_hd__dfrtp_1", "u_ready")]


def test_outputs_not_idle_fail():
    with pytest.raises(ready_state.StateError):
        ready_state.read_states("outputs 110000\nstate u_ready 1\n", FLOPS)


def test_unknown_stored_bit_fails():
    with pytest.raises(ready_state.StateError):
        ready_state.read_states("outputs 100000\nstate u_ready x\n", FLOPS)


def test_missing_lines_fail():
    with pytest.raises(ready_state.StateError):
        ready_state.read_states("outputs 100000\n", FLOPS)
    with pytest.raises(ready_state.StateError):
        ready_state.read_states("state u_ready 1\n", FLOPS)


def test_unknown_sequential_cell_fails():
    cells = [("sky130_fd_sc_hd__dfxtp_1", "u_other", {})]
    with pytest.raises(ready_state.StateError):
        ready_state.storage_cells(cells)
