Intapt start: wake-up, peak current and dead time
* ============================================================================
* start.sp  wake-up and first pulses from VOUT preset at 1.45 V
* ============================================================================
* VOUT starts 50 mV below target, so set holds and the pulses hand over
* directly from the zero-current detector to the next on-phase. The run ends
* at 8.2 us; benches/measure.py fails unless it finds 4 pulses and 3 direct
* np hand-overs after EN rises at 0.5 us.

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

.ic v(vcap)=1.45 v(vout)=1.45

* Gear integration: trapezoidal stalls in the ss corners' idle stretches.
* chgtol 1e-13 takes half the time points for the same figures (start at tt:
* peak current within 0.7 mA, dead time within 0.02 ns of chgtol 1e-14).
.options method=gear chgtol=1e-13
* KLU factors the 1200-equation matrix a little faster than the default
.options klu

.control
set num_threads=1
save v(en) v(vin) v(pgnd) v(xdut.pg) v(xdut.ng) v(xdut.pon) v(xdut.non)
+ i(vil) v(xdut.nb)
tran 1n 8.2u 0 5n

* bias line at EN rising
meas tran nb_final FIND v(xdut.nb) AT=3.5u
meas tran nb_peak MAX v(xdut.nb) FROM=0.5u TO=3.5u
let nb_overshoot_mv = (nb_peak - nb_final) * 1e3
echo "nb_overshoot_mv = $&nb_overshoot_mv"

let gate_p = v(vin) - v(xdut.pg)
let gate_n = v(xdut.ng) - v(pgnd)
let il = i(vil)
let en = v(en)
let pon = v(xdut.pon)
let non = v(xdut.non)
set filetype=binary
write start.raw en gate_p gate_n pon non il
.endc
.end
