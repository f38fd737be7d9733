# ============================================================================
# test_measure.py  known-answer tests of the bench measurements
# ============================================================================
import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from raw_case import write_raw  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.1e-9
GATE = measure.GATE_ON_V


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------
def grid(stop):
    return np.arange(0.0, stop, STEP)


def level(t, edges, high=1.8, ramp=1e-9):
    """A logic or gate waveform: high between each (rise, fall) pair,
    with linear edges whose 50% points sit at the given times."""
    x = np.zeros_like(t)
    for rise, fall in edges:
        up = np.clip((t - rise) / ramp + 0.5, 0, 1)
        down = np.clip((t - fall) / ramp + 0.5, 0, 1)
        x += high * (up - down)
    return x


def gate(t, edges, high=3.3, slope=1.5e9):
    """Gate drive whose 0.5 V crossings sit exactly at the given times."""
    x = np.zeros_like(t)
    for rise, fall in edges:
        up = GATE + (t - rise) * slope
        down = GATE - (t - fall) * slope
        x += np.clip(np.minimum(up, down), 0, high)
    return x


def handover_case(pn_delays, np_delays):
    """Pulses with a pn hand-over, then a direct np hand-over into the next
    pulse, and an idle gap of 150 ns after the last one."""
    t = grid(3e-6)
    pon_edges, non_edges, p_edges, n_edges = [], [], [], []
    start = 100e-9
    p_start = start + 3e-9
    for index, dead_pn in enumerate(pn_delays):
        handover = start + 200e-9
        p_off = handover + 3e-9
        n_on = p_off + dead_pn
        pon_edges.append((start, handover))
        p_edges.append((p_start, p_off))
        zc = handover + 300e-9
        n_off = zc + 3e-9
        if index < len(np_delays):
            non_edges.append((handover, zc))
            n_edges.append((n_on, n_off))
            start = zc
            p_start = n_off + np_delays[index]
        else:
            non_edges.append((handover, zc))
            n_edges.append((n_on, n_off))
            start = zc + 150e-9
            pon_edges.append((start, start + 200e-9))
            p_edges.append((start + 5e-9, start + 203e-9))
    return t, gate(t, p_edges), gate(t, n_edges), level(t, pon_edges), level(t, non_edges)


# ----------------------------------------------------------------------------
# Dead time
# ----------------------------------------------------------------------------
def test_deadtime_known_answer():
    t, gp, gn, pon, non = handover_case([5e-9, 8e-9], [9e-9])
    dead_pn, dead_np = measure.deadtimes(t, gp, gn, pon, non)
    assert dead_pn == pytest.approx([5e-9, 8e-9], abs=0.05e-9)
    assert dead_np == pytest.approx([9e-9], abs=0.05e-9)


def test_deadtime_both_orders():
    for pn, np_ in (([4e-9, 12e-9, 7e-9], [3e-9, 11e-9]), ([12e-9, 4e-9, 7e-9], [11e-9, 3e-9])):
        t, gp, gn, pon, non = handover_case(pn, np_)
        dead_pn, dead_np = measure.deadtimes(t, gp, gn, pon, non)
        assert dead_pn == pytest.approx(pn, abs=0.05e-9)
        assert dead_np == pytest.approx(np_, abs=0.05e-9)
        assert min(dead_np) == pytest.approx(3e-9, abs=0.05e-9)
        assert max(dead_np) == pytest.approx(11e-9, abs=0.05e-9)


def test_deadtime_skips_idle_gap():
    # one 5 ns direct hand-over, and a 150 ns idle gap before the last pulse
    t, gp, gn, pon, non = handover_case([6e-9, 6e-9], [5e-9])
    dead_pn, dead_np = measure.deadtimes(t, gp, gn, pon, non)
    assert dead_np == pytest.approx([5e-9], abs=0.05e-9)
    t, gp, gn, pon, non = handover_case([6e-9], [])
    assert measure.deadtimes(t, gp, gn, pon, non)[1] == []


def test_deadtime_overlap_is_negative():
    t, gp, gn, pon, non = handover_case([-3e-9], [])
    dead_pn, _ = measure.deadtimes(t, gp, gn, pon, non)
    assert dead_pn == pytest.approx([-3e-9], abs=0.05e-9)


def test_deadtime_command_at_end_of_run_is_left_out():
    t, gp, gn, pon, non = handover_case([5e-9, 7e-9], [6e-9])
    cut = t < 620e-9
    dead_pn, dead_np = measure.deadtimes(t[cut], gp[cut], gn[cut], pon[cut], non[cut])
    assert dead_pn == pytest.approx([5e-9], abs=0.05e-9)
    assert dead_np == []


def test_deadtime_gate_that_never_switches_fails():
    t, gp, gn, pon, non = handover_case([5e-9], [])
    with pytest.raises(measure.MeasureError):
        measure.deadtimes(t, gp, np.zeros_like(gn), pon, non)


def bump(t, at, height, width=1e-9):
    """A rebound of the given height on an off gate, centred at a time."""
    return height * np.clip(1 - np.abs(t - at) / width, 0, None)


def np_rebound_case(heights):
    """Two direct np hand-overs; the NMOS gate rebounds by each height 2 ns
    after the PMOS turns on (the LX edge), and the PMOS gate by 0.05 V at
    each pn hand-over."""
    t, gp, gn, pon, non = handover_case([5e-9, 5e-9, 5e-9], [6e-9, 6e-9])
    p_on = measure.crossings(t, gp, GATE, True)
    n_on = measure.crossings(t, gn, GATE, True)
    for when, height in zip(p_on[1:3], heights):
        gn = gn + bump(t, when + 2e-9, height)
    for when in n_on:
        gp = gp + bump(t, when + 2e-9, 0.05)
    return t, gp, gn, pon, non


def test_offgate_known_answer():
    t, gp, gn, pon, non = np_rebound_case([0.3, 0.3])
    off_pn, off_np = measure.offgate_drives(t, gp, gn, pon, non)
    assert off_np == pytest.approx([0.3, 0.3], abs=0.005)
    assert off_pn == pytest.approx([0.05] * 3, abs=0.005)
    # the dead times are those of the case, rebound or not
    dead_pn, dead_np = measure.deadtimes(t, gp, gn, pon, non)
    assert dead_np == pytest.approx([6e-9, 6e-9], abs=0.05e-9)


def test_offgate_both_orders():
    for heights in ([0.1, 0.4], [0.4, 0.1]):
        t, gp, gn, pon, non = np_rebound_case(heights)
        _, off_np = measure.offgate_drives(t, gp, gn, pon, non)
        assert off_np == pytest.approx(heights, abs=0.005)


def test_rebound_above_on_level_fails_the_dead_time():
    # 0.6 V on the NMOS gate while the PMOS is on: the switch is on again
    t, gp, gn, pon, non = np_rebound_case([0.2, 0.6])
    with pytest.raises(measure.MeasureError, match="went back above"):
        measure.deadtimes(t, gp, gn, pon, non)
    with pytest.raises(measure.MeasureError, match="went back above"):
        measure.offgate_drives(t, gp, gn, pon, non)


def test_rebound_in_the_dead_time_fails():
    # the outgoing PMOS gate comes back above 0.5 V before the NMOS turns on
    t, gp, gn, pon, non = handover_case([8e-9], [])
    p_off = measure.crossings(t, gp, GATE, False)
    gp = gp + bump(t, p_off[0] + 3e-9, 0.6)
    with pytest.raises(measure.MeasureError, match="went back above"):
        measure.deadtimes(t, gp, gn, pon, non)


# ----------------------------------------------------------------------------
# Efficiency and stored energy
# ----------------------------------------------------------------------------
def loop_case(eta=0.8, drift=0.0, pulses=24, period=2e-6):
    t = grid(5e-6 + pulses * period)
    release = 2e-6
    p_edges = [(release + 1e-6 + k * period, release + 1.3e-6 + k * period) for k in range(pulses)]
    n_edges = [(fall + 5e-9, fall + 350e-9) for _, fall in p_edges]
    vout = 1.5 + drift * (t - t[0]) / (t[-1] - t[0])
    p_out = vout ** 2 / 39.0
    vectors = {
        "time": t,
        "vout": vout,
        "vcap": vout.copy(),
        "il": np.zeros_like(t),
        "gate_p": gate(t, p_edges),
        "gate_n": gate(t, n_edges),
        "pin_in_v": np.full_like(t, 3.3),
        "pin_in_i": p_out / eta / 3.3,
        "pin_dd_v": np.full_like(t, 1.8),
        "pin_dd_i": np.zeros_like(t),
        "hold": np.where(t < release, 1.0, 0.0),
        "set_cmp": level(t, [(start - 100e-9, start + 50e-9) for start, _ in p_edges]),
    }
    return vectors, release


def figure(figures, name):
    values = [value for key, value in figures if key == name]
    assert len(values) == 1, name
    return values[0]


def test_efficiency_known_answer():
    vectors, release = loop_case(eta=0.8)
    figures, refused = measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)
    assert refused == []
    assert figure(figures, "efficiency_pct") == pytest.approx(80.0, abs=0.01)
    assert figure(figures, "vout_mean_v") == pytest.approx(1.5, abs=1e-6)
    assert figure(figures, "window_us") == pytest.approx(40.0, abs=1e-3)
    assert figure(figures, "pulses_per_set") == pytest.approx(1.0)


def test_efficiency_counts_vdd_power():
    vectors, release = loop_case(eta=0.8)
    vectors["pin_dd_i"] = vectors["pin_in_i"] * 3.3 / 1.8
    figures, _ = measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)
    assert figure(figures, "efficiency_pct") == pytest.approx(40.0, abs=0.01)


def test_efficiency_fails_on_10mv_drift():
    # VOUT ends 10 mV above its start over the window: the capacitor takes
    # about 6% of the load energy, so the figure is refused
    vectors, release = loop_case(drift=0.012)
    figures, refused = measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)
    assert "efficiency_pct" not in dict(figures)
    assert len(refused) == 1 and "stored energy" in refused[0]
    assert figure(figures, "estored_pct") > 5.0


def test_set_chatter_is_one_request():
    vectors, release = loop_case()
    t = vectors["time"]
    starts = measure.pulse_starts(t, vectors["gate_p"])
    edges = []
    for start in starts:
        edges += [(start - 100e-9, start - 90e-9), (start - 80e-9, start + 50e-9)]
    vectors["set_cmp"] = level(t, edges)
    figures, _ = measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)
    assert figure(figures, "pulses_per_set") == pytest.approx(1.0)
    vectors["set_cmp"] = level(t, [(s - 100e-9, s + 50e-9) for s in starts[::2]])
    figures, _ = measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)
    assert figure(figures, "pulses_per_set") == pytest.approx(2.0)


def test_efficiency_needs_the_hold_released():
    vectors, _ = loop_case()
    vectors["hold"] = np.ones_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="hold"):
        measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)


def test_efficiency_needs_whole_pulses():
    vectors, release = loop_case(pulses=12)
    with pytest.raises(measure.MeasureError, match="whole pulses"):
        measure.loop_figures(vectors, 20, 10e-6, 2.2e-6, 39.0)


def test_stored_change_sign():
    t = np.array([0.0, 1.0])
    assert measure.stored_change(t, np.array([1.5, 1.51]), np.zeros(2), 10e-6, 2.2e-6, 0, 1) > 0
    assert measure.stored_change(t, np.array([1.51, 1.5]), np.zeros(2), 10e-6, 2.2e-6, 0, 1) < 0
    change = measure.stored_change(t, np.array([0.0, 0.0]), np.array([0.0, 0.2]), 10e-6, 2.2e-6, 0, 1)
    assert change == pytest.approx(0.5 * 2.2e-6 * 0.04)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
def test_raw_round_trip(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, {"time": np.array([0.0, 1.0, 2.0]), "gate_p": np.array([0.0, 3.3, 0.0])})
    vectors = measure.read_raw(path)
    assert vectors["gate_p"].tolist() == [0.0, 3.3, 0.0]


def test_raw_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw(os.path.join(CASES, "garbled_header.txt"))


def test_raw_truncated_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, {"time": np.array([0.0, 1.0, 2.0]), "vout": np.array([1.5, 1.5, 1.5])})
    data = path.read_bytes()
    path.write_bytes(data[:-5])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


def test_cli_fails_on_missing_vector(tmp_path, capsys):
    path = tmp_path / "start.raw"
    write_raw(path, {"time": np.array([0.0, 1.0]), "en": np.array([0.0, 1.8])})
    assert measure.main(["start", "--raw", str(path)]) == 1
    assert "missing vectors" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Start bench
# ----------------------------------------------------------------------------
def test_start_figures_need_three_np_edges():
    t, gp, gn, pon, non = handover_case([5e-9, 5e-9, 5e-9, 5e-9], [6e-9, 6e-9])
    vectors = {"time": t, "en": level(t, [(50e-9, 10.0)]), "gate_p": gp, "gate_n": gn,
               "pon": pon, "non": non, "il": np.zeros_like(t)}
    with pytest.raises(measure.MeasureError, match="np hand-overs"):
        measure.start_figures(vectors, 4, 3)
    t, gp, gn, pon, non = handover_case([5e-9, 5e-9, 5e-9, 5e-9], [6e-9, 7e-9, 8e-9])
    vectors.update({"time": t, "en": level(t, [(50e-9, 10.0)]), "gate_p": gp, "gate_n": gn,
                    "pon": pon, "non": non, "il": 0.25 * gp / 3.3})
    figures = measure.start_figures(vectors, 4, 3)
    assert figure(figures, "t_wake_us") == pytest.approx(0.053, abs=1e-4)
    # an off gate's drive at each of the 4 pn and 3 np hand-overs
    assert len([value for key, value in figures if key == "off_gate_v"]) == 7
    assert [value for key, value in figures if key == "deadtime_np_ns"] == pytest.approx([6, 7, 8], abs=0.05)
    assert [value for key, value in figures if key == "ipk_ma"] == pytest.approx([250] * 5, abs=0.5)


def test_start_leaves_out_a_pulse_cut_by_the_end():
    t, gp, gn, pon, non = handover_case([5e-9] * 5, [6e-9, 7e-9, 8e-9, 9e-9])
    il = 0.25 * gp / 3.3
    vectors = {"time": t, "en": level(t, [(50e-9, 10.0)]), "gate_p": gp, "gate_n": gn,
               "pon": pon, "non": non, "il": il}
    starts = measure.pulse_starts(t, gp)
    cut = t < starts[-1] + 100e-9
    vectors = {key: value[cut] for key, value in vectors.items()}
    figures = measure.start_figures(vectors, 4, 3)
    # six pulses, the last cut 100 ns after it starts
    assert [value for key, value in figures if key == "ipk_ma"] == pytest.approx([250] * 5, abs=0.5)
    with pytest.raises(measure.MeasureError, match="whole pulses"):
        measure.start_figures(vectors, 6, 3)
