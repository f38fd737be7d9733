# ============================================================================
# test_flow_report.py  figures of the OpenROAD flow script
# ============================================================================
import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "openroad.sh")

NAMES = [
    "route_violations",
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "handover_delay_slow_ns",
    "handover_delay_fast_ns",
]


def figures(slow="flow_slow.txt", fast="flow_fast.txt",
            report="flow_route_drc.rpt", log="flow_route.log"):
    files = [os.path.join(CASES, name) for name in (slow, fast, report, log)]
    return subprocess.run(["bash", SCRIPT, "--figures", *files],
                          capture_output=True, text=True, cwd=ROOT)


def parsed(run):
    assert run.returncode == 0, run.stderr
    pairs = [line.split(" = ") for line in run.stdout.splitlines()]
    assert [name for name, _ in pairs] == NAMES
    return {name: float(value) for name, value in pairs}


def test_seven_figures_in_order():
    values = parsed(figures())
    assert values["setup_slack_fast_ns"] == 2.2642
    assert values["hold_slack_slow_ns"] == 0.3618
    assert values["hold_slack_fast_ns"] == 0.1417
    assert values["handover_delay_slow_ns"] == 3.25
    assert values["handover_delay_fast_ns"] == 0.7358


def test_negative_slack_keeps_its_sign():
    assert parsed(figures())["setup_slack_slow_ns"] == -0.25


def test_route_violations_add_router_and_antenna():
    # two router records and one antenna net
    assert parsed(figures())["route_violations"] == 3


def test_garbled_slack_fails():
    run = figures(fast="flow_fast_garbled.txt")
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_corner_report_fails():
    assert figures(slow="flow_absent.txt").returncode != 0


def test_garbled_router_report_fails():
    assert figures(report="flow_route_drc_garbled.rpt").returncode != 0


def test_router_report_must_match_its_log():
    # an empty report against a log that ends with two violations
    assert figures(report="flow_route_drc_empty.rpt").returncode != 0


def test_unfinished_routing_fails():
    assert figures(log="flow_route_unfinished.log").returncode != 0
