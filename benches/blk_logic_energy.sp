blk_logic_energy: energy that the control logic draws from VDD for one pulse
* ============================================================================
* blk_logic_energy.sp  the logic as kit transistors, one pulse against idle
* ============================================================================
* The loop bench runs the logic in d_cosim, which has no power, so its
* efficiency leaves out the logic's own switching energy. Here the
* synthesised netlist runs as kit transistors on its own VDD source. After
* the wake-up count (EN at 0.2 us), window A (5 to 7 us) is idle with the
* clock gated; window B (7 to 9 us) holds one pulse from idle: SET for
* 150 ns, PK 300 ns after PON rises, ZC 600 ns after PK. The energy of one
* pulse is B less A; at the loop's 2 us period that is also its power.
* Inputs come from 50 ohm with 1 ns edges; each output carries 10 fF, about
* the inputs of the driver and detectors.

.include ../build/logic/pfm_logic_gates.sp

VDD  vdd  0 {vdd}
Vml  vdd  vddl 0

* stimulus
Ven  en_s  0 PWL(0 0 0.2u 0 0.201u {vdd})
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n)
Vset set_s 0 PWL(0 0 7u 0 7.001u {vdd} 7.15u {vdd} 7.151u 0)
Ren  en_s  en  50
Rclk clk_s clk 50
Rset set_s set 50

* PK 300 ns after PON, which rises two to three cycles after SET (7.06 to
* 7.1 us); ZC 600 ns after PK; each falls as its detector is disabled
Vpk  pk_s  0 PWL(0 0 7.4u 0 7.401u {vdd} 7.42u {vdd} 7.421u 0)
Vzc  zc_s  0 PWL(0 0 8.0u 0 8.001u {vdd} 8.02u {vdd} 8.021u 0)
Rpk  pk_s  pk  50
Rzc  zc_s  zc  50

Xlogic en clk set pk zc act boost pon non pken zcen vddl 0 pfm_logic

* output loads
Cact   act   0 10f
Cboost boost 0 10f
Cpon   pon   0 10f
Cnon   non   0 10f
Cpken  pken  0 10f
Czcen  zcen  0 10f

* Gear and KLU, as the standby bench: the kit cells are a large matrix;
* chgtol 1e-15 for their fC nodes (see the standby bench)
.options method=gear chgtol=1e-15
.options klu

.control
set num_threads=1
save i(vml) v(pon) v(non) v(vdd)
tran 1n 9u 0 5n
let p = v(vdd) * i(vml)
meas tran ea integ p from=5u to=7u
meas tran eb integ p from=7u to=9u
meas tran tpon when v(pon)=0.9 rise=1 from=7u
meas tran tnon when v(non)=0.9 rise=1 from=7u
let tend = -1
meas tran tend when v(non)=0.9 fall=1 from=7u
if tend < 0
  echo "error: no whole pulse"
  quit 1
end
let e_pulse_pj = (eb - ea)*1e12
let e_idle_pj = ea*1e12
let p_share_pct = (eb - ea)/2u / 57.7m * 100
echo "e_pulse_pj = $&e_pulse_pj"
echo "e_idle_2us_pj = $&e_idle_pj"
echo "p_pulse_share_pct = $&p_share_pct"
.endc
.end
