# ============================================================================
# test_drv_capscale.py  extracted driver's capacitance scaled to the corner
# ============================================================================
import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import drv_capscale  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KIT_CAP = "/kit/continuous/parameters_cap_{}.spice"


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def header(name="capscale_header.spice", setting="high"):
    return read(name).replace("CAP_FILE", KIT_CAP.format(setting))


def caps(text):
    """{name: value} of every capacitor line of the text, joined lines."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            found[words[0]] = drv_capscale.spice_number(words[3])
    return found


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
def test_spice_numbers_with_scale_and_unit():
    for word, value in (("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3p", 0.3e-12),
                        ("0.3pF", 0.3e-12), ("250a", 250e-18), ("3F", 3e-15),
                        ("1meg", 1e6), ("4.7u", 4.7e-6), (".5n", 0.5e-9), ("1.5k", 1500.0)):
        assert drv_capscale.spice_number(word) == pytest.approx(value, rel=1e-12, abs=0), word


def test_garbled_numbers_fail():
    for word in ("2e-15x", "cpar", "{c1}", "1..5f", "", "f1"):
        with pytest.raises(drv_capscale.CapScaleError):
            drv_capscale.spice_number(word)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_driver_caps_scaled_known_answer():
    text = read("capscale_netlist.spice")
    out, count, before, after = drv_capscale.scale_caps(text, 1.19)
    scaled = caps(out)
    expected = {"Cw0": 1.5e-15, "Cw1": 2e-15, "cw2": 0.3e-12, "Cw3": 0.3e-12,
                "Cw4": 4e-16, "Cw5": 250e-18}
    for name, value in expected.items():
        assert scaled[name] == pytest.approx(value * 1.19, rel=1e-9, abs=0), name
    assert count == 6
    assert before == pytest.approx(sum(expected.values()), rel=1e-9, abs=0)
    assert after == pytest.approx(1.19 * before, rel=1e-9, abs=0)
    # applied twice or inverted, Cw0 would read 2.12f or 1.26f
    assert scaled["Cw0"] != pytest.approx(1.5e-15 * 1.19 ** 2, rel=0.01, abs=0)
    assert scaled["Cw0"] != pytest.approx(1.5e-15 / 1.19, rel=0.01, abs=0)
    assert "Cw5 pgl VIN 2.975e-16 $ atto" in out


def test_low_factor_scales_down():
    out, *_ = drv_capscale.scale_caps(read("capscale_netlist.spice"), 0.81)
    assert caps(out)["Cw1"] == pytest.approx(2e-15 * 0.81, rel=1e-9, abs=0)


def test_other_lines_and_other_blocks_untouched():
    text = read("capscale_netlist.spice")
    out, *_ = drv_capscale.scale_caps(text, 1.19)
    scaled = caps(out)
    # caps outside the driver: before it, at the top level, after it
    assert scaled["Cpg"] == pytest.approx(0.1e-12, rel=1e-9, abs=0)
    assert scaled["Ctop"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert scaled["Cng"] == pytest.approx(0.1e-12, rel=1e-9, abs=0)
    # device lines, their continuations, resistors and comments as they were
    for line in text.splitlines():
        if not re.match(r"^[Cc]w|^\+ 4e-16", line):
            assert line in out.splitlines(), line


def test_factor_one_keeps_every_value():
    out, count, before, after = drv_capscale.scale_caps(read("capscale_netlist.spice"), 1.0)
    assert caps(out) == pytest.approx(caps(read("capscale_netlist.spice")), rel=1e-9, abs=0)
    assert before == pytest.approx(after, rel=1e-9, abs=0)


def test_unparsed_or_missing_input_fails():
    for name in ("capscale_garbled_value.spice", "capscale_param_value.spice",
                 "capscale_no_ends.spice", "capscale_no_caps.spice",
                 "capscale_no_drv.spice"):
        with pytest.raises(drv_capscale.CapScaleError):
            drv_capscale.scale_caps(read(name), 1.19)
    for factor in (0.0, -1.19, float("nan")):
        with pytest.raises(drv_capscale.CapScaleError):
            drv_capscale.scale_caps(read("capscale_netlist.spice"), factor)
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.scale_caps("", 1.19)


def test_extra_term_on_a_cap_fails():
    text = read("capscale_netlist.spice").replace("Cw0 NG PG 1.5f", "Cw0 NG PG 1.5f m=2")
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.scale_caps(text, 1.19)


# ----------------------------------------------------------------------------
# Kit factor
# ----------------------------------------------------------------------------
def test_cap_file_follows_the_setting():
    assert drv_capscale.cap_file(header(), "high") == KIT_CAP.format("high")
    assert drv_capscale.cap_file(header(setting="low"), "low") == KIT_CAP.format("low")
    assert drv_capscale.cap_file(header(setting="nom"), "typ") == KIT_CAP.format("nom")


def test_cap_file_mismatch_or_missing_fails():
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.cap_file(header(setting="low"), "high")
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.cap_file(header(), "worst")
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.cap_file(read("capscale_header_no_cap.spice"), "high")
    twice = header() + ".include " + KIT_CAP.format("low") + "\n"
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.cap_file(twice, "high")


def test_field_factor_of_each_setting():
    assert drv_capscale.field_factor(read("capscale_cap_high.spice"), header()) == \
        pytest.approx(1.19, abs=1e-9)
    assert drv_capscale.field_factor(read("capscale_cap_low.spice"), header()) == \
        pytest.approx(0.81, abs=1e-9)
    assert drv_capscale.field_factor(read("capscale_cap_nom.spice"), header()) == \
        pytest.approx(1.0, abs=1e-9)
    # the corner term is taken from the header, not assumed
    assert drv_capscale.field_factor(read("capscale_cap_high.spice"),
                                     header("capscale_header_half.spice")) == \
        pytest.approx(1.095, abs=1e-9)


def test_field_factor_fails_without_its_terms():
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.field_factor(read("capscale_cap_garbled.spice"), header())
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.field_factor(read("capscale_cap_high.spice"),
                                  header("capscale_header_no_factor.spice"))
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.field_factor(read("capscale_cap_high.spice"),
                                  header("capscale_header_process_mc.spice"))
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.field_factor("", header())


def test_installed_kit_factors():
    folder = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                          "continuous")
    for setting, factor in (("high", 1.19), ("low", 0.81), ("typ", 1.0)):
        path = os.path.join(folder, drv_capscale.CAP_FILES[setting])
        text = read("capscale_header.spice").replace("CAP_FILE", path)
        assert drv_capscale.cap_file(text, setting) == path
        with open(path) as handle:
            assert drv_capscale.field_factor(handle.read(), text) == \
                pytest.approx(factor, abs=1e-9)


def test_header_params():
    params = drv_capscale.header_params(header())
    assert params["vin"] == 3.0 and params["vdd"] == 1.62 and params["mc_pr_switch"] == 0


# ----------------------------------------------------------------------------
# Deck and figures
# ----------------------------------------------------------------------------
def test_deck_takes_header_and_scaled_cells():
    out = drv_capscale.bench_deck(read("capscale_deck.sp"), "/run/header.spice",
                                  "/run/cells_capscale.spice",
                                  deck_dir=os.path.join(ROOT, "benches"))
    lines = out.splitlines()
    assert lines[0].startswith("blk_drv:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells_capscale.spice"]
    assert not any("cells/" in line for line in lines)
    assert f".include {os.path.join(ROOT, 'benches', 'board.sp')}" in lines
    assert "set num_threads=1" in lines and lines[-1] == ".end"
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.bench_deck(read("capscale_deck_threads.sp"), "h", "n")
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.bench_deck("", "h", "n")


def test_figures_of_a_run():
    found = drv_capscale.figures(read("capscale_run.log"))
    assert found["deadtime_pn_ns"] == [13.8283, 13.8252, 13.818]
    assert found["deadtime_np_ns"] == [5.2991, 5.2957]
    # PON to PG alone, not its by-edge figures
    assert found["tpd_pon_pg_ns"] == [9.3315]


def test_failed_missing_or_garbled_run_fails():
    for name in ("capscale_run_failed.log", "capscale_run_missing.log",
                 "capscale_run_garbled.log", "capscale_run_aborted.log",
                 "capscale_run_nan.log", "capscale_run_empty.log"):
        with pytest.raises(drv_capscale.CapScaleError):
            drv_capscale.figures(read(name))
    with pytest.raises(drv_capscale.CapScaleError):
        drv_capscale.figures("")
