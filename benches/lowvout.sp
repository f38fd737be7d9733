Intapt lowvout: peak current from VOUT 0.1 V, where the current slope is steepest
* ============================================================================
* lowvout.sp  wake-up and first pulses from VOUT preset at 0.1 V
* ============================================================================
* At VOUT 0.1 V the current rises at 1.1 (ss) to 1.6 mA/ns (ff), so the
* whole path from PK to the PMOS turning off adds the most to the peak. Each
* off-phase lasts 2 to 3 us, and set holds throughout, so every pulse after
* the first starts by a direct hand-over after a long off-phase.
* benches/measure.py prints the peak of every pulse that ends in the run.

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

.ic v(vcap)=0.1 v(vout)=0.1

* Gear integration: trapezoidal stalls in the ss corners' idle stretches.
.options method=gear chgtol=1e-13
.options klu

.control
set num_threads=1
save v(en) v(vin) v(pgnd) v(xdut.pg) v(xdut.ng) v(xdut.pon) v(xdut.non) i(lout)
tran 1n 11u 0 5n
let gate_p = v(vin) - v(xdut.pg)
let gate_n = v(xdut.ng) - v(pgnd)
* the winding current: the 2 pF across the inductor passes 10 to 15 mA of
* ringing at each LX edge, which is no current in the winding
let il = i(lout)
let en = v(en)
let pon = v(xdut.pon)
let non = v(xdut.non)
set filetype=binary
write lowvout.raw en gate_p gate_n pon non il
.endc
.end
