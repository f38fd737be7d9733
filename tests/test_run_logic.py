# ============================================================================
# test_run_logic.py  figures of the logic bench and reset test
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tb"))

import run_logic  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_bench_failures():
    # the blanking fault on RTL: 18 failures of 9 checks
    text = case("logic_bench_blanking_short.log")
    assert run_logic.count(text, "failures") == 18
    failed = run_logic.failed_checks(text)
    assert sum(failed.values()) == 18
    assert failed["minimum_off_time"] == 3
    assert failed["pk_blanked_direct_half_cycle"] == 1
    assert list(failed)[0] == "pk_blanked_cycle_and_half"


def test_bench_zc_at_edge_failures():
    # the direct hand-over on set_sync (before its falling-edge copy), RTL:
    # ZC after the rising edge where set_sync changes flips the decision
    text = case("logic_bench_zc_at_edge_set_sync.log")
    assert run_logic.count(text, "failures") == 10
    failed = run_logic.failed_checks(text)
    assert failed == {"zc_at_edge_set_leaving_direct": 2, "zc_at_edge_set_leaving_clean": 2,
                      "zc_at_edge_set_reaching_not_direct": 3,
                      "zc_at_edge_set_reaching_clocked_start": 3}
    assert list(failed)[0] == "zc_at_edge_set_leaving_direct"


def test_reset_unknowns():
    # the edge-reset RTL: every output but boost unknown with EN low
    text = case("logic_reset_edge_reset.log")
    assert run_logic.count(text, "reset_unknowns") == 5
    assert "unknown_boost" not in run_logic.failed_checks(text)


def test_summary_adds_netlists():
    runs = [("bench", "failures", "rtl", 18, {"pk_taken": 2}),
            ("bench", "failures", "gates", 7, {}),
            ("reset", "reset_unknowns", "rtl", 5, {"unknown_act": 1}),
            ("reset", "reset_unknowns", "gates", 0, {})]
    lines = run_logic.summary(runs)
    assert "bench on rtl: FAIL pk_taken (2)" in lines
    assert lines[-2:] == ["failures = 25", "reset_unknowns = 5"]


@pytest.mark.parametrize("name", ["logic_bench_crashed.log", "logic_bench_garbled.log"])
def test_missing_or_garbled_count_fails(name):
    with pytest.raises(run_logic.LogicError):
        run_logic.count(case(name), "failures")


def test_repeated_count_fails():
    text = case("logic_bench_blanking_short.log")
    with pytest.raises(run_logic.LogicError):
        run_logic.count(text + text, "failures")


def test_failed_command_fails(tmp_path):
    with pytest.raises(run_logic.LogicError):
        run_logic.run(["false"], str(tmp_path / "false.log"))


def test_missing_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(run_logic.LogicError):
        run_logic.main()
