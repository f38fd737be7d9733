blk_fbcmp: feedback comparator currents, 1 mV step delays, ramp lag
* bias block from a 1 uA IBIAS source gives NB. VREF1 0.500 V through 10 kohm.
* FB from a low-impedance source (the output capacitor). SET loaded by 2 fF.
* t_fall: FB/3 steps from VREF1+1 mV to VREF1-1 mV (SET rises);
* t_rise: back up (SET falls). Steps are 6 mV at FB with 1 ns edges.
* Timeline (us): 0 ACT low, FB 1.5 | 3 ACT high, FB to 1.6 | 20 BOOST high,
* FB to FB/3 = +1 mV | 30 step down | 35 step up | 40 BOOST low | 50 step down
* | 60 BOOST high, FB/3 +3 mV | 70 ramp -1.3 mV/us at FB/3.
.include ../cells/bias.sp
.include ../cells/fbcmp.sp

VDD vdd 0 {vdd}
IB  vdd ibias 1u
Vmf vdd vddc 0
Vact act_s 0 PULSE(0 {vdd} 3u 1n 1n 1 2)
Ract act_s act 50
Cact act 0 2f
Vbst bst_s 0 PWL(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
Rbst bst_s bst 50
Cbst bst 0 2f
Vref vref_s 0 0.5
Rref vref_s vref 10k
VFB fb_s 0 PWL(0 1.5 3u 1.5 4u 1.6 20u 1.6 21u 1.503 30u 1.503 30.001u 1.497
+ 35u 1.497 35.001u 1.503 50u 1.503 50.001u 1.497 60u 1.497 61u 1.509 70u 1.509 80u 1.470)
Rfb fb_s fb 1

Xb ibias act nb vdd 0 bias
Xc fb vref act bst nb set vddc 0 fbcmp
Cset set 0 2f

.control
set num_threads=1
save v(set) v(fb) v(vdd) i(Vmf) i(VFB)
tran 5n 80u
meas tran vddv avg v(vdd) from=1u to=2u
let half = vddv/2
meas tran set_off avg v(set) from=2u to=3u
meas tran ioff_s avg i(Vmf) from=2u to=3u
meas tran ioff_f avg i(VFB) from=2u to=3u
meas tran iidle_s avg i(Vmf) from=16u to=20u
meas tran iidle_f avg i(VFB) from=16u to=20u
meas tran iboost_s avg i(Vmf) from=27u to=30u
meas tran iboost_f avg i(VFB) from=27u to=30u
meas tran set_pre1 avg v(set) from=29u to=30u
meas tran tf when v(set)=half rise=1 from=30u
meas tran tr when v(set)=half fall=1 from=35u
meas tran set_pre3 avg v(set) from=49u to=50u
meas tran tfi when v(set)=half rise=1 from=50u
meas tran set_pre4 avg v(set) from=69u to=70u
meas tran tramp when v(set)=half rise=1 from=70u
meas tran fb_at find v(fb) when v(set)=half rise=1 from=70u
let ok = 1
if set_pre1 > 0.1
  let ok = 0
end
if set_pre3 > 0.1
  let ok = 0
end
if set_pre4 > 0.1
  let ok = 0
end
if ok = 0
  echo "ERROR: SET not low before a falling step"
end
let idle_ua = (abs(iidle_s) + abs(iidle_f))*1e6
let boost_ua = (abs(iboost_s) + abs(iboost_f))*1e6
let off_ua = (abs(ioff_s) + abs(ioff_f))*1e6
let tf_us = (tf - 30u)*1e6
let tr_us = (tr - 35u)*1e6
let tfi_us = (tfi - 50u)*1e6
let lag_mv = (0.5 - fb_at/3)*1000
echo "fbcmp_idle_ua = $&idle_ua"
echo "fbcmp_boost_ua = $&boost_ua"
echo "fbcmp_off_ua = $&off_ua"
echo "t_fall_1mv_us = $&tf_us"
echo "t_rise_1mv_us = $&tr_us"
echo "t_fall_1mv_idle_us = $&tfi_us"
echo "ramp_lag_mv = $&lag_mv"
echo "set_off_v = $&set_off"
.endc
.end
