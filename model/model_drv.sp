model_drv: driver delays, dead times and gate energy for the model
* ============================================================================
* model_drv.sp  driver delays, dead times and gate energy
* ============================================================================
* The driver with both switch arrays and the decoupling block on the board's
* VIN and PGND network. PON and NON come from 50 ohm with 1 ns edges. A bench
* current source out of LX stands in for the inductor: 240 mA at each PMOS
* to NMOS hand-over (pn), 5 mA at the NMOS to PMOS one (np).
* Sequence (ns): idle to 100, PON up 100, pn 300, np 400, pn 500, NON down
* 600 (idle). A switch is on while its gate drive exceeds 0.5 V.

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* supplies: VIN source 0.1 ohm, 4.7 uF, 1 nH and 50 mohm bond; VDD 1 ohm, 1 uF
VSUP  vsup  0     {vin}
Rvs   vsup  vbrd  0.1
Cvb   vbrd  0     4.7u
Lvb   vbrd  vbw   1n
Rvb   vbw   vinp  0.05
VDD   vdds  0     {vdd}
Rdd   vdds  vddp  1
Cdd   vddp  0     1u

* PGND bond
Lgb   pgndp pgw   1n
Rgb   pgw   0     0.05

* driver pin meters
Vmv   vinp  vin_d 0
Vmd   vddp  vdd_d 0

* commands
Vpon pon_s 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
Vnon non_s 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Rpon pon_s pon 50
Rnon non_s non 50

* device under test and its loads
Xdrv vin_d vdd_d 0 pgndp pon non pg ng drv
Xps  vinp pg lx pswitch
Xns  lx ng pgndp nswitch
Xdc  vinp pgndp decap

* inductor stand-in, with a DC path to a 1.5 V output
Rlx  lx vo 10k
VO   vo 0 1.5
Ilx  lx 0 pwl(0 0 100n 0 250n 240m 300n 240m 400n 5m 500n 240m 600n 5m 610n 0)

.csparam vddc={vdd}

* Gear integration: trapezoidal stalls at the ss corners on the bond ringing
.options method=gear

.control
set num_threads=1
save v(vinp) v(pgndp) v(pg) v(ng) v(pon) v(non) i(Vmv) i(Vmd)
tran 10p 650n 0 0.2n
let vgp = v(vinp) - v(pg)
let vgn = v(ng) - v(pgndp)
let vh = vddc/2
let pdrv = v(vinp)*i(Vmv)
let pdd = vddc*i(Vmd)

* command edges
let c1 = -1
let c2 = -1
let c3 = -1
let c4 = -1
let c5 = -1
let c6 = -1
meas tran c1 when v(pon)=vh rise=1 from=90n to=140n
meas tran c2 when v(pon)=vh fall=1 from=290n to=340n
meas tran c3 when v(non)=vh fall=1 from=390n to=440n
meas tran c4 when v(pon)=vh fall=1 from=490n to=540n
meas tran c5 when v(non)=vh fall=1 from=590n to=640n

* switch edges
let pon1 = -1
let poff1 = -1
let non1 = -1
let noff1 = -1
let pon2 = -1
let poff2 = -1
let non2 = -1
let noff2 = -1
meas tran pon1 when vgp=0.5 rise=1 from=100n to=150n
meas tran poff1 when vgp=0.5 fall=1 from=300n to=350n
meas tran non1 when vgn=0.5 rise=1 from=300n to=350n
meas tran noff1 when vgn=0.5 fall=1 from=400n to=450n
meas tran pon2 when vgp=0.5 rise=1 from=400n to=450n
meas tran poff2 when vgp=0.5 fall=1 from=500n to=550n
meas tran non2 when vgn=0.5 rise=1 from=500n to=550n
meas tran noff2 when vgn=0.5 fall=1 from=600n to=650n
let found = c1*c2*c3*c4*c5*pon1*poff1*non1*noff1*pon2*poff2*non2*noff2
if found <= 0
  echo "error: a command or a gate edge was not found"
  quit 1
end

* gate energy: two whole cycles, 90 to 640 ns, less the idle draw
meas tran pidle avg pdrv from=20n to=90n
meas tran didle avg pdd from=20n to=90n
meas tran ecyc integ pdrv from=90n to=640n
meas tran dcyc integ pdd from=90n to=640n
let egv = (ecyc - pidle*550n)/2
let egd = (dcyc - didle*550n)/2

let x = (pon1 - c1)*1e9
echo "pon_to_pmos_on_ns = $&x"
let x = (poff1 + poff2 - c2 - c4)*0.5e9
echo "pon_to_pmos_off_ns = $&x"
let x = (noff1 + noff2 - c3 - c5)*0.5e9
echo "non_to_nmos_off_ns = $&x"
let x = (non1 + non2 - poff1 - poff2)*0.5e9
echo "deadtime_pn_ns = $&x"
let x = (pon2 - noff1)*1e9
echo "deadtime_np_ns = $&x"
let x = egv*1e9
echo "gate_vin_nj = $&x"
let x = egd*1e9
echo "gate_vdd_nj = $&x"
.endc
.end
