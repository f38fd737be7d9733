model_pkdet: peak detector threshold and trip delay at two slopes
* ============================================================================
* model_pkdet.sp  peak detector threshold and trip delay
* ============================================================================
* The detector on the real pswitch, biased by the bias block. The threshold
* is the inductor current where PK changes state at DC, found by bisection
* of operating points with PKEN high and PG at 0. Then PKEN rises at 20 ns,
* PG falls from VIN at 25 ns (3 ns edge, 2 ohm), and the inductor current,
* a bench ramp drawn from LX, starts at 28 ns at 0.6 and at 1.5 mA/ns; the
* delay is the time from the threshold to PK at VDD/2. PK still high when
* the logic's shortest blanking ends (82.5 ns) fails the run.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param dcmode=1 slope=0.6 imax=600 tpken=20n tpg=25n

VDD vdd 0 {vdd}
VIN vin 0 {vin}
Vh  vhalf 0 {vdd/2}

* bias block from a 1 uA source
IB   vdd ibias 1u
Vact act 0 {vdd}
Xb   ibias act nb vdd 0 bias

* VREF2 through 10 kohm
Vref vref 0 0.4
Rref vref vref2 10k

* PKEN and PG: held on in the DC runs, edges in the ramps
Vpken pken_s 0 pwl(0 {vdd*dcmode} {tpken} {vdd*dcmode} {tpken+1n} {vdd})
Rpken pken_s pken 50
Vpg pg_s 0 pwl(0 {vin*(1-dcmode)} {tpg} {vin*(1-dcmode)} {tpg+3n} 0)
Rpg pg_s pg 2

* power switch, the inductor current as a ramp, and a DC source for the bisection
Xsw vin pg lx pswitch
Rlx lx vo 100k
Vvo vo 0 1.5
Iramp lx vo pwl(0 0 28n 0 {28n + imax/slope*1n} {imax*1m})
Idc lx vo dc 0

* device under test, PK loaded as a logic input
Xdut vin lx pg vref2 pken nb pk vdd 0 pkdet
Cpk pk 0 5f

.control
set num_threads=1

* threshold: 18 bisection steps between 20 and 600 mA (2 uA)
set lo = 0.02
set hi = 0.6
repeat 18
  let mid = ($lo + $hi)/2
  alter idc dc = mid
  op
  if v(pk) > v(vhalf)
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let thr = ($lo + $hi)*500
if thr > 590
  echo "error: PK never rose in the bisection"
  quit 1
end
if thr < 21
  echo "error: PK high at every current of the bisection"
  quit 1
end
set thr = "$&thr"

* ramps from zero, each to 150 mA past the threshold
alterparam dcmode=0
save v(pk) v(vhalf)
foreach sl 0.6 1.5
  alterparam slope = $sl
  reset
  let tstop = 28e-9 + ($thr + 150)/$sl*1e-9
  tran 0.1n $&tstop
  meas tran pkblank find v(pk) at=82.5n
  if pkblank > v(vhalf)[0]
    echo "error: PK still high when the minimum blanking ends, slope $sl"
    quit 1
  end
  let tp = -1
  meas tran tp when v(pk)=v(vhalf) rise=1 from=82.5n
  if tp < 0
    echo "error: no PK at slope $sl"
    quit 1
  end
  let dly = (tp - 28n)*1e9 - $thr/$sl
  if $sl = 0.6
    set dly060 = "$&dly"
  else
    set dly150 = "$&dly"
  end
end

echo "pk_threshold_ma = $thr"
echo "pk_delay_ns_060 = $dly060"
echo "pk_delay_ns_150 = $dly150"
.endc
.end
