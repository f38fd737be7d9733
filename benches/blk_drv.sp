blk_drv: gate drivers into the power switches, dead time, delay, edges, quiescent, gate energy
* The driver with both switch arrays and the decoupling block, VIN at the
* corner or pinned by a row (the level shifters' worst case is VIN 3.6 V with
* VDD 1.62 V). PON and NON come from sky130_fd_sc_hd__buf_2 cells. LX carries a bench current
* source standing in for the inductor: 240 mA out of LX at each PMOS-to-NMOS
* hand-over (pn), 5 mA at each NMOS-to-PMOS hand-over (np).
* Sequence (ns): idle 0-200, PON up 200, pn 600, np 700, pn 800, np 900,
* pn 1000, NON down 1100 (idle).

.include ../cells/drv.sp
.include ../cells/pswitch.sp
.include ../cells/nswitch.sp
.include ../cells/decap.sp

* supplies
VDD vdd 0 {vdd}
VIN vin 0 {vin}
* VIN: board source 0.1 ohm, 4.7 uF (5 mohm ESR) and 100 nF, bond wire 1 nH + 50 mohm
Rvs  vin   vbrd 0.1
Cb1  vbrd  cb1  4.7u
Rb1  cb1   0    5m
Cb2  vbrd  cb2  100n
Rb2  cb2   0    20m
Lvb  vbrd  vbw  1n
Rvb  vbw   vinp 50m
* PGND bond wire 1 nH + 50 mohm
Lgb  pgndp pgw  1n
Rgb  pgw   0    50m
* VDD through 1 ohm with 1 uF
Rdd  vdd   vddp 1
Cdd  vddp  0    1u
* logic supply for the bench's own kit cells, apart from the measured VDD pin
VDDL vddl 0 {vdd}

* pin current meters of the driver alone
Vmv  vinp  vin_d 0
Vmd  vddp  vdd_d 0

* bench logic pulses, 50 ohm and 1 ns edges, into buf_2 cells
Vpa pa 0 pwl(0 0 200n 0 201n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 800n {vdd} 801n 0
+ 900n 0 901n {vdd} 1000n {vdd} 1001n 0)
Vna na 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 900n {vdd} 901n 0
+ 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
Rpa pa pai 50
Rna na nai 50
Xbp pai 0 0 vddl vddl pon sky130_fd_sc_hd__buf_2
Xbn nai 0 0 vddl vddl non sky130_fd_sc_hd__buf_2

* device under test and its loads
Xdrv vin_d vdd_d 0 pgndp pon non pg ng drv
Xps  vinp pg lx pswitch
Xns  lx ng pgndp nswitch
Xdc  vinp pgndp decap
* inductor stand-in: current out of LX, and its DC path to the 1.5 V output in idle
Rlx lx vo 10k
VO  vo 0 1.5
Ilx lx 0 pwl(0 0 200n 0 400n 240m 600n 240m 700n 5m 800n 240m 900n 5m 1000n 240m 1100n 5m 1110n 0)

* corner values into the control section
.csparam vddc={vdd}
.csparam vinc={vin}

* Gear integration: trapezoidal stalls at the ss corners on the ringing of the bond wires
.options method=gear

.control
set num_threads=1
save v(vinp) v(pgndp) v(pg) v(ng) v(pon) v(non) i(Vmv) i(Vmd)
tran 10p 1150n 0 0.2n
let vgp = v(vinp) - v(pg)
let vgn = v(ng) - v(pgndp)
let vh = vddc/2
let gh = vinc/2
let g9 = 0.9*vinc
let g1 = 0.1*vinc
let pdrv = v(vinp)*i(Vmv) + vddc*i(Vmd)
let idrv = i(Vmv) + i(Vmd)

* dead time, PMOS to NMOS (pn), edges at 600, 800, 1000 ns
meas tran pf1 when vgp=0.5 fall=1 from=600n to=640n
meas tran nr1 when vgn=0.5 rise=1 from=600n to=640n
meas tran pf2 when vgp=0.5 fall=1 from=800n to=840n
meas tran nr2 when vgn=0.5 rise=1 from=800n to=840n
meas tran pf3 when vgp=0.5 fall=1 from=1000n to=1040n
meas tran nr3 when vgn=0.5 rise=1 from=1000n to=1040n
* dead time, NMOS to PMOS (np), edges at 700, 900 ns
meas tran nf1 when vgn=0.5 fall=1 from=700n to=740n
meas tran pr1 when vgp=0.5 rise=1 from=700n to=740n
meas tran nf2 when vgn=0.5 fall=1 from=900n to=940n
meas tran pr2 when vgp=0.5 rise=1 from=900n to=940n
let dpn1 = (nr1 - pf1)*1e9
let dpn2 = (nr2 - pf2)*1e9
let dpn3 = (nr3 - pf3)*1e9
let dnp1 = (pr1 - nf1)*1e9
let dnp2 = (pr2 - nf2)*1e9
* PON to PG, 50% to 50%: PON up from idle (200), PON down (600, 800, 1000), PON up at np (700, 900)
meas tran tp1 trig v(pon) val=vh rise=1 td=199n targ v(pg) val=gh fall=1 td=199n
meas tran tp2 trig v(pon) val=vh fall=1 td=599n targ v(pg) val=gh rise=1 td=599n
meas tran tp3 trig v(pon) val=vh rise=1 td=699n targ v(pg) val=gh fall=1 td=699n
meas tran tp4 trig v(pon) val=vh fall=1 td=799n targ v(pg) val=gh rise=1 td=799n
meas tran tp5 trig v(pon) val=vh rise=1 td=899n targ v(pg) val=gh fall=1 td=899n
meas tran tp6 trig v(pon) val=vh fall=1 td=999n targ v(pg) val=gh rise=1 td=999n
let tpp = tp1
if tp2 > tpp
  let tpp = tp2
end
if tp3 > tpp
  let tpp = tp3
end
if tp4 > tpp
  let tpp = tp4
end
if tp5 > tpp
  let tpp = tp5
end
if tp6 > tpp
  let tpp = tp6
end
* NON to NG: up at 600, 800, 1000 (pn), down at 700, 900 (np), 1100 (idle)
meas tran tn1 trig v(non) val=vh rise=1 td=599n targ v(ng) val=gh rise=1 td=599n
meas tran tn2 trig v(non) val=vh fall=1 td=699n targ v(ng) val=gh fall=1 td=699n
meas tran tn3 trig v(non) val=vh rise=1 td=799n targ v(ng) val=gh rise=1 td=799n
meas tran tn4 trig v(non) val=vh fall=1 td=899n targ v(ng) val=gh fall=1 td=899n
meas tran tn5 trig v(non) val=vh rise=1 td=999n targ v(ng) val=gh rise=1 td=999n
meas tran tn6 trig v(non) val=vh fall=1 td=1099n targ v(ng) val=gh fall=1 td=1099n
let tnn = tn1
if tn2 > tnn
  let tnn = tn2
end
if tn3 > tnn
  let tnn = tn3
end
if tn4 > tnn
  let tnn = tn4
end
if tn5 > tnn
  let tnn = tn5
end
if tn6 > tnn
  let tnn = tn6
end

* edges 10-90% of the gate drive (PG against the VIN pin, NG against the PGND pin),
* the slowest of each kind; the 10% point is the last crossing before the 90% point,
* so the pin ringing after an edge is not counted
meas tran pgfh1 when vgp=g9 rise=1 from=199n to=239n
meas tran pgfl1 when vgp=g1 rise=last from=199n to=$&pgfh1
let pgf1 = pgfh1 - pgfl1
meas tran pgfh2 when vgp=g9 rise=1 from=699n to=739n
meas tran pgfl2 when vgp=g1 rise=last from=699n to=$&pgfh2
let pgf2 = pgfh2 - pgfl2
meas tran pgfh3 when vgp=g9 rise=1 from=899n to=939n
meas tran pgfl3 when vgp=g1 rise=last from=899n to=$&pgfh3
let pgf3 = pgfh3 - pgfl3
let pgf = pgf1
if pgf2 > pgf
  let pgf = pgf2
end
if pgf3 > pgf
  let pgf = pgf3
end
meas tran pgrh1 when vgp=g1 fall=1 from=599n to=639n
meas tran pgrl1 when vgp=g9 fall=last from=599n to=$&pgrh1
let pgr1 = pgrh1 - pgrl1
meas tran pgrh2 when vgp=g1 fall=1 from=799n to=839n
meas tran pgrl2 when vgp=g9 fall=last from=799n to=$&pgrh2
let pgr2 = pgrh2 - pgrl2
meas tran pgrh3 when vgp=g1 fall=1 from=999n to=1039n
meas tran pgrl3 when vgp=g9 fall=last from=999n to=$&pgrh3
let pgr3 = pgrh3 - pgrl3
let pgr = pgr1
if pgr2 > pgr
  let pgr = pgr2
end
if pgr3 > pgr
  let pgr = pgr3
end
meas tran ngrh1 when vgn=g9 rise=1 from=599n to=639n
meas tran ngrl1 when vgn=g1 rise=last from=599n to=$&ngrh1
let ngr1 = ngrh1 - ngrl1
meas tran ngrh2 when vgn=g9 rise=1 from=799n to=839n
meas tran ngrl2 when vgn=g1 rise=last from=799n to=$&ngrh2
let ngr2 = ngrh2 - ngrl2
meas tran ngrh3 when vgn=g9 rise=1 from=999n to=1039n
meas tran ngrl3 when vgn=g1 rise=last from=999n to=$&ngrh3
let ngr3 = ngrh3 - ngrl3
let ngr = ngr1
if ngr2 > ngr
  let ngr = ngr2
end
if ngr3 > ngr
  let ngr = ngr3
end
meas tran ngfh1 when vgn=g1 fall=1 from=699n to=739n
meas tran ngfl1 when vgn=g9 fall=last from=699n to=$&ngfh1
let ngf1 = ngfh1 - ngfl1
meas tran ngfh2 when vgn=g1 fall=1 from=899n to=939n
meas tran ngfl2 when vgn=g9 fall=last from=899n to=$&ngfh2
let ngf2 = ngfh2 - ngfl2
meas tran ngfh3 when vgn=g1 fall=1 from=1099n to=1139n
meas tran ngfl3 when vgn=g9 fall=last from=1099n to=$&ngfh3
let ngf3 = ngfh3 - ngfl3
let ngf = ngf1
if ngf2 > ngf
  let ngf = ngf2
end
if ngf3 > ngf
  let ngf = ngf3
end

* VIN pin against the corner's VIN over the switching: droop, overshoot, and
* the ringing left from 20 ns after each gate edge (command + 30 ns) to the
* next command, peak to peak
meas tran vin_lo min v(vinp) from=190n to=1150n
meas tran vin_hi max v(vinp) from=190n to=1150n
let ring = 0
foreach te 200 600 700 800 900 1000 1100
  let t1 = $te*1e-9 + 30n
  let t2 = $te*1e-9 + 95n
  meas tran rlo min v(vinp) from=$&t1 to=$&t2
  meas tran rhi max v(vinp) from=$&t1 to=$&t2
  if rhi - rlo > ring
    let ring = rhi - rlo
  end
end

* static currents of the driver (VIN and VDD pins): both off, then PMOS on
meas tran ioff avg idrv from=100n to=190n
meas tran ipon avg idrv from=500n to=590n
* energy of one full cycle (np at 700 to np at 900)
meas tran egate integ pdrv from=690n to=890n

* off gate's largest drive while the other switch is on, up to the next
* command: LX swings across the off switch's gate-drain capacitance
let w2 = 695n
meas tran offp1 max vgp from=$&nr1 to=$&w2
let w2 = 895n
meas tran offp2 max vgp from=$&nr2 to=$&w2
let w2 = 1095n
meas tran offp3 max vgp from=$&nr3 to=$&w2
let w2 = 795n
meas tran offn1 max vgn from=$&pr1 to=$&w2
let w2 = 995n
meas tran offn2 max vgn from=$&pr2 to=$&w2

* every hand-over; a dead time stands only if the outgoing gate stays below
* the on level while the other switch is on
let rebound = 0
foreach x $&offp1 $&offp2 $&offp3 $&offn1 $&offn2
  if $x > 0.5
    let rebound = 1
  end
end
if rebound = 0
  echo "deadtime_pn_ns = $&dpn1"
  echo "deadtime_pn_ns = $&dpn2"
  echo "deadtime_pn_ns = $&dpn3"
  echo "deadtime_np_ns = $&dnp1"
  echo "deadtime_np_ns = $&dnp2"
else
  echo "blk_drv: an off gate went back above 0.5 V while the other switch was on"
end
echo "off_gate_v = $&offp1"
echo "off_gate_v = $&offp2"
echo "off_gate_v = $&offp3"
echo "off_gate_v = $&offn1"
echo "off_gate_v = $&offn2"
let x = tpp*1e9
echo "tpd_pon_pg_ns = $&x"
* the same delay by kind of edge: PON up from idle, PON down (pn), PON up at np
* (the last includes the NMOS turn-off and the dead time)
let x = tp1*1e9
echo "tpd_pon_pg_idle_ns = $&x"
let x = tp2
if tp4 > x
  let x = tp4
end
if tp6 > x
  let x = tp6
end
let x = x*1e9
echo "tpd_pon_pg_pn_ns = $&x"
let x = tp3
if tp5 > x
  let x = tp5
end
let x = x*1e9
echo "tpd_pon_pg_np_ns = $&x"
let x = tnn*1e9
echo "tpd_non_ng_ns = $&x"
let x = pgf*1e9
echo "pg_fall_ns = $&x"
let x = pgr*1e9
echo "pg_rise_ns = $&x"
let x = ngr*1e9
echo "ng_rise_ns = $&x"
let x = ngf*1e9
echo "ng_fall_ns = $&x"
let x = abs(ioff)*1e6
echo "iq_off_ua = $&x"
let x = abs(ipon)*1e6
echo "iq_pon_ua = $&x"
let x = egate*1e9
echo "e_gate_nj = $&x"
let x = vinc - vin_lo
echo "vin_droop_v = $&x"
let x = vin_hi - vinc
echo "vin_overshoot_v = $&x"
let x = ring*1e3
echo "vin_ring_mv = $&x"
.endc
.end
