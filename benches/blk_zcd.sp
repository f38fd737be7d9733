blk_zcd: zero-current detector on the NMOS switch, two current slopes
* nswitch on (NG at VIN through 2 ohm). A bench source draws the inductor
* current out of LX: 240 mA at the start of the off-phase, falling through
* zero at 0.68 mA/ns (run 1) and 0.1 mA/ns (run 2). ZCEN rises (50 ohm, 1 ns)
* at 50 ns with the ramp. A second instance holds ZCEN low with LX at VIN.
* i_off_est: the current 8 ns after ZC (3 ns logic, 5 ns driver).
.include ../cells/nswitch.sp
.include ../cells/zcd.sp
.include ../cells/bias.sp

VDD vdd 0 {vdd}
VIN vin 0 {vin}
IB  vdd ibias 1u
Vact act 0 {vdd}
Xb ibias act nb vdd 0 bias

* power stage: NG held at VIN, PGND bond 1 nH 50 mohm
Vng ng_s 0 {vin}
Rng ng_s ng 2
Xn lx ng pgnd nswitch
Lpg pgnd pg1 1n
Rpg pg1 0 0.05
.param slope=0.68
Vil lx lxi 0
IL lxi 0 PWL(0 0.24 50n 0.24 {50n+500n/slope} -0.26)
* (falls by slope mA/ns from 50 ns: 240 mA to -260 mA)

Vzc zc_s 0 PULSE(0 {vdd} 50n 1n 1n 10u 20u)
Rzc zc_s zcen 50
Czc zcen 0 2f
Vmz vdd vddz 0
Xz lx pgnd zcen nb zc vddz 0 zcd
Czcl zc 0 2f

* disabled instance, LX at VIN
Vlx2 vin lx2 0
Vmo vdd vddo 0
Xo lx2 0 0 nb zco vddo 0 zcd
Czo zco 0 2f

.control
set num_threads=1
save v(zc) v(vdd) v(xz.vg) v(xz.da) v(pgnd) i(Vil) i(Vmz) i(Vmo) i(Vlx2) v(zco) v(lx)
tran 0.2n 1.0u
meas tran vddv avg v(vdd) from=1n to=10n
let half = vddv/2
meas tran zc_off avg v(zc) from=20n to=49n
meas tran tzc when v(zc)=half rise=1 from=112n
meas tran izc find i(Vil) when v(zc)=half rise=1 from=112n
meas tran zc_blank max v(zc) from=108n to=112n
let t8 = tzc + 8n
meas tran ioff8 find i(Vil) at=t8
meas tran ion avg i(Vmz) from=150n to=300n
let vgp = v(xz.vg) - v(pgnd)
meas tran vgf avg vgp from=100n to=110n
let vlo = vgf - 1m
let vhi = vgf + 1m
meas tran tvg when vgp=vlo rise=1 from=50n
meas tran vgmax max vgp from=50n to=110n
let tset = tvg
if vgmax > vhi
  meas tran tvg2 when vgp=vhi fall=last from=50n to=110n
  let tset = tvg2
end
meas tran zcgl max v(zc) from=50n to=112n
if zcgl > half
  meas tran tgl when v(zc)=half fall=last from=50n to=112n
  if tgl > tset
    let tset = tgl
  end
end
if zc_blank > 0.1
  echo "ERROR: ZC high at the end of the blanking"
end
meas tran ioffd avg i(Vmo) from=100n to=300n
meas tran ioffl avg i(Vlx2) from=100n to=300n
meas tran zco_v avg v(zco) from=100n to=300n
let izc068 = izc*1000
let ioff068 = ioff8*1000
let on_ua = abs(ion)*1e6
let off_ua = (abs(ioffd) + abs(ioffl))*1e6
let tset_ns = (tset - 50n)*1e9
echo "i_zc_ma_068 = $&izc068"
echo "i_off_est_ma_068 = $&ioff068"
echo "zcd_on_ua = $&on_ua"
echo "zcd_off_ua = $&off_ua"
echo "zc_off_v = $&zc_off"
echo "zc_off_disabled_v = $&zco_v"
echo "t_settle_ns = $&tset_ns"
wrdata /tmp/scratch/cmp/scratch/z.txt v(zc) v(xz.vg) v(xz.da) v(lx)
alterparam slope=0.1
reset
tran 0.5n 3.0u
meas tran vddv2 avg v(vdd) from=1n to=10n
let half2 = vddv2/2
meas tran izc2 find i(Vil) when v(zc)=half2 rise=1 from=112n
meas tran tzc2 when v(zc)=half2 rise=1 from=112n
let t82 = tzc2 + 8n
meas tran ioff82 find i(Vil) at=t82
let izc010 = izc2*1000
let ioff010 = ioff82*1000
echo "i_zc_ma_010 = $&izc010"
echo "i_off_est_ma_010 = $&ioff010"
.endc
.end
