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
+ i(lout) v(xdut.nb) v(vdd)
+ v(xdut.xpk.rs) v(xdut.xpk.xcmp.da) v(xdut.xpk.xcmp.tail) v(xdut.xpk.xfe.nbs)
+ v(xdut.xpk.xfe.nb2) v(xdut.xpk.xfe.nb3) v(xdut.xpk.xfe.fn)
+ v(xdut.xzc.n5d) v(xdut.xzc.da)
+ v(xdut.xdrv.xlsp.inb) v(xdut.xdrv.xlsp.ind) v(xdut.xdrv.xlsp.inr)
+ v(xdut.xdrv.xlsn.inb) v(xdut.xdrv.xlsn.ind) v(xdut.xdrv.xlsn.inr)
tran 1n 8.2u 0 5n

* bias line at EN rising
meas tran nb_final FIND v(xdut.nb) AT=3.5u
meas tran nb_peak MAX v(xdut.nb) FROM=0.5u TO=3.5u
let nb_overshoot_mv = (nb_peak - nb_final) * 1e3
echo "nb_overshoot_mv = $&nb_overshoot_mv"

* 1.8 V devices beside VIN- or LX-swinging nodes, largest voltage across any
* two of their terminals: pkdet's comparator input (XMPA) and the sinks under
* the 5 V cascodes (XMB2m, XMB3m, XMFs); zcd's second stage (XN5); each
* level shifter's input inverters (XI2, XI3)
let s18 = 0*v(vdd)
let s18 = (s18 + abs(v(xdut.xpk.rs) - v(xdut.xpk.xcmp.da)) + abs(s18 - abs(v(xdut.xpk.rs) - v(xdut.xpk.xcmp.da))))/2
let s18 = (s18 + abs(v(xdut.xpk.rs) - v(xdut.xpk.xcmp.tail)) + abs(s18 - abs(v(xdut.xpk.rs) - v(xdut.xpk.xcmp.tail))))/2
let s18 = (s18 + abs(v(xdut.xpk.xcmp.da) - v(xdut.xpk.xcmp.tail)) + abs(s18 - abs(v(xdut.xpk.xcmp.da) - v(xdut.xpk.xcmp.tail))))/2
let s18 = (s18 + abs(v(xdut.xpk.xfe.nb2)) + abs(s18 - abs(v(xdut.xpk.xfe.nb2))))/2
let s18 = (s18 + abs(v(xdut.xpk.xfe.nb2) - v(xdut.xpk.xfe.nbs)) + abs(s18 - abs(v(xdut.xpk.xfe.nb2) - v(xdut.xpk.xfe.nbs))))/2
let s18 = (s18 + abs(v(xdut.xpk.xfe.nb3)) + abs(s18 - abs(v(xdut.xpk.xfe.nb3))))/2
let s18 = (s18 + abs(v(xdut.xpk.xfe.nb3) - v(xdut.xpk.xfe.nbs)) + abs(s18 - abs(v(xdut.xpk.xfe.nb3) - v(xdut.xpk.xfe.nbs))))/2
let s18 = (s18 + abs(v(xdut.xpk.xfe.fn)) + abs(s18 - abs(v(xdut.xpk.xfe.fn))))/2
let s18 = (s18 + abs(v(xdut.xpk.xfe.fn) - v(xdut.xpk.xfe.nbs)) + abs(s18 - abs(v(xdut.xpk.xfe.fn) - v(xdut.xpk.xfe.nbs))))/2
let s18 = (s18 + abs(v(xdut.xzc.n5d)) + abs(s18 - abs(v(xdut.xzc.n5d))))/2
let s18 = (s18 + abs(v(xdut.xzc.da)) + abs(s18 - abs(v(xdut.xzc.da))))/2
let s18 = (s18 + abs(v(xdut.xzc.da) - v(xdut.xzc.n5d)) + abs(s18 - abs(v(xdut.xzc.da) - v(xdut.xzc.n5d))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsp.ind)) + abs(s18 - abs(v(xdut.xdrv.xlsp.ind))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsp.ind) - v(vdd)) + abs(s18 - abs(v(xdut.xdrv.xlsp.ind) - v(vdd))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsp.ind) - v(xdut.xdrv.xlsp.inb)) + abs(s18 - abs(v(xdut.xdrv.xlsp.ind) - v(xdut.xdrv.xlsp.inb))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsp.inr)) + abs(s18 - abs(v(xdut.xdrv.xlsp.inr))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsp.inr) - v(vdd)) + abs(s18 - abs(v(xdut.xdrv.xlsp.inr) - v(vdd))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsp.inr) - v(xdut.xdrv.xlsp.ind)) + abs(s18 - abs(v(xdut.xdrv.xlsp.inr) - v(xdut.xdrv.xlsp.ind))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsn.ind)) + abs(s18 - abs(v(xdut.xdrv.xlsn.ind))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsn.ind) - v(vdd)) + abs(s18 - abs(v(xdut.xdrv.xlsn.ind) - v(vdd))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsn.ind) - v(xdut.xdrv.xlsn.inb)) + abs(s18 - abs(v(xdut.xdrv.xlsn.ind) - v(xdut.xdrv.xlsn.inb))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsn.inr)) + abs(s18 - abs(v(xdut.xdrv.xlsn.inr))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsn.inr) - v(vdd)) + abs(s18 - abs(v(xdut.xdrv.xlsn.inr) - v(vdd))))/2
let s18 = (s18 + abs(v(xdut.xdrv.xlsn.inr) - v(xdut.xdrv.xlsn.ind)) + abs(s18 - abs(v(xdut.xdrv.xlsn.inr) - v(xdut.xdrv.xlsn.ind))))/2
meas tran stress_18v_max MAX s18
echo "stress_18v_max_v = $&stress_18v_max"

let gate_p = v(vin) - v(xdut.pg)
let gate_n = v(xdut.ng) - v(pgnd)
* the winding current: the 2 pF across the inductor passes 10 to 15 mA of
* ringing at each LX edge, which is no current in the winding
let il = i(lout)
let en = v(en)
let pon = v(xdut.pon)
let non = v(xdut.non)
set filetype=binary
write start.raw en gate_p gate_n pon non il
.endc
.end
