model_iq: quiescent currents of each phase for the model
* ============================================================================
* model_iq.sp  VIN and VDD pin currents of each phase
* ============================================================================
* Every analog block of the macro, joined as in the top, with the logic's
* outputs from 50 ohm sources and no inductor current. FB is held 30 mV above
* the target, so SET is low. IBIAS comes from its own 1 uA source, outside the
* VDD pin, as on the board.
* Phases (us): disabled to 2, ACT up 2 (idle), BOOST up 8, PKEN and PON up 9
* (on-phase), then NON and ZCEN in their place 10 (off-phase), end 11. Each
* is read over its last 0.5 us, 1 us for the slow idle settling.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* supplies and pin meters
VSUP  vsup  0     {vin}
VDD   vdds  0     {vdd}
Vmv   vsup  vin   0
Vmd   vdds  vdd   0
VDDB  vddb  0     {vdd}
IB    vddb  ibias 1u
Vref1 ref1  0     0.5
Rref1 ref1  vref1 10k
Vref2 ref2  0     0.4
Rref2 ref2  vref2 10k
VFB   fb    0     1.53

* the logic's outputs
Vact  act_s  0 pwl(0 0 2u 0 2.001u {vdd})
Vbst  bst_s  0 pwl(0 0 8u 0 8.001u {vdd})
Vpon  pon_s  0 pwl(0 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0)
Vnon  non_s  0 pwl(0 0 10u 0 10.001u {vdd})
Ract  act_s act  50
Rbst  bst_s boost 50
Rpon  pon_s pon 50
Rnon  non_s non 50

* blocks, as in the macro (PKEN is PON, ZCEN is NON)
Xbias ibias act nb vdd 0                 bias
Xfb   fb vref1 act boost nb set vdd 0    fbcmp
Xpk   vin lx pg vref2 pon nb pk vdd 0    pkdet
Xzc   lx 0 non nb zc vdd 0               zcd
Xdrv  vin vdd 0 0 pon non pg ng          drv
Xps   vin pg lx                          pswitch
Xns   lx ng 0                            nswitch
Xdc   vin 0                              decap

* logic input loads
Cset set 0 5f
Cpk  pk  0 5f
Czc  zc  0 5f

* LX: a DC path only, 3 nA at VIN
Rlx lx vo 1g
VO  vo 0 1.5

.control
set num_threads=1
save i(Vmv) i(Vmd) v(set)
tran 5n 11u 0 50n
let ivin = i(Vmv)
let ivdd = i(Vmd)
meas tran vin_off avg ivin from=1.5u to=2u
meas tran vdd_off avg ivdd from=1.5u to=2u
meas tran vin_idle avg ivin from=7u to=8u
meas tran vdd_idle avg ivdd from=7u to=8u
meas tran vin_boost avg ivin from=8.5u to=9u
meas tran vdd_boost avg ivdd from=8.5u to=9u
meas tran vin_on avg ivin from=9.5u to=10u
meas tran vdd_on avg ivdd from=9.5u to=10u
meas tran vin_offp avg ivin from=10.5u to=11u
meas tran vdd_offp avg ivdd from=10.5u to=11u
meas tran set_max max v(set) from=7u to=11u
if set_max > 0.2
  echo "error: SET rose with FB above the target"
  quit 1
end
let x = vin_off*1e6
echo "iq_off_vin_ua = $&x"
let x = vdd_off*1e6
echo "iq_off_vdd_ua = $&x"
let x = vin_idle*1e6
echo "iq_idle_vin_ua = $&x"
let x = vdd_idle*1e6
echo "iq_idle_vdd_ua = $&x"
let x = vin_boost*1e6
echo "iq_boost_vin_ua = $&x"
let x = vdd_boost*1e6
echo "iq_boost_vdd_ua = $&x"
let x = vin_on*1e6
echo "iq_on_vin_ua = $&x"
let x = vdd_on*1e6
echo "iq_on_vdd_ua = $&x"
let x = vin_offp*1e6
echo "iq_offphase_vin_ua = $&x"
let x = vdd_offp*1e6
echo "iq_offphase_vdd_ua = $&x"
.endc
.end
