Intapt standby: enabled quiescent current with the clock gated
* ============================================================================
* standby.sp  EN high, VOUT held above target, no switching
* ============================================================================
* The logic runs as kit transistors, so its leakage and the clock pin's
* toggling are counted. It starts in the state that its wake-up leaves, read
* from an Icarus run of the same netlist (build/logic/pfm_logic_ready.ic):
* act and ready set, every other register clear, the clock gate closed. EN
* is high from the start and the analog blocks start from their operating
* point. The wake-up count itself runs in start at every corner. Quiescent
* current sums the VIN, VDD, IBIAS and FB pin currents over a 2 us window,
* and the current that the macro draws from the held output into LX (the off
* NMOS's leakage to PGND, less what the off PMOS passes from VIN, which the
* VIN pin already counts); none is added where LX gives current out.

.include ../cells/intapt.sp
.include ../build/logic/pfm_logic_gates.sp
.include ../build/logic/pfm_logic_ready.ic
.include board.sp

* supplies and references
Vsup_in  sup_in   0 {vin}
Vsup_dd  sup_dd   0 {vdd}
Vref1    ref1_src 0 0.5
Vref2    ref2_src 0 0.4
Ven      en_src   0 {vdd}
Vclk     clk_src  0 PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n)

Xdut vin vdd 0 pgnd lx fb vref1 vref2 ibias en clk intapt

* output held at 1.60 V
Vhold    hold 0 1.6
Rhold    hold vout 0.01

* Gear integration: trapezoidal stalls in the ss corners' idle stretches.
* chgtol 1e-15: the kit cells' nodes hold 2 to 5 fC, and the step control
* must see an error well below that. At 1e-13 the flops raced through on
* coarse steps (doc/failures.md, whole circuit 13), and the clock pin's
* current read 25 % high.
.options method=gear chgtol=1e-15
* KLU: the kit cells of the logic make a 9600-equation matrix, which KLU
* factors three times faster than the default solver
.options klu

.control
set num_threads=1
save v(xdut.set) v(xdut.pk) v(xdut.zc) v(xdut.boost) v(xdut.act) v(xdut.pg)
+ v(xdut.ng) i(vpin_in) i(vpin_dd) i(vpin_ib) i(vpin_fb) i(vil) v(vin) v(en)
tran 1n 2.5u 0 5n
let iq = i(vpin_in) + i(vpin_dd) + i(vpin_ib) + i(vpin_fb)
meas tran iq_avg AVG iq FROM=0.5u TO=2.5u
* into LX from the output: the winding current, output to LX
let ilx = -i(vil)
meas tran ilx_avg AVG ilx FROM=0.5u TO=2.5u
meas tran pg_min MIN v(xdut.pg) FROM=0.5u TO=2.5u
meas tran ng_max MAX v(xdut.ng) FROM=0.5u TO=2.5u
meas tran set_v AVG v(xdut.set) FROM=0.5u TO=2.5u
meas tran pk_v AVG v(xdut.pk) FROM=0.5u TO=2.5u
meas tran zc_v AVG v(xdut.zc) FROM=0.5u TO=2.5u
meas tran act_min MIN v(xdut.act) FROM=0 TO=2.5u
meas tran boost_max MAX v(xdut.boost) FROM=0 TO=2.5u

* the logic must hold its idle state from the start: act high, clock gated
if act_min lt 0.8 or boost_max gt 0.8
  echo "error: the logic left its idle state (act $&act_min V, boost $&boost_max V)"
  quit 1
end

let ilx_ua = ilx_avg * 1e6
let iq_ua = (iq_avg + (ilx_avg + abs(ilx_avg)) / 2) * 1e6
echo "iq_ua = $&iq_ua"
echo "ilx_ua = $&ilx_ua"
echo "set_v = $&set_v"
echo "pk_v = $&pk_v"
echo "zc_v = $&zc_v"
echo "boost_max_v = $&boost_max"
echo "pg_min_v = $&pg_min"
echo "ng_max_v = $&ng_max"
.endc
.end
