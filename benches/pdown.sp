Intapt pdown: power-down current, switches off, output floating
* ============================================================================
* pdown.sp  EN low: clock running, VIN back without VDD, then VDD back
* ============================================================================
* Phase 1 (0 to 1.5 us): both supplies up, EN low, CLK at 32 MHz, VOUT held
* at 1.5 V through the inductor, judged from 0.5 to 1.5 us. Phase 2: VDD, VIN
* and the clock drop to 0 by 2 us, VIN ramps back from 2 to 5 us with VDD
* still at 0, and is judged once settled (7.5 to 8.5 us: the 4.7 uF board
* capacitor charges through 0.1 ohm, and while VIN still moves the switch's
* 100 pF drain junction passes microamps into LX). Phase 3: VDD returns over
* 10 us (8.5 to 18.5 us) with VIN present and EN low, and the switches are
* judged through the whole return and after it, to 20 us; the logic wakes
* from VDD absent. The logic runs as kit transistors.

.include ../cells/intapt.sp
.include ../build/logic/pfm_logic_gates.sp
.include board.sp

* supplies and references
Vsup_in  sup_in   0 PWL(0 {vin} 1.5u {vin} 2u 0 5u {vin})
Vsup_dd  sup_dd   0 PWL(0 {vdd} 1.5u {vdd} 2u 0 8.5u 0 18.5u {vdd})
Vref1    ref1_src 0 0.5
Vref2    ref2_src 0 0.4
Ven      en_src   0 0
* clock: 50 cycles, then stopped along with VDD
Vclk     clk_src  0 PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n 50)

Xdut vin vdd 0 pgnd lx fb vref1 vref2 ibias en clk intapt

* output held at 1.5 V
Vhold    hold 0 1.5
Rhold    hold vout 0.01

* Gear integration: trapezoidal stalls in the ss corners' idle stretches.
* chgtol 1e-13 takes half the time points for the same figures (start at tt:
* peak current within 0.7 mA, dead time within 0.02 ns of chgtol 1e-14).
.options method=gear chgtol=1e-13
* KLU: the kit cells of the logic make a 9600-equation matrix, which KLU
* factors three times faster than the default solver
.options klu

.control
set num_threads=1
save v(xdut.set) v(xdut.pk) v(xdut.zc) v(xdut.pg) v(xdut.ng) v(vin) v(pgnd)
+ v(ibias) i(vpin_in) i(vpin_dd) i(vpin_ib) i(vpin_fb) i(vil)
tran 1n 20u 0 10n

* phase 1: enabled supplies, EN low
let ioff = i(vpin_in) + i(vpin_dd) + i(vpin_ib) + i(vpin_fb)
let iout = i(vpin_fb) - i(vil)
let vgs_p = v(vin) - v(xdut.pg)
let vgs_n = v(xdut.ng) - v(pgnd)
meas tran ioff_avg AVG ioff FROM=0.5u TO=1.5u
meas tran iout_avg AVG iout FROM=0.5u TO=1.5u
meas tran vgs_p1 MAX vgs_p FROM=0.5u TO=1.5u
meas tran vgs_n1 MAX vgs_n FROM=0.5u TO=1.5u
meas tran ibias_peak1 MAX v(ibias) FROM=0 TO=1.5u
meas tran set_v AVG v(xdut.set) FROM=0.5u TO=1.5u
meas tran pk_v AVG v(xdut.pk) FROM=0.5u TO=1.5u
meas tran zc_v AVG v(xdut.zc) FROM=0.5u TO=1.5u
let ioff_ua = abs(ioff_avg) * 1e6
let iout_ua = abs(iout_avg) * 1e6
let vgs_on_max_v = (vgs_p1 + vgs_n1 + abs(vgs_p1 - vgs_n1)) / 2
echo "ioff_ua = $&ioff_ua"
echo "iout_ua = $&iout_ua"
echo "vgs_on_max_v = $&vgs_on_max_v"
echo "set_v = $&set_v"
echo "pk_v = $&pk_v"
echo "zc_v = $&zc_v"

* phase 2: VIN back with VDD at 0, judged once settled
meas tran vgs_p2 MAX vgs_p FROM=7.5u TO=8.5u
meas tran vgs_n2 MAX vgs_n FROM=7.5u TO=8.5u
meas tran vgs_ramp_p MAX vgs_p FROM=2u TO=7.5u
meas tran vgs_ramp_n MAX vgs_n FROM=2u TO=7.5u
meas tran iout2_avg AVG iout FROM=7.5u TO=8.5u
meas tran ibias_peak2 MAX v(ibias) FROM=1.5u TO=20u
let vgs_on_max_v = (vgs_p2 + vgs_n2 + abs(vgs_p2 - vgs_n2)) / 2
let vgs_ramp_v = (vgs_ramp_p + vgs_ramp_n + abs(vgs_ramp_p - vgs_ramp_n)) / 2
let iout_ua = abs(iout2_avg) * 1e6
let ibias_peak_v = (ibias_peak1 + ibias_peak2 + abs(ibias_peak1 - ibias_peak2)) / 2
echo "vgs_on_max_v = $&vgs_on_max_v"
echo "vgs_ramp_v = $&vgs_ramp_v"
echo "iout_ua = $&iout_ua"
echo "ibias_peak_v = $&ibias_peak_v"

* phase 3: VDD back with VIN present and EN low, through the return and after
meas tran vgs_p3 MAX vgs_p FROM=8.5u TO=20u
meas tran vgs_n3 MAX vgs_n FROM=8.5u TO=20u
let vgs_on_max_v = (vgs_p3 + vgs_n3 + abs(vgs_p3 - vgs_n3)) / 2
echo "vgs_on_max_v = $&vgs_on_max_v"
.endc
.end
