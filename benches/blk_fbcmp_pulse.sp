blk_fbcmp_pulse: feedback comparator trip level over successive PFM pulses
* bias block from a 1 uA IBIAS source gives NB. VREF1 0.500 V through 10 kohm.
* FB is VOUT of the converter at 1.5 V, modelled by a bench loop (behavioral,
* bench only): held at exactly 1.500 V for 15 us (FB/3 = VREF1, BOOST low),
* then it falls at 3.85 mV/us (39 ohm load on 10 uF); a cycle may start from
* 15 us on, so a SET high at balance shows as a first trip at 0 mV. A rising
* SET starts a cycle: BOOST high at once, the pulse 0.1 us later adds 6 mV
* over 0.65 us, BOOST stays high 4 clock cycles (0.125 us) after the pulse,
* then the cycle ends; SET still high then starts the next cycle at once
* (direct hand-over).
* SET edges inside a cycle are masked, as in the logic, and counted as chatter.
* Prints the FB level at each trip (mV from 1.5 V), the drift from the first
* to the eighth trip, and the count of SET rising edges inside a cycle.
.include ../cells/bias.sp
.include ../cells/fbcmp.sp

VDD vdd 0 {vdd}
IB  vdd ibias 1u
Vact act_s 0 PWL(0 0 1u 0 1.001u {vdd})
Ract act_s act 50
Cact act 0 2f
Vref vref_s 0 0.5
Rref vref_s vref 10k

* ---- bench loop (behavioral; 1 ns state edges) ----
* q: cycle running (0/1); tm: time in the cycle, 1 V/us
Cq q 0 1p
Bq 0 q I = 1m*( u(time-15u)*u(v(set)-0.5*v(vdd))*u(0.05-v(tm)) * (1-v(q))
+      - (u(v(tm)-0.875) + u(0.5-v(q))*(1-u(v(set)-0.5*v(vdd))))*v(q) )
Ctm tm 0 1p
Btm 0 tm I = u(v(q)-0.5)*1u - u(0.5-v(q))*1m*v(tm)
* pulse on from 0.1 to 0.75 us into the cycle
Bpl pl 0 V = u(v(q)-0.5)*u(v(tm)-0.1)*u(0.75-v(tm))
* VOUT - 1.5 V: -3.85 mV/us, +9.23 mV/us net while the pulse is on
Cvo vo 0 1n
Bvo 0 vo I = u(time-15u)*1n*(-3.85e3 + 13.08e3*v(pl)) - u(15u-time)*1m*v(vo)
Bfb fb_s 0 V = 1.5 + v(vo)
Rfb fb_s fb 1
* BOOST follows the cycle through the logic's 50 ohm and 2 fF
Bbst bst_s 0 V = v(vdd)*v(q)
Rbst bst_s bst 50
Cbst bst 0 2f

Xb ibias act nb vdd 0 bias
Xc fb vref act bst nb set vdd 0 fbcmp
Cset set 0 2f

.ic v(q)=0 v(tm)=0 v(vo)=0
.control
set num_threads=1
save v(set) v(fb) v(vdd) v(q)
tran 2n 34u uic
meas tran vddv avg v(vdd) from=0.1u to=0.5u
let half = vddv/2
let first = 0
let last = 0
let k = 1
let ok = 1
while k <= 8
  let fbk = -1
  let tk = -1
  meas tran fbk find v(fb) when v(q)=0.5 rise=$&k from=15u
  meas tran tk when v(q)=0.5 rise=$&k from=15u
  if tk < 15u
    let ok = 0
  end
  let mv = (fbk - 1.5)*1000
  echo "trip_fb_mv_$&k = $&mv"
  if k = 1
    let first = mv
  end
  let last = mv
  let k = k + 1
end
if ok = 0
  echo "error: fewer than 8 trips"
  quit 1
end
let drift = last - first
echo "trip_drift_mv = $&drift"
* SET rising edges inside a running cycle (the first edge starts it)
let sh = v(set) gt half
let qh = v(q) gt 0.5
let tw = time gt 15u
let n = length(sh)
let a = sh[1,n-1]
let b = sh[0,n-2]
let qa = qh[1,n-1]
let ta = tw[1,n-1]
let ex = ((a - b) gt 0.5) * qa * ta
let chatter = mean(ex)*length(ex)
echo "set_chatter = $&chatter"
.endc
.end
