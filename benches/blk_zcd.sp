blk_zcd: zero-current detector on the NMOS switch, two current slopes
* nswitch on (NG at VIN through 2 ohm). A bench source draws the inductor
* current out of LX: 240 mA at the start of the off-phase, falling through
* zero at 0.68 mA/ns (run 1) and 0.1 mA/ns (run 2). ZCEN rises (50 ohm, 1 ns)
* at 50 ns with the ramp. A second instance holds ZCEN low with LX at VIN;
* its ZC is loaded by 10 Mohm to VDD, a leakage stand-in that a floating
* output would follow (zc_off_disabled_v).
* t_ready_ns: from ZCEN (50 ns) to the end of the last start-up pulse of ZC
* above VDD/2 if there is one (zc_glitch = 1), else to VG - PGND entering
* and staying within 1 mV of its 100 to 110 ns mean (zc_glitch = 0).
* i_off_est: the current 8 ns after ZC (3 ns logic, 5 ns driver).
* A missing edge or an unsettled VG stops the run with an error.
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

* disabled instance, LX at VIN, ZC loaded towards VDD
Vlx2 vin lx2 0
Vmo vdd vddo 0
Xo lx2 0 0 nb zco vddo 0 zcd
Czo zco 0 2f
Rzo zco vdd 10meg

.control
set num_threads=1
save v(zc) v(vdd) v(xz.vg) v(xz.da) v(pgnd) i(Vil) i(Vmz) i(Vmo) i(Vlx2) v(zco) v(lx)
tran 0.2n 1.0u
meas tran vddv avg v(vdd) from=1n to=10n
let half = vddv/2
meas tran zc_off avg v(zc) from=20n to=49n

* blanking: ZC must be low when the shortest blanking ends
meas tran zc_blank max v(zc) from=108n to=112n
if zc_blank > 0.1
  echo "error: ZC high at the end of the blanking"
  quit 1
end

* start-up: last glitch edge, else VG settling
let vgp = v(xz.vg) - v(pgnd)
meas tran vgf avg vgp from=100n to=110n
let dvg = abs(vgp - vgf)
meas tran dvg_end find dvg at=110n
if dvg_end > 1m
  echo "error: VG not within 1 mV of its mean at 110 ns"
  quit 1
end
let tvs = -1
meas tran tvs when dvg=1m cross=last from=50n to=110n
if tvs < 0
  echo "error: VG never enters the 1 mV band"
  quit 1
end
meas tran zcgl max v(zc) from=50n to=108n
if zcgl > half
  let tgl = -1
  meas tran tgl when v(zc)=half fall=last from=50n to=110n
  if tgl < 0
    echo "error: start-up pulse on ZC without a falling edge"
    quit 1
  end
  let zc_glitch = 1
  let t_ready_ns = (tgl - 50n)*1e9
  echo "start-up: ZC pulsed high; t_ready_ns is the end of that pulse"
else
  let zc_glitch = 0
  let t_ready_ns = (tvs - 50n)*1e9
  echo "start-up: no pulse on ZC; t_ready_ns is the settling time of VG"
end
let t_settle_ns = (tvs - 50n)*1e9

* trip at 0.68 mA/ns
let tzc = -1
meas tran tzc when v(zc)=half rise=1 from=112n
if tzc < 0
  echo "error: ZC never rises at 0.68 mA/ns"
  quit 1
end
meas tran izc find i(Vil) at=$&tzc
let t8 = tzc + 8n
meas tran ioff8 find i(Vil) at=$&t8

* currents and the disabled instance
meas tran ion avg i(Vmz) from=150n to=300n
meas tran ioffd avg i(Vmo) from=100n to=300n
meas tran ioffl avg i(Vlx2) from=100n to=300n
meas tran zco_v avg v(zco) from=100n to=300n
let izc068 = izc*1000
let ioff068 = ioff8*1000
let on_ua = abs(ion)*1e6
let off_ua = (abs(ioffd) + abs(ioffl))*1e6
echo "i_zc_ma_068 = $&izc068"
echo "i_off_est_ma_068 = $&ioff068"
echo "zcd_on_ua = $&on_ua"
echo "zcd_off_ua = $&off_ua"
echo "zc_off_v = $&zc_off"
echo "zc_off_disabled_v = $&zco_v"
echo "zc_glitch = $&zc_glitch"
echo "t_ready_ns = $&t_ready_ns"
echo "t_settle_ns = $&t_settle_ns"

* trip at 0.1 mA/ns
alterparam slope=0.1
reset
tran 0.5n 3.0u
meas tran vddv2 avg v(vdd) from=1n to=10n
let half2 = vddv2/2
let tzc2 = -1
meas tran tzc2 when v(zc)=half2 rise=1 from=112n
if tzc2 < 0
  echo "error: ZC never rises at 0.1 mA/ns"
  quit 1
end
meas tran izc2 find i(Vil) at=$&tzc2
let t82 = tzc2 + 8n
meas tran ioff82 find i(Vil) at=$&t82
let izc010 = izc2*1000
let ioff010 = ioff82*1000
echo "i_zc_ma_010 = $&izc010"
echo "i_off_est_ma_010 = $&ioff010"
.endc
.end
