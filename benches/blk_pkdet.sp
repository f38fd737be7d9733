blk_pkdet: peak-current detector on the real pswitch, threshold, trip delay, currents
* PKEN rises at 20 ns from a buf_2; PG falls from VIN at 25 ns (3 ns edge, 2 ohm);
* the inductor current, a bench ramp drawn from LX, starts at 28 ns.
* Runs: (1) PKEN low, PG high, LX at 1.5 V, then enabled with PG low and
* I_L = 0: pkdet_off_ua, pk_off_v, pkdet_on_ua (VIN, LX and VDD pins; the
* floor current at I_L = 0 is included, the sense current is not);
* (2) 0.2 mA/ns ramp for a coarse trip; (3) 0.01 mA/ns ramp from 10 mA below
* it: pk_thresh_ma; (4-6) ramps at 0.60, 0.88, 1.52 mA/ns from zero to past
* 450 mA: I_L at PK = VDD/2 (pk_peak_ma_*), delay = (peak - threshold)/slope,
* and the replica current at PK in the 1.52 run (pk_sense_ua). PK is read
* from 62.5 ns after PKEN, where the logic's shortest blanking ends; a PK
* still high there fails the run.

.include ../cells/pswitch.sp
.include ../cells/pkdet.sp

.param s1=0.75 i1=150 s2=0.05 imax=500 ilon=1 pkon=1 tpken=20n tpg=25n
.param t1={28n + i1/s1*1n}

VDD vdd 0 {vdd}
VIN vin 0 {vin}
Vh vhalf 0 {vdd/2}

* supply meters of the block
Vmvin vin vin_pk 0
Vmlx  lx  lx_pk 0
Vmvdd vdd vdd_pk 0

* bias: a 1 uA NMOS diode, as cells/bias.sp provides
Ib vdd nb 1u
XMb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* VREF2 through 10 kohm
Vref vref 0 0.4
Rref vref vref2 10k

* PKEN from a buf_2, fed by a 1 ns edge
Vpk pken_s 0 PWL(0 0 {tpken} 0 {tpken+1n} {vdd*pkon})
Xbpk pken_s 0 0 vdd vdd pken sky130_fd_sc_hd__buf_2

* PG: driver edge, 3 ns, 2 ohm
Vpg pg_s 0 PWL(0 {vin} {tpg} {vin} {tpg+3n} {vin*(1-pkon)+0})
Rpg pg_s pg 2

* power switch and the inductor current as a ramp
Xsw vin pg lx pswitch
Rlx lx vo 100k
Vvo vo 0 1.5
Il lx vo PWL(0 0 28n 0 {t1} {ilon*i1*1m} {t1 + (imax-i1)/s2*1n} {ilon*imax*1m})

* device under test, PK loaded by a buf_1
Xdut vin_pk lx_pk pg vref2 pken nb pk vdd_pk 0 pkdet
Xld pk 0 0 vdd vdd pkld sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(pk) v(vhalf) i(vmvin) i(vmlx) i(vmvdd)

* run 1: off (0-200 ns: PKEN low, PG high, LX at 1.5 V), then enabled with PG low, I_L = 0
alterparam ilon=0
alterparam tpken=200n
alterparam tpg=205n
reset
tran 0.2n 400n
meas tran ivin_off avg i(vmvin) from=150n to=195n
meas tran ilx_off avg i(vmlx) from=150n to=195n
meas tran ivdd_off avg i(vmvdd) from=150n to=195n
meas tran vpk_off avg v(pk) from=150n to=195n
meas tran ivin_on avg i(vmvin) from=350n to=395n
meas tran ilx_on avg i(vmlx) from=350n to=395n
meas tran ivdd_on avg i(vmvdd) from=350n to=395n
let pkdet_off_ua = 1e6*(abs(ivin_off) + abs(ilx_off) + abs(ivdd_off))
let pkdet_on_ua = 1e6*(ivin_on + ilx_on + ivdd_on)
let pk_off_v = vpk_off
set pkdet_off_ua = "$&pkdet_off_ua"
set pkdet_on_ua = "$&pkdet_on_ua"
set pk_off_v = "$&pk_off_v"

* run 2: coarse threshold, 0.2 mA/ns from zero to 450 mA
alterparam ilon=1
alterparam tpken=20n
alterparam tpg=25n
alterparam s1=0.2
alterparam i1=450
alterparam s2=0.2
reset
tran 0.5n 2300n
let tcoarse = -1
meas tran tcoarse when v(pk)=v(vhalf) rise=1 from=82.5n
if tcoarse < 0
  echo "error: no PK in the coarse ramp"
  quit 1
end
let icoarse = 0.2*(tcoarse - 28n)*1e9

* run 3: threshold, 0.75 mA/ns to 10 mA below the coarse trip, then 0.01 mA/ns
let ia = icoarse - 10
set ia = "$&ia"
alterparam s1=0.75
alterparam i1 = $ia
alterparam s2=0.01
reset
tran 0.2n 1600n
let tth = -1
meas tran tth when v(pk)=v(vhalf) rise=1 from=82.5n
if tth < 0
  echo "error: no PK in the slow ramp"
  quit 1
end
let pk_thresh_ma = $ia + 0.01*(tth - 28n - $ia/0.75*1n)*1e9
set pk_thresh_ma = "$&pk_thresh_ma"

* runs 4 to 6: ramps at 0.60, 0.88, 1.52 mA/ns from zero, each past 450 mA
alterparam i1=450
alterparam s2=1
foreach sl 0.60 0.88 1.52
  alterparam s1 = $sl
  reset
  let tstop = 28e-9 + 460/$sl*1e-9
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
  meas tran isns find i(vmvin) at=$&tp
  let ipk = $sl*(tp - 28n)*1e9
  let dly = (ipk - $pk_thresh_ma)/$sl
  if $sl = 0.60
    set pk_delay_ns_060 = "$&dly"
    set pk_peak_ma_060 = "$&ipk"
  end
  if $sl = 0.88
    set pk_delay_ns_088 = "$&dly"
    set pk_peak_ma_088 = "$&ipk"
  end
  if $sl = 1.52
    set pk_delay_ns_152 = "$&dly"
    set pk_peak_ma_152 = "$&ipk"
    let sns = isns*1e6
    set pk_sense_ua = "$&sns"
  end
end

echo "pk_thresh_ma = $pk_thresh_ma"
echo "pk_delay_ns_060 = $pk_delay_ns_060"
echo "pk_delay_ns_088 = $pk_delay_ns_088"
echo "pk_delay_ns_152 = $pk_delay_ns_152"
echo "pk_peak_ma_060 = $pk_peak_ma_060"
echo "pk_peak_ma_088 = $pk_peak_ma_088"
echo "pk_peak_ma_152 = $pk_peak_ma_152"
echo "pk_sense_ua = $pk_sense_ua"
echo "pkdet_on_ua = $pkdet_on_ua"
echo "pkdet_off_ua = $pkdet_off_ua"
echo "pk_off_v = $pk_off_v"
.endc
.end
