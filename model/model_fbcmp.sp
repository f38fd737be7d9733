model_fbcmp: feedback comparator trip points and delays for the model
* ============================================================================
* model_fbcmp.sp  feedback comparator trip points and delays
* ============================================================================
* The comparator with its divider, biased by the bias block; VREF1 0.500 V
* through 10 kohm, FB from a low-impedance source. The trip points are the FB
* levels where SET changes state at DC, BOOST low and BOOST high, found by
* bisection of operating points. Then 1 mV steps at FB/3 (3 mV at FB) about
* them: ACT up 0.5 us, 1 mV below the idle trip at 6 us (SET rises, BOOST
* low), 1 mV above at 7 us; BOOST up 7.5 us, 1 mV below the boosted trip at
* 8 us (SET rises, BOOST high), 1 mV above at 9 us (SET falls).
* BOOST rises here with SET low: raised with SET high and FB/3 1 mV below the
* trip, it drops SET for about 0.18 us, 0.33 us later (tt, ss_hot).

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param dcmode=1 boostdc=0 tripi=1.5 tripb=1.5

VDD vdd 0 {vdd}
Vh  vhalf 0 {vdd/2}

* bias block from a 1 uA source
IB   vdd ibias 1u
Xb   ibias act nb vdd 0 bias

* ACT, BOOST from 50 ohm
Vact act_s 0 pwl(0 {vdd*dcmode} 0.5u {vdd*dcmode} 0.501u {vdd})
Ract act_s act 50
Vbst bst_s 0 pwl(0 {vdd*boostdc} 7.5u {vdd*boostdc} 7.501u {vdd})
Rbst bst_s boost 50

* VREF1 through 10 kohm; FB held for the bisection, stepped in the transient
Vref ref 0 0.5
Rref ref vref1 10k
VFB fb_s 0 pwl(0 {tripi + 3m*(1-dcmode)} 6u {tripi + 3m*(1-dcmode)} 6.001u {tripi - 3m*(1-dcmode)}
+ 7u {tripi - 3m*(1-dcmode)} 7.001u {tripi + 3m*(1-dcmode)} 7.5u {tripi + 3m*(1-dcmode)}
+ 7.501u {tripb + 3m*(1-dcmode)} 8u {tripb + 3m*(1-dcmode)} 8.001u {tripb - 3m*(1-dcmode)}
+ 9u {tripb - 3m*(1-dcmode)} 9.001u {tripb + 3m*(1-dcmode)})
Vbis fb_b fb_s dc 0
Rfb fb_b fb 1

* device under test, SET loaded as a logic input
Xc fb vref1 act boost nb set vdd 0 fbcmp
Cset set 0 5f

.control
set num_threads=1

* trip points: 18 bisection steps of FB between 1.44 and 1.56 V (0.5 uV),
* BOOST low, then high
foreach bst 0 1
  alterparam boostdc = $bst
  reset
  set lo = 1.44
  set hi = 1.56
  repeat 18
    let mid = ($lo + $hi)/2
    alter vbis dc = mid - 1.5
    op
    if v(set) > v(vhalf)
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
    destroy all
  end
  let trip = ($lo + $hi)/2
  if trip > 1.5599
    echo "error: SET high at every FB of the bisection, BOOST $bst"
    quit 1
  end
  if trip < 1.4401
    echo "error: SET low at every FB of the bisection, BOOST $bst"
    quit 1
  end
  if $bst = 0
    set tripi = "$&trip"
  else
    set tripb = "$&trip"
  end
end

* 1 mV steps at FB/3
alterparam dcmode=0
alterparam boostdc=0
alterparam tripi = $tripi
alterparam tripb = $tripb
reset
save v(set) v(vhalf)
tran 5n 10u
let t1 = -1
let t2 = -1
let t3 = -1
meas tran pre1 max v(set) from=5u to=6u
meas tran pre2 max v(set) from=7.9u to=8u
meas tran t1 when v(set)=v(vhalf) rise=1 from=6u to=7u
meas tran t3 when v(set)=v(vhalf) rise=1 from=8u to=9u
meas tran t2 when v(set)=v(vhalf) fall=1 from=9u to=10u
if pre1 > v(vhalf)[0]
  echo "error: SET high with FB/3 1 mV above the idle trip point"
  quit 1
end
if pre2 > v(vhalf)[0]
  echo "error: SET high with FB/3 1 mV above the boosted trip point"
  quit 1
end
if t1*t2*t3 <= 0
  echo "error: SET did not answer a 1 mV step"
  quit 1
end
let x = (0.5 - $tripi/3)*1e3
echo "fb_offset_mv = $&x"
let x = (0.5 - $tripb/3)*1e3
echo "fb_offset_boost_mv = $&x"
let x = (t1 - 6u)*1e6
echo "fb_rise_idle_us = $&x"
let x = (t2 - 9u)*1e6
echo "fb_fall_us = $&x"
let x = (t3 - 8u)*1e6
echo "fb_rise_boost_us = $&x"
.endc
.end
