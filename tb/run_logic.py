#!/usr/bin/env python3
# ============================================================================
# run_logic.py  logic bench and reset test on RTL and gates
# ============================================================================
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIB = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_MODELS = [os.path.join(KIT, "verilog", "primitives.v"),
               os.path.join(KIT, "verilog", "sky130_fd_sc_hd.v")]
JOBS = 1                                    # one core, as signoff counts a run

# the model's scenario: VOUT 1.40 V below a 1.5 V target, so the wake-up
# ends in back-to-back pulses handed over directly, then pulses from idle
SCENARIO = ["+params=" + os.path.join(ROOT, "tb", "pfm_ctrl_tb.params"),
            "+vin=3.3", "+rload=39", "+vref1=0.5", "+vstart=1.40"]

# RTL with the kit's functional cell models (as d_cosim runs them); the gate
# netlist with the kit's full models, whose power-aware tables give X where
# the functional ones give a level (a set-reset flop cleared under an
# unknown clock, for one)
NETLISTS = (
    ("rtl",   ["-DFUNCTIONAL"], "rtl/pfm_ctrl.sv"),
    ("gates", [],               None),
)
TESTS = (
    ("bench", "pfm_ctrl_tb",       ["tb/pfm_ctrl_tb.sv", "model/intapt_analog.sv"],
     "failures", SCENARIO),
    ("reset", "pfm_ctrl_reset_tb", ["tb/pfm_ctrl_reset_tb.sv"],
     "reset_unknowns", []),
)


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def count(text, name):
    """The whole number of the single line 'NAME = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines of {name}, one expected")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"unparsed line '{lines[0].strip()}'")
    return int(match.group(1))


def failed_checks(text):
    """How often each check failed, by name, in order of first failure."""
    failed = {}
    for name in re.findall(r"^FAIL (\S+)\s*$", text, re.M):
        failed[name] = failed.get(name, 0) + 1
    return failed


def summary(runs):
    """Report lines of (test, figure, netlist, value, failed checks) runs:
    each run's failed checks and figure, then each figure summed."""
    lines, totals = [], {}
    for test, name, label, value, failed in runs:
        lines += [f"{test} on {label}: FAIL {check} ({times})" for check, times in failed.items()]
        lines.append(f"{name}_{label} = {value}")
        totals[name] = totals.get(name, 0) + value
    lines += [f"{name} = {value}" for name, value in totals.items()]
    return lines


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def run(command, log, cwd=ROOT, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode} (see {log})")
    return result.stdout


def synthesise(work):
    """The netlist of the RTL as it stands, so a patched RTL reaches the gates."""
    netlist = os.path.join(work, "pfm_ctrl.v")
    if os.path.exists(netlist):
        os.remove(netlist)
    env = dict(os.environ, LIB=LIB, OUT=netlist)
    run(["yosys", "-q", "-l", os.path.join(work, "synth.log"), "-c", "flow/synth.tcl"],
        os.path.join(work, "yosys.log"), env=env)
    if not os.path.exists(netlist):
        raise LogicError("synthesis wrote no netlist")
    return netlist


def compile_image(work, test, netlist):
    kind, top, sources, _, _ = test
    label, defines, design = netlist
    image = os.path.join(work, f"{kind}_{label}.vvp")
    command = (["iverilog", "-g2012", "-DUNIT_DELAY="] + defines
               + ["-s", top, "-o", image] + sources + [design] + CELL_MODELS)
    run(command, os.path.join(work, f"{kind}_{label}.compile.log"))
    return image


def simulate(work, test, label, image):
    kind, _, _, name, plusargs = test
    log = os.path.join(work, f"{kind}_{label}.log")
    text = run(["vvp", "-n", image] + plusargs, log, cwd=work)
    try:
        return count(text, name), failed_checks(text)
    except LogicError as error:
        raise LogicError(f"{kind} on {label}: {error} (see {log})") from error


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise LogicError("SIGNOFF_DIR is not set")
    os.makedirs(work, exist_ok=True)

    gates = synthesise(work)
    netlists = [(label, defines, design or gates) for label, defines, design in NETLISTS]
    jobs = [(test, netlist[0], compile_image(work, test, netlist))
            for test in TESTS for netlist in netlists]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = [pool.submit(simulate, work, test, label, image) for test, label, image in jobs]
        results = [result.result() for result in results]

    runs = [(test[0], test[3], label, value, failed)
            for (test, label, _), (value, failed) in zip(jobs, results)]
    print("\n".join(summary(runs)))


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
