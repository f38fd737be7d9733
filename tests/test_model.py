# ============================================================================
# test_model.py  known-answer tests of the real-number model
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

VIN = 3.3
VOUT = 1.5
INDUCTOR_H = 2.2e-6
THRESHOLD_A = 0.240


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return run_model.compile_model(str(tmp_path_factory.mktemp("model")))


def efficiency_run(image, params, pulses=4):
    """Four pulses after the output hold, 1.5 V into 39 ohm from 3.3 V."""
    code, text = run_model.run_scenario(image, params, scenario="efficiency", vin=VIN,
                                        rload=39, vref1=VOUT / 3, vstart=VOUT, pulses=pulses)
    assert code == 0, text
    return run_model.figures(text)


def values(found, name):
    return [value for key, value in found if key == name]


def loss_only(found):
    """Efficiency in percent with the window's stored-energy change taken out
    of the input: E_in = E_load + E_stored + E_loss."""
    eta = run_model.single(found, "efficiency_pct", "model") / 100
    stored = run_model.single(found, "estored_pct", "model") / 100
    return 100 / (1 / eta - stored)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def test_ideal_switches_peak_and_on_time(image):
    found = efficiency_run(image, case("model_ideal.params"))
    peaks, on_times = values(found, "ipk_ma"), values(found, "ton_ns")
    assert len(peaks) >= 4 and len(peaks) == len(on_times)
    for peak, on_time in zip(peaks, on_times):
        # zero delays: the PMOS turns off at the threshold itself
        assert peak == pytest.approx(THRESHOLD_A * 1e3, rel=0.01)
        # L di/dt = VIN - VOUT: 2.2 uH x 240 mA / 1.8 V = 293.3 ns
        assert on_time == pytest.approx(INDUCTOR_H * peak * 1e-3 / (VIN - VOUT) * 1e9, rel=0.01)
        assert on_time == pytest.approx(293.3, rel=0.01)


def test_ideal_parts_lose_nothing(image):
    found = efficiency_run(image, case("model_ideal.params"))
    assert loss_only(found) == pytest.approx(100.0, abs=0.1)


def test_inductor_resistance_efficiency(image):
    # Triangular pulse from 0 to I_pk and back. The charge delivered is
    # I_pk (t_on + t_off) / 2, so E_load = VOUT I_pk (t_on + t_off) / 2; the
    # winding's loss is R I_rms^2 over the pulse, I_rms^2 = I_pk^2 / 3, so
    # E_loss = R I_pk^2 (t_on + t_off) / 3. The times cancel:
    #   eta = E_load / (E_load + E_loss) = VOUT / (VOUT + 2/3 R I_pk)
    #       = 1.5 / (1.5 + 2/3 x 0.69 x 0.240) = 1.5 / 1.6104 = 93.14 %
    # The current's slight curvature under R moves this by a few hundredths.
    found = efficiency_run(image, case("model_inductor_r.params"))
    assert values(found, "ipk_ma")[-1] == pytest.approx(240.0, rel=0.01)
    assert loss_only(found) == pytest.approx(93.14, abs=0.2)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("params, message", [
    ("model_no_such_file.params", "cannot open parameter file"),
    ("model_missing.params", "has no value for zc_delay_ns"),
    ("model_garbled.params", "line 14 is not 'name value'"),
    ("model_unknown.params", "unknown parameter ron_x_ohm"),
])
def test_bad_parameter_file_fails(image, params, message):
    code, text = run_model.run_scenario(image, case(params), scenario="efficiency", vin=VIN,
                                        rload=39, vref1=VOUT / 3, vstart=VOUT, pulses=1)
    assert code != 0
    assert message in text
    assert "efficiency_pct" not in text


def test_missing_scenario_value_fails(image):
    code, text = run_model.run_scenario(image, case("model_ideal.params"), scenario="efficiency",
                                        vin=VIN, vref1=VOUT / 3, vstart=VOUT)
    assert code != 0
    assert "+rload" in text


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------
def test_figures_in_order_and_garbled_value():
    assert run_model.figures("# deck\nron_p_ohm = 0.4\nipk_ma = 238\nipk_ma = 239\n") == [
        ("ron_p_ohm", 0.4), ("ipk_ma", 238.0), ("ipk_ma", 239.0)]
    with pytest.raises(run_model.ModelError):
        run_model.figures("ron_p_ohm = 0.4x\n")
    with pytest.raises(run_model.ModelError):
        run_model.figures("ron_p_ohm = nan\n")


def test_missing_figure_fails():
    found = run_model.figures("pk_threshold_ma = 213\n")
    with pytest.raises(run_model.ModelError):
        run_model.single(found, "pk_delay_ns_060", "model_pkdet.sp")


def test_curve_names():
    assert [run_model.curve_name(volts) for volts in (0.1, 0.6, 1.0, 1.5)] == [
        "eff_0v1_pct", "eff_0v6_pct", "eff_1v0_pct", "eff_1v5_pct"]
