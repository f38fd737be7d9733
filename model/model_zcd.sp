model_zcd: zero-current detector offset and delay from two slopes
* ============================================================================
* model_zcd.sp  zero-current detector offset current and delay
* ============================================================================
* The detector on the real nswitch (NG at VIN through 2 ohm, PGND bond 1 nH
* and 50 mohm), biased by the bias block. ZCEN rises at 50 ns from 50 ohm.
* The inductor current, drawn out of LX, falls from ZCEN on at 0.68 mA/ns
* (VOUT 1.5 V) and at 0.1 mA/ns, and is 40 mA at 112 ns, where the shortest
* blanking ends. The current at ZC rising is i_offset - slope x delay at
* each slope: two equations for the offset and the delay.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param slope=0.68 tzero={112n + 40n/slope}

VDD vdd 0 {vdd}
VIN vin 0 {vin}
Vh  vhalf 0 {vdd/2}

* bias block from a 1 uA source
IB   vdd ibias 1u
Vact act 0 {vdd}
Xb   ibias act nb vdd 0 bias

* power stage
Vng ng_s 0 {vin}
Rng ng_s ng 2
Xn  lx ng pgnd nswitch
Lpg pgnd pg1 1n
Rpg pg1 0 0.05

* inductor current: 40 mA at 112 ns, zero at tzero, ending 100 mA below zero
Vil lx lxi 0
IL  lxi 0 pwl(0 {slope*(tzero-50n)*1e6} 50n {slope*(tzero-50n)*1e6} {tzero + 100n/slope} -0.1)

* ZCEN from 50 ohm, ZC loaded as a logic input
Vzc zcen_s 0 pwl(0 0 50n 0 51n {vdd})
Rzc zcen_s zcen 50
Xz  lx pgnd zcen nb zc vdd 0 zcd
Czc zc 0 5f

.control
set num_threads=1
save v(zc) v(vhalf) i(Vil)
foreach sl 0.68 0.1
  alterparam slope = $sl
  reset
  let tzero = 112e-9 + 40e-9/$sl
  let tstop = tzero + 30e-9/$sl
  tran 0.1n $&tstop
  meas tran zcblank max v(zc) from=60n to=112n
  if zcblank > v(vhalf)[0]
    echo "error: ZC high before the ramp reaches zero, slope $sl"
    quit 1
  end
  let tz = -1
  meas tran tz when v(zc)=v(vhalf) rise=1 from=112n
  if tz < 0
    echo "error: no ZC at slope $sl"
    quit 1
  end
  let iz = $sl*(tzero - tz)*1e9
  if $sl = 0.68
    set iz068 = "$&iz"
  else
    set iz010 = "$&iz"
  end
end
let dly = ($iz010 - $iz068)/(0.68 - 0.1)
let ioff = $iz068 + 0.68*dly
echo "zc_current_ma_068 = $iz068"
echo "zc_current_ma_010 = $iz010"
echo "zc_offset_ma = $&ioff"
echo "zc_delay_ns = $&dly"
.endc
.end
