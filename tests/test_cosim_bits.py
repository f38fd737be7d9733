# ============================================================================
# test_cosim_bits.py  bit order of the d_cosim logic vectors
# ============================================================================
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
IMAGE = os.path.join(ROOT, "build", "logic", "pfm_cosim.vvp")

# Ideal sources and bridges only: this checks which vector bit is which
# signal, with known edges (EN at 100 ns, SET at 4.6 us, PK and ZC low).
DECK = """cosim bit order
Ven  en  0 PWL(0 0 100n 0 101n 1)
Vck  ck  0 PULSE(0 1 0 0.1n 0.1n 15.5n 31.25n)
Vset set 0 PWL(0 0 4.6u 0 4.601u 1)
Vpk  pk  0 0
Vzc  zc  0 0
Ain  [en ck set pk zc] [d_en d_ck d_set d_pk d_zc] bits_in
Actl [d_en d_ck d_set d_pk d_zc] [d_act d_boost d_pon d_non d_pken d_zcen] bits_sim
Aout [d_act d_boost d_pon d_non d_pken d_zcen] [act boost pon non pken zcen] bits_out
.model bits_in  adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bits_out dac_bridge (out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model bits_sim d_cosim simulation="ivlng" sim_args=["IMAGE"]
.control
tran 1n 5u
meas tran t_act   WHEN v(act)=0.5 RISE=1
meas tran t_boost WHEN v(boost)=0.5 RISE=1
meas tran t_pon   WHEN v(pon)=0.5 RISE=1
meas tran t_pken  WHEN v(pken)=0.5 RISE=1
meas tran non_max  MAX v(non)
meas tran zcen_max MAX v(zcen)
.endc
.end
"""


def measures(log):
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    return {name: float(value) for name, value in values.items()}


def test_cosim_bits(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.exists(IMAGE), "build the logic first (make logic)"
    deck = tmp_path / "bits.sp"
    deck.write_text(DECK.replace("IMAGE", IMAGE))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    found = measures(run.stdout)
    for name in ("t_act", "t_boost", "t_pon", "t_pken", "non_max", "zcen_max"):
        assert name in found, f"{name} not measured:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"

    # BOOST opens with EN; ACT follows through the two-flop reset synchroniser
    assert found["t_boost"] == pytest.approx(101e-9, abs=2e-9)
    assert 100e-9 < found["t_act"] < 170e-9
    # the wake-up count ends near 4.2 us; SET at 4.6 us starts a pulse 2 to 3
    # cycles later on PON and PKEN, and the NMOS side stays off
    assert 4.6e-6 + 60e-9 < found["t_pon"] < 4.6e-6 + 100e-9
    assert found["t_pken"] == pytest.approx(found["t_pon"], abs=1e-12)
    assert found["non_max"] < 0.5
    assert found["zcen_max"] < 0.5
