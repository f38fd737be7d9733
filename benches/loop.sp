Intapt loop: regulation, efficiency and ripple into 39 ohm
* ============================================================================
* loop.sp  whole converter regulating at 1.5 V, 20 whole pulses
* ============================================================================
* VOUT is held at 1.500 V by a bench source through a bench switch until the
* wake-up is done, then let go. benches/measure.py takes the window of 20
* whole pulses from the first pulse after an idle gap and prints the figures.
* The logic's own switching power is not simulated (d_cosim has none), so it
* is not in the efficiency figure; its boundary cells are.

.include ../cells/intapt.sp
.include pfm_logic_cosim.sp
.include board.sp

* supplies and references
Vsup_in  sup_in   0 {vin}
Vsup_dd  sup_dd   0 {vdd}
Vref1    ref1_src 0 0.5
Vref2    ref2_src 0 0.4
Ven      en_src   0 PULSE(0 {vdd} 0.5u 1n 1n 1 2)
Vclk     clk_src  0 PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n)

Xdut vin vdd 0 pgnd lx fb vref1 vref2 ibias en clk intapt

* output hold, released at 6 us (the wake-up ends near 4.6 us)
Vhold    hold 0 1.5
Shold    hold vout hold_ctl 0 bench_hold
Vhold_c  hold_ctl 0 PWL(0 1 6u 1 6.01u 0)
.model bench_hold sw vt=0.5 vh=0.1 ron=0.01 roff=1e9

* Gear integration: trapezoidal stalls in the ss corners' idle stretches.
* chgtol 1e-13 takes half the time points for the same figures (start at tt:
* peak current within 0.7 mA, dead time within 0.02 ns of chgtol 1e-14).
.options method=gear chgtol=1e-13
* KLU factors the 1200-equation matrix a little faster than the default
.options klu

.control
set num_threads=1
save v(vout) v(vcap) i(lout) v(lx) v(vin) v(vdd) v(pgnd) i(vpin_in) i(vpin_dd)
+ v(xdut.pg) v(xdut.ng) v(xdut.set) v(hold_ctl)
tran 2n 62u 0 10n
let gate_p = v(vin) - v(xdut.pg)
let gate_n = v(xdut.ng) - v(pgnd)
* the winding current: the 2 pF across the inductor passes 10 to 15 mA of
* ringing at each LX edge, which is no current in the winding
let il = i(lout)
let pin_in_v = v(vin)
let pin_in_i = i(vpin_in)
let pin_dd_v = v(vdd)
let pin_dd_i = i(vpin_dd)
let vout = v(vout)
let vcap = v(vcap)
let set_cmp = v(xdut.set)
let hold = v(hold_ctl)
let lx = v(lx) - v(pgnd)
set filetype=binary
write loop.raw gate_p gate_n il lx pin_in_v pin_in_i pin_dd_v pin_dd_i vout vcap set_cmp hold
.endc
.end
