#!/usr/bin/env python3
# ============================================================================
# run_model.py  block runs at the corner, then the real-number model
# ============================================================================
"""Command bench of the real-number model.

Short block decks (model/model_*.sp) run at the corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and give the switch resistances, the
driver's delays and gate energy, the detectors' thresholds and delays and the
quiescent currents. With the board's parts they make the parameter file of
model/intapt_analog.sv. The model, joined to rtl/pfm_ctrl.sv, then runs the
efficiency at each output voltage, the 5 mA case and the wake-up from 0 V.
Everything is written in $SIGNOFF_DIR. Prints "name = value" lines and exits
non-zero when a simulation fails or a figure is missing.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODEL = os.path.join(ROOT, "model")
SOURCES = ("model/intapt_model.sv", "model/intapt_analog.sv", "rtl/pfm_ctrl.sv")
JOBS = 1                                    # one core, as signoff counts a run

# board: the off-chip parts of the benches (benches/board.sp)
BOARD = (
    ("inductor_h",        2.2e-6),
    ("inductor_ohm",      0.69),
    ("capacitor_f",       10e-6),
    ("capacitor_esr_ohm", 0.01),
    ("lx_bond_ohm",       0.05),
    ("pgnd_bond_ohm",     0.05),
    ("vin_bond_ohm",      0.05),
    ("vin_source_ohm",    0.1),
    ("vin_board_f",       4.7e-6),
)

# block decks and the figures each one gives the model
DECKS = (
    ("model_switch.sp", ("ron_p_ohm", "ron_n_ohm", "diode_p_v", "diode_p_ohm",
                         "diode_n_v", "diode_n_ohm")),
    ("model_drv.sp",    ("pon_to_pmos_on_ns", "pon_to_pmos_off_ns", "non_to_nmos_off_ns",
                         "deadtime_pn_ns", "deadtime_np_ns", "gate_vin_nj", "gate_vdd_nj")),
    ("model_pkdet.sp",  ("pk_threshold_ma", "pk_delay_ns_060", "pk_delay_ns_150")),
    ("model_zcd.sp",    ("zc_offset_ma", "zc_delay_ns")),
    ("model_fbcmp.sp",  ("fb_offset_mv", "fb_offset_boost_mv", "fb_rise_idle_us",
                         "fb_rise_boost_us", "fb_fall_us")),
    ("model_iq.sp",     ("iq_off_vin_ua", "iq_off_vdd_ua", "iq_idle_vin_ua", "iq_idle_vdd_ua",
                         "iq_boost_vin_ua", "iq_boost_vdd_ua", "iq_on_vin_ua", "iq_on_vdd_ua",
                         "iq_offphase_vin_ua", "iq_offphase_vdd_ua")),
)

TARGET_V = 1.5
LOAD_OHM = 39.0
LIGHT_LOAD_OHM = 300.0                      # 5 mA at 1.5 V
CURVE_V = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5)
SETTLE_MAX_US = 1000.0                      # past the 300 us limit, so a miss still prints

FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def figures(text):
    """(name, value) of every "name = number" line, in order; a line of that
    form whose value is not a finite number is an error."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise ModelError(f"unparsed figure '{line.strip()}'") from error
        if not math.isfinite(number):
            raise ModelError(f"figure that is not finite: '{line.strip()}'")
        found.append((name, number))
    return found


def single(found, name, source):
    values = [value for key, value in found if key == name]
    if len(values) != 1:
        raise ModelError(f"{source}: {len(values)} values of {name}, one expected")
    return values[0]


def curve_name(volts):
    """eff_0v1_pct for 0.1 V."""
    tenths = round(volts * 10)
    return f"eff_{tenths // 10}v{tenths % 10}_pct"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def block_deck(name, header, netlist):
    """A block deck with the corner header and the cells written in."""
    with open(os.path.join(MODEL, name)) as handle:
        text = handle.read()
    for placeholder, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        line = f".include {placeholder}"
        if text.count(line) != 1:
            raise ModelError(f"{name}: no single '{line}' line")
        text = text.replace(line, f".include {path}")
    return text


def run_block(name, wanted, header, netlist, folder):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(block_deck(name, header, netlist))
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {run.returncode} (see {log})")
    found = figures(run.stdout)
    return [(key, single(found, key, name)) for key in wanted]


def block_runs(header, netlist, folder):
    """Every block deck, JOBS at a time: [(deck, [(name, value)])]."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [(deck, pool.submit(run_block, deck, wanted, header, netlist, folder))
                for deck, wanted in DECKS]
        return [(deck, job.result()) for deck, job in jobs]


def write_parameters(path, corner, vdd, blocks):
    lines = [f"# intapt_analog parameters, corner {corner}",
             "# board parts"]
    lines += [f"{name:<20} {value:.6g}" for name, value in BOARD]
    lines.append(f"{'vdd_v':<20} {vdd:.6g}")
    for deck, values in blocks:
        lines.append(f"# {deck}")
        lines += [f"{name:<20} {value:.6g}" for name, value in values]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    folder = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in files:
        if not os.path.isfile(path):
            raise ModelError(f"no kit cell model {path}")
    return files


def compile_model(folder):
    """The model and the logic's RTL with the kit's cell models, as the logic
    is built for d_cosim; returns the compiled image."""
    image = os.path.join(folder, "intapt_model.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES] + kit_verilog()
    run = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
                          "-s", "intapt_model", "-o", image] + sources,
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(image):
        raise ModelError("iverilog failed:\n" + run.stdout + run.stderr)
    return image


def run_scenario(image, params, log=None, **plusargs):
    """One model run; returns (exit code, text printed)."""
    command = ["vvp", "-n", image, f"+params={params}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    run = subprocess.run(command, capture_output=True, text=True)
    text = run.stdout + run.stderr
    if log:
        with open(log, "w") as handle:
            handle.write(" ".join(command) + "\n" + text)
    return run.returncode, text


def model_run(image, params, folder, label, **plusargs):
    log = os.path.join(folder, f"model_{label}.log")
    code, text = run_scenario(image, params, log, **plusargs)
    if code != 0:
        raise ModelError(f"model run {label} exited with {code} (see {log})")
    return figures(text)


def efficiency_run(image, params, folder, vin, volts, load, label, trace=None):
    plusargs = dict(scenario="efficiency", vin=vin, rload=load,
                    vref1=f"{volts / 3:.9g}", vstart=volts)
    if trace:
        plusargs.update(trace=os.path.join(folder, trace), trace_ns=10)
    return model_run(image, params, folder, label, **plusargs)


def model_runs(image, params, folder, vin):
    """Efficiency curve, 5 mA case and wake-up, JOBS at a time."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        settle = pool.submit(model_run, image, params, folder, "settle", scenario="settle",
                             vin=vin, rload=LOAD_OHM, vref1=f"{TARGET_V / 3:.9g}", vstart=0,
                             max_us=SETTLE_MAX_US, trace=os.path.join(folder, "trace_settle.txt"),
                             trace_ns=500)
        curve = [(volts, pool.submit(efficiency_run, image, params, folder, vin, volts, LOAD_OHM,
                                     f"eff_{volts:g}", "trace_eff.txt" if volts == TARGET_V else None))
                 for volts in CURVE_V]
        light = pool.submit(efficiency_run, image, params, folder, vin, TARGET_V, LIGHT_LOAD_OHM,
                            "eff_5ma")
        return settle.result(), [(volts, job.result()) for volts, job in curve], light.result()


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vin = float(os.environ["SIGNOFF_VIN"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"run_model: corner environment: {error}", file=sys.stderr)
        return 1

    try:
        blocks = block_runs(header, netlist, folder)
        for deck, values in blocks:
            print(f"# {deck}")
            for name, value in values:
                print(f"{name} = {value:.6g}")

        params = os.path.join(folder, "model.params")
        write_parameters(params, corner, vdd, blocks)
        image = compile_model(folder)
        settle, curve, light = model_runs(image, params, folder, vin)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    try:
        main_run = dict(curve)[TARGET_V]
        print("# model, 1.5 V into 39 ohm")
        print(f"efficiency_pct = {single(main_run, 'efficiency_pct', 'efficiency run'):.4g}")
        print(f"estored_pct = {single(main_run, 'estored_pct', 'efficiency run'):.4g}")
        peaks = [value for name, value in main_run if name == "ipk_ma"]
        if not peaks:
            raise ModelError("efficiency run: no pulse")
        for value in peaks:
            print(f"ipk_ma = {value:.5g}")
        t_settle = single(settle, 't_settle_us', 'settle run')
        print(f"t_settle_us = {t_settle:.5g}")
        # mean net current into the output capacitor up to the 3 % band
        charge_ma = dict(BOARD)["capacitor_f"] * 0.97 * TARGET_V / (t_settle * 1e-6) * 1e3
        print(f"settle_charge_ma = {charge_ma:.4g}")
        print(f"eff_5ma_pct = {single(light, 'efficiency_pct', '5 mA run'):.4g}")
        for volts, found in curve:
            print(f"{curve_name(volts)} = {single(found, 'efficiency_pct', f'{volts} V run'):.4g}")
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
