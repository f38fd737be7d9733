# ============================================================================
# test_pkdet_offset.py  device shares of the peak-detector threshold offset
# ============================================================================
import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pkdet_offset  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def header():
    path = os.path.join(CASES, "offset_models_global.spice")
    return read("offset_header.spice").replace("MODELS_GLOBAL", path)


def test_devices_of_the_two_blocks_only():
    found = pkdet_offset.mosfets(read("offset_netlist.spice"))
    assert [(block, name) for block, name, *_ in found] == [
        ("pkdet_front", "xm3"), ("pkdet_front", "xm2"), ("pkdet_front", "xmf_1"),
        ("pkdet_front", "xmf_2"), ("pkdet_cmp", "xmpa")]
    assert found[1][3:] == (4.0, 1.0, 4.0)
    assert found[2][3:] == (4.0, 1.0, 1.0)


def test_source_in_series_with_each_gate():
    text = read("offset_netlist.spice")
    out = pkdet_offset.with_sources(text, pkdet_offset.mosfets(text))
    assert "XM2 XO g_XM2 rd VIN" in out
    assert "Vos_XM2 g_XM2 vg DC 0" in out
    assert "XN1 A B 0 0" in out and "Vos_XN1" not in out


def test_sigma_follows_area_and_m():
    table = pkdet_offset.mismatch_table(header())
    found = pkdet_offset.mosfets(read("offset_netlist.spice"))
    # W10 L1: 12 mV / sqrt(10); W4 L1 m=4: 12 mV / 4
    assert pkdet_offset.sigma_v(found[0], table) == pytest.approx(0.012 / math.sqrt(10))
    assert pkdet_offset.sigma_v(found[1], table) == pytest.approx(0.003)


def test_shares_known_answer_and_sign():
    table = pkdet_offset.mismatch_table(header())
    found = pkdet_offset.mosfets(read("offset_netlist.spice"))
    trips, base = pkdet_offset.trip_points(read("offset_trips.log"))
    result, total = pkdet_offset.shares(found, trips, base, table, step=0.002)
    by_name = {device[1]: (slope, share) for device, slope, share in result}
    # xm2: +15 mA for 2 mV, 7.5 A/V, times 3 mV
    assert by_name["xm2"][1] == pytest.approx(7.5 * 0.003)
    # xm3 moves the trip the other way
    assert by_name["xm3"][0] == pytest.approx(-5.0)
    expected = math.sqrt(sum(share ** 2 for _, share in by_name.values()))
    assert total == pytest.approx(expected)


def test_group_of_units_known_answer():
    table = pkdet_offset.mismatch_table(header())
    found = pkdet_offset.mosfets(read("offset_netlist.spice"))
    trips, base = pkdet_offset.trip_points(read("offset_trips.log"))
    result, _ = pkdet_offset.shares(found, trips, base, table, step=0.002)
    grouped = pkdet_offset.groups(result)
    # each unit: +4 mA for 2 mV, 2 A/V, times 12 mV / sqrt(4) = 12 mA
    assert grouped == [("pkdet_front", "xmf", pytest.approx(0.012 * math.sqrt(2)))]
    assert pkdet_offset.tag("pkdet_front", "xmf") == "front_mf"
    assert pkdet_offset.tag("pkdet_cmp", "xmpa") == "cmp_mpa"


def test_units_agree_with_one_device_of_m():
    # two units, each moving the trip 4 mA for 2 mV, against one m=2 device
    # moving it 8 mA: the group's share equals the device's
    table = pkdet_offset.mismatch_table(header())
    units = pkdet_offset.mosfets(read("offset_netlist.spice"))
    trips, base = pkdet_offset.trip_points(read("offset_trips.log"))
    result, _ = pkdet_offset.shares(units, trips, base, table, step=0.002)
    group = pkdet_offset.groups(result)[0][2]
    single = pkdet_offset.mosfets(read("offset_netlist_m2.spice"))
    trips, base = pkdet_offset.trip_points(read("offset_trips_m2.log"))
    _, total = pkdet_offset.shares(single, trips, base, table, step=0.002)
    assert group == pytest.approx(total)
    assert group == pytest.approx(0.0169706, rel=1e-4)


def test_device_and_group_of_one_name_fail():
    device = ("pkdet_front", "xmf", "m", 1.0, 1.0, 1.0)
    unit = ("pkdet_front", "xmf_1", "m", 1.0, 1.0, 1.0)
    with pytest.raises(pkdet_offset.OffsetError):
        pkdet_offset.groups([(device, 1.0, 0.001), (unit, 1.0, 0.001)])


def test_missing_trip_fails():
    table = pkdet_offset.mismatch_table(header())
    found = pkdet_offset.mosfets(read("offset_netlist.spice"))
    trips, base = pkdet_offset.trip_points("TRIP base 0.2\nTRIP pkdet_front.xm3 0.19\n")
    with pytest.raises(pkdet_offset.OffsetError):
        pkdet_offset.shares(found, trips, base, table)


def test_garbled_trip_and_no_table_fail():
    with pytest.raises(pkdet_offset.OffsetError):
        pkdet_offset.trip_points("TRIP base x\n")
    with pytest.raises(pkdet_offset.OffsetError):
        pkdet_offset.trip_points("no trip at all\n")
    with pytest.raises(pkdet_offset.OffsetError):
        pkdet_offset.mismatch_table(".temp 27\n")
