blk_fbcmp: feedback comparator currents, 1 mV steps, ramp lag, from idle
* bias block from a 1 uA IBIAS source gives NB. VREF1 0.500 V through 10 kohm.
* FB from a low-impedance source (the output capacitor).
* t_fall: FB/3 steps from VREF1+1 mV to VREF1-1 mV (SET rises);
* t_rise: back up (SET falls). Steps are 6 mV at FB with 1 ns edges.
* Ramp: FB/3 falls at 1.3 mV/us (VOUT 1.5 V into 39 ohm on 10 uF).
* BOOST as the logic gives it: the synthesised netlist's path from the set pin
* to the boost pin (nor4_1, nand3_1, o31a_1 kit cells, side inputs at their
* idle levels), so BOOST rises a few gate delays after SET. The o31a's A1 is
* the logic's busy term (bench only): set one clock period (31.25 ns, the
* latest set_meta takes SET) after SET rises, cleared by the bench, so a later
* SET drop does not drop BOOST. A2 is the bench's forced BOOST for the
* boosted case.
* Timeline (us): 0 ACT low, FB 1.5 | 3 ACT high, FB to 1.6 | 20 forced
* BOOST, FB/3 +1 mV | 30 step down | 35 step up | 40 BOOST and busy released
* | 50 step down from idle | 52 step up | 55 busy cleared | 60 FB/3 +3 mV
* | 70 ramp from idle | 80 FB/3 +3 mV | 82 busy cleared, forced BOOST | 90
* boosted ramp.
.include ../cells/bias.sp
.include ../cells/fbcmp.sp

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
IB  vdd ibias 1u
Vmf vdd vddc 0
Vact act_s 0 PULSE(0 {vdd} 3u 1n 1n 1 2)
Ract act_s act 50
Cact act 0 2f
Vref vref_s 0 0.5
Rref vref_s vref 10k
VFB fb_s 0 PWL(0 1.5 3u 1.5 4u 1.6 20u 1.6 21u 1.503 30u 1.503 30.001u 1.497
+ 35u 1.497 35.001u 1.503 50u 1.503 50.001u 1.497 52u 1.497 52.001u 1.503
+ 60u 1.503 61u 1.509 70u 1.509 80u 1.470 80.001u 1.509 90u 1.509 100u 1.470)
Rfb fb_s fb 1

Xb ibias act nb vdd 0 bias
Xc fb vref act bst nb set vddc 0 fbcmp
Cset set 0 2f

* ---- BOOST: the logic's path from SET, kit cells ----
* forced BOOST (A2) for the boosted case
Vfrc frc 0 PWL(0 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0
+ 82u 0 82.001u {vdd})
* busy: SET one clock period late, latched until the bench clears it
Ebuf sdb 0 set 0 1
Rsd sdb sda 50
Tsd sda 0 sdl 0 Z0=50 TD=31.25n
Rsl sdl 0 50
Vclr clr 0 PWL(0 1 10u 1 10.001u 0 40u 0 40.001u 1 40.1u 1 40.101u 0
+ 55u 0 55.001u 1 55.1u 1 55.101u 0 82u 0 82.001u 1 82.1u 1 82.101u 0)
Cq q 0 1p
Bq 0 q I = 1m*(u(v(sdl) - 0.25*v(vdd))*(1 - v(q)) - u(v(clr) - 0.5)*v(q))
Bbsy bsy 0 V = v(vdd)*v(q)
Xn4 0 0 set 0 0 0 vdl vdl s_n sky130_fd_sc_hd__nor4_1
Xn3 vdl vdl s_n 0 0 vdl vdl s_a sky130_fd_sc_hd__nand3_1
Xo3 bsy frc s_a vdl 0 0 vdl vdl bst sky130_fd_sc_hd__o31a_1
Cbst bst 0 2f

.ic v(q)=0
.control
set num_threads=1
save v(set) v(fb) v(vdd) v(bst) i(Vmf) i(VFB)
tran 5n 100u
meas tran vddv avg v(vdd) from=1u to=2u
let half = vddv/2
meas tran set_off avg v(set) from=2u to=3u
meas tran ioff_s avg i(Vmf) from=2u to=3u
meas tran ioff_f avg i(VFB) from=2u to=3u
meas tran iidle_s avg i(Vmf) from=16u to=20u
meas tran iidle_f avg i(VFB) from=16u to=20u
meas tran iboost_s avg i(Vmf) from=27u to=30u
meas tran iboost_f avg i(VFB) from=27u to=30u
* preconditions: SET low before each falling step, BOOST as intended
meas tran set_pre1 max v(set) from=29u to=30u
meas tran set_pre2 max v(set) from=49u to=50u
meas tran set_pre3 max v(set) from=69u to=70u
meas tran set_pre4 max v(set) from=89u to=90u
meas tran bst_pre1 min v(bst) from=29u to=30u
meas tran bst_pre2 max v(bst) from=49u to=50u
meas tran bst_pre3 max v(bst) from=69u to=70u
meas tran bst_pre4 min v(bst) from=89u to=90u
let ok = 1
if set_pre1 > half
  let ok = 0
end
if set_pre2 > half
  let ok = 0
end
if set_pre3 > half
  let ok = 0
end
if set_pre4 > half
  let ok = 0
end
if ok = 0
  echo "error: SET not low before a falling step"
  quit 1
end
if bst_pre1 < half
  let ok = 0
end
if bst_pre2 > half
  let ok = 0
end
if bst_pre3 > half
  let ok = 0
end
if bst_pre4 < half
  let ok = 0
end
if ok = 0
  echo "error: BOOST not in its intended state before a falling step"
  quit 1
end
* edges; each must fall inside its window
let tf = -1
let tr = -1
let tfi = -1
let tri = -1
let tbi = -1
let trampi = -1
let tramp = -1
meas tran tf when v(set)=half rise=1 from=30u to=35u
meas tran tr when v(set)=half fall=1 from=35u to=40u
meas tran tfi when v(set)=half rise=1 from=50u to=52u
meas tran tbi when v(bst)=half rise=1 from=50u to=52u
meas tran tri when v(set)=half fall=1 from=52u to=55u
meas tran trampi when v(set)=half rise=1 from=70u to=80u
meas tran fb_ati find v(fb) when v(set)=half rise=1 from=70u to=80u
meas tran tramp when v(set)=half rise=1 from=90u to=100u
meas tran fb_at find v(fb) when v(set)=half rise=1 from=90u to=100u
let late = 0
if tf < 30e-6
  let late = 1
end
if tr < 35e-6
  let late = 1
end
if tfi < 50e-6
  let late = 1
end
if tbi < 50e-6
  let late = 1
end
if tri < 52e-6
  let late = 1
end
if trampi < 70e-6
  let late = 1
end
if tramp < 90e-6
  let late = 1
end
if late > 0
  echo "error: SET or BOOST did not answer a step or ramp inside its window"
  quit 1
end
* SET drops after a trip from idle, as BOOST rises: duration of the first
* drop before the step back up (0 if none)
let t1 = tfi + 20n
let t2 = trampi + 20n
let td1 = -1
let td2 = -1
let tb1 = -1
let tb2 = -1
meas tran td1 when v(set)=half fall=1 from=$&t1 to=52u
meas tran td2 when v(set)=half fall=1 from=$&t2 to=80u
let drop_us = 0
let dropr_us = 0
if td1 > 0
  meas tran tb1 when v(set)=half rise=1 from=$&td1 to=52u
  if tb1 < td1
    echo "error: SET did not come back after its drop (step)"
    quit 1
  end
  let drop_us = (tb1 - td1)*1e6
end
if td2 > 0
  meas tran tb2 when v(set)=half rise=1 from=$&td2 to=80u
  if tb2 < td2
    echo "error: SET did not come back after its drop (ramp)"
    quit 1
  end
  let dropr_us = (tb2 - td2)*1e6
end
let idle_ua = (abs(iidle_s) + abs(iidle_f))*1e6
let boost_ua = (abs(iboost_s) + abs(iboost_f))*1e6
let off_ua = (abs(ioff_s) + abs(ioff_f))*1e6
let tf_us = (tf - 30u)*1e6
let tr_us = (tr - 35u)*1e6
let tfi_us = (tfi - 50u)*1e6
let tri_us = (tri - 52u)*1e6
let lagi_mv = (0.5 - fb_ati/3)*1000
let lag_mv = (0.5 - fb_at/3)*1000
echo "fbcmp_idle_ua = $&idle_ua"
echo "fbcmp_boost_ua = $&boost_ua"
echo "fbcmp_off_ua = $&off_ua"
echo "t_fall_1mv_us = $&tf_us"
echo "t_rise_1mv_us = $&tr_us"
echo "ramp_lag_mv = $&lag_mv"
echo "t_fall_1mv_from_idle_us = $&tfi_us"
echo "t_rise_1mv_from_idle_us = $&tri_us"
echo "ramp_lag_from_idle_mv = $&lagi_mv"
echo "set_drop_after_trip_us = $&drop_us"
echo "set_drop_after_ramp_trip_us = $&dropr_us"
echo "set_off_v = $&set_off"
.endc
.end
