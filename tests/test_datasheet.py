# ============================================================================
# test_datasheet.py  datasheet generator on a small run tree
# ============================================================================
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import make_datasheet  # noqa: E402
from raw_case import write_raw  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
RUN = "a test run"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


# ----------------------------------------------------------------------------
# Run tree
# ----------------------------------------------------------------------------
def between(t, begin_us, end_us):
    return (t > begin_us * 1e-6) & (t < end_us * 1e-6)


def loop_vectors():
    """A pulse before 20 us, then one with the PMOS on 21.0 to 21.3 us and
    the NMOS on 21.31 to 21.6 us."""
    t = np.linspace(19e-6, 23e-6, 801)
    gate_p = np.where(between(t, 19.2, 19.4) | between(t, 21.0, 21.3), 3.3, 0.0)
    gate_n = np.where(between(t, 19.41, 19.7) | between(t, 21.31, 21.6), 1.8, 0.0)
    il = np.interp(t, [21.0e-6, 21.3e-6, 21.6e-6], [0.0, 0.24, 0.0], left=0.0, right=0.0)
    lx = np.where(gate_p > 0, 3.3, np.where(gate_n > 0, 0.0, 1.5))
    return {"time": t, "gate_p": gate_p, "gate_n": gate_n, "il": il, "lx": lx}


@pytest.fixture
def tree(tmp_path):
    """The case tree with a loop raw file, and an output folder."""
    build = tmp_path / "build"
    shutil.copytree(os.path.join(CASES, "datasheet_build"), build)
    loop = build / "intapt" / "spec" / "loop" / "tt"
    loop.mkdir(parents=True)
    write_raw(loop / "loop.raw", loop_vectors())
    return build, tmp_path / "out"


MISMATCH = os.path.join(CASES, "datasheet_mismatch_values.csv")


def generate(build, out, config=None, mismatch=MISMATCH):
    argv = ["--run", RUN, "--build", str(build), "--out", str(out), "--mismatch", mismatch]
    if config:
        argv += ["--config", config]
    return make_datasheet.main(argv)


def table_line(text, row):
    """Cells of the datasheet's first table line that names a row."""
    for line in text.splitlines():
        if line.startswith("|") and f"`{row}`" in line:
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no table line for {row}")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_numbers():
    assert make_datasheet.number(238.392) == "238.4"
    assert make_datasheet.number(-0.69051) == "-0.6905"
    assert make_datasheet.number(99.996) == "100.0"
    assert make_datasheet.number(8.8691e-07) == "8.869e-7"
    assert make_datasheet.number(0) == "0"


def test_ranges_and_sources(tree):
    build, out = tree
    assert generate(build, out) == 0
    text = (out / "datasheet.md").read_text()

    cells = table_line(text, "ipk")
    assert cells[2] == "extracted driver"
    assert cells[3] == "200 to 300"
    assert cells[5:10] == ["238.4 to 241.3", "not measured", "211.2 to 212.0",
                           "not measured", "not measured"]
    assert table_line(text, "ipk_pkdet")[2] == "schematic"
    assert table_line(text, "model_wakeup")[2] == "model"
    assert table_line(text, "pkdet_delay")[5:10] == ["not measured"] * 5
    assert table_line(text, "drv_delay_vin_low")[5] == "7.483"
    assert "(at VDD 1.62 V, VIN 3.0 V)" in table_line(text, "drv_delay_vin_low")[0]
    assert table_line(text, "drv_deadtime_pn")[5] == "8.074 to 8.081"
    headline = text.split("## 2.")[0]
    assert "| Power-down current, EN low (at ff_hot) | uA | at most 5 | not measured |" in headline
    assert "| Peak inductor current, from VOUT 1.45 V | mA | 200 to 300 | 211.2 to 241.3 |" in headline


def test_headline_peak_current_names_each_vout_and_run(tree):
    build, out = tree
    assert generate(build, out) == 0
    headline = (out / "datasheet.md").read_text().split("## 2.")[0]
    lines = [line for line in headline.splitlines() if line.startswith("| Peak inductor current")]
    assert len(lines) == 5
    assert "| Peak inductor current, from VOUT 0.1 V | mA | 200 to 300 | not measured |" in lines[1]
    assert lines[2].startswith("| Peak inductor current, from VOUT 1.45 V, over mismatch "
                               "samples (at tt) | mA | 200 to 300 | 233.2 to 237.3 |")
    # the whole converter's mismatch run: its own window, values and run
    start = [cell.strip() for cell in lines[3].strip("|").split("|")]
    assert start[0] == ("Peak inductor current, from VOUT 1.45 V, over mismatch samples "
                        "(at ss_hot and ff_cold)")
    assert start[2:4] == ["205 to 295", "207.2 to 276.8"]
    assert "make mismatch (benches/mismatch.toml) on commit 1a2b3c4, outside CI" in start[4]
    low = [cell.strip() for cell in lines[4].strip("|").split("|")]
    assert low[0].startswith("Peak inductor current, from VOUT 0.1 V")
    assert low[3] == "226.5 to 293.2"


def test_mismatch_values_without_run_fail(tree, capsys):
    build, out = tree
    case = os.path.join(CASES, "datasheet_mismatch_no_run.csv")
    assert generate(build, out, mismatch=case) == 1
    assert "naming its run" in capsys.readouterr().err
    assert generate(build, out, mismatch=os.path.join(CASES, "no_such_file.csv")) == 1


def test_mismatch_and_logic_rows(tree):
    build, out = tree
    assert generate(build, out) == 0
    text = (out / "datasheet.md").read_text()
    cells = table_line(text, "ipk_mismatch")
    assert cells[5:8] == ["tt", "2 of 20", "233.2 to 237.3"]
    cells = table_line(text, "flow_setup_slow")
    assert cells[0] == "Flow setup slack slow"
    assert cells[2:6] == ["routed logic (OpenROAD)", "at least 0", "ns", "0.6905"]
    assert table_line(text, "logic_bench")[2] == "logic (Icarus)"


def test_miss_is_bold_and_listed(tree):
    build, out = tree
    assert generate(build, out) == 0
    text = (out / "datasheet.md").read_text()
    cells = table_line(text, "stress_18v")
    assert cells[5] == "1.887"
    assert cells[8] == "**2.055**"
    section = text.split("## 6.")[1]
    assert "2.055 at ff_cold" in section
    assert "is met at tt and missed at ff_cold (2.055 V)." in text


def test_not_measured_rows_listed(tree):
    build, out = tree
    assert generate(build, out) == 0
    section = (out / "datasheet.md").read_text().split("## 6.")[1].split("## 7.")[0]
    assert table_line(section, "vout")[3] == "every place it runs"
    assert table_line(section, "ipk")[3] == "ss_cold, ff_cold, ff_hot"


def test_run_named_everywhere(tree):
    build, out = tree
    assert generate(build, out) == 0
    lines = (out / "datasheet.md").read_text().splitlines()
    assert RUN in lines[0] and "doc/make_datasheet.py" in lines[0]
    for name in ("efficiency_curve.png", "wakeup.png", "switching_cycle.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 100_000
        assert f"from {RUN}".encode() in data


def test_cycle_window_is_first_pulse_after_20us():
    begin, end = make_datasheet.cycle_window(loop_vectors())
    margin = make_datasheet.CYCLE_MARGIN * 0.6e-6
    assert begin == pytest.approx(21.0e-6 - margin, abs=6e-9)
    assert end == pytest.approx(21.6e-6 + margin, abs=6e-9)


def test_model_agreement_sentence(tree):
    build, out = tree
    assert generate(build, out) == 0
    text = (out / "datasheet.md").read_text()
    assert "88.31 % at 1.5 V against 87.89 % on transistors, 0.4207 points apart" in text


# ----------------------------------------------------------------------------
# Inputs that must stop the generator
# ----------------------------------------------------------------------------
def test_unknown_bench_fails(tree, capsys):
    build, out = tree
    config = os.path.relpath(os.path.join(CASES, "datasheet_unknown_bench.toml"), ROOT)
    assert generate(build, out, config) == 1
    assert "nosuch" in capsys.readouterr().err
    assert not (out / "datasheet.md").exists()


@pytest.mark.parametrize("case", ["datasheet_values_garbled.csv", "datasheet_values_place.csv"])
def test_garbled_values_fail(tree, capsys, case):
    build, out = tree
    shutil.copy(os.path.join(CASES, case), build / "intapt" / "spec" / "values.csv")
    assert generate(build, out) == 1
    assert "values.csv:4" in capsys.readouterr().err


def test_missing_values_fail(tree, capsys):
    build, out = tree
    os.remove(build / "drv" / "spec" / "values.csv")
    assert generate(build, out) == 1
    assert "drv/spec/values.csv" in capsys.readouterr().err


def test_missing_model_log_fails(tree, capsys):
    build, out = tree
    os.remove(build / "intapt" / "spec" / "model" / "ss_hot" / "command.log")
    assert generate(build, out) == 1
    assert "model/ss_hot/command.log" in capsys.readouterr().err


def test_short_model_curve_fails(tree, capsys):
    build, out = tree
    log = build / "intapt" / "spec" / "model" / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("eff_0v1_pct", "eff_0v3_pct"))
    assert generate(build, out) == 1
    assert "no efficiency curve" in capsys.readouterr().err


def test_raw_without_lx_fails(tree, capsys):
    build, out = tree
    vectors = loop_vectors()
    del vectors["lx"]
    write_raw(build / "intapt" / "spec" / "loop" / "tt" / "loop.raw", vectors)
    assert generate(build, out) == 1
    assert "no vectors lx" in capsys.readouterr().err
