blk_drv_novdd: gate drivers with VDD absent, returning or failing; both switches must stay off
* Case A: VDD held at 0 V through 1 ohm, PON = NON = 0, VIN ramped from 0 to
* {vin} in 50 us, then held.
* Case B: VDD and VIN up, PON high (PMOS on), then VDD falls to 0 V in 1 us
* at 20 us; the logic that drives PON loses its supply with it.
* Cases C and D: VIN at {vin} throughout, VDD at 0 V, then up over 100 us
* (5 to 105 us), held, and down over 100 us (125 to 225 us); the logic's
* outputs stay low (EN low). Before VDD rises one level shifter's latch is set
* in its switch-on state: PON's in C, NON's in D.
* LX of each case goes to a 1.5 V output through 10 ohm.

.include ../cells/drv.sp
.include ../cells/pswitch.sp
.include ../cells/nswitch.sp
.include ../cells/decap.sp

* ---- case A
VINA vina 0 pwl(0 0 50u {vin} 235u {vin})
Rva  vina vinpa 0.1
VDDA vdda 0 0
Rdda vdda vddpa 1
Cdda vddpa 0 1u
Rgba pgnda 0 50m
* logic low inputs from buf_2 cells on the absent VDD
Xbpa 0 0 0 vddpa vddpa pona sky130_fd_sc_hd__buf_2
Xbna 0 0 0 vddpa vddpa nona sky130_fd_sc_hd__buf_2
* driver's own VIN pin current
Vmia vinpa vina_d 0
XdrvA vina_d vddpa 0 pgnda pona nona pga nga drv
XpsA  vinpa pga lxa pswitch
XnsA  lxa nga pgnda nswitch
XdcA  vinpa pgnda decap
Rlxa  lxa vo 10

* ---- case B
VIN vin 0 {vin}
Rvb  vin vinpb 0.1
VDD vdd 0 pwl(0 {vdd} 20u {vdd} 21u 0)
Rddb vdd vddpb 1
Cddb vddpb 0 100n
Rgbb pgndb 0 50m
* PON high from a buf_2 whose input and supply are the falling VDD; NON low
Rpab vddpb pab 50
Xbpb pab 0 0 vddpb vddpb ponb sky130_fd_sc_hd__buf_2
Xbnb 0 0 0 vddpb vddpb nonb sky130_fd_sc_hd__buf_2
XdrvB vinpb vddpb 0 pgndb ponb nonb pgb ngb drv
XpsB  vinpb pgb lxb pswitch
XnsB  lxb ngb pgndb nswitch
XdcB  vinpb pgndb decap
Rlxb  lxb vo 10

* ---- cases C and D: VDD returns slowly after VIN, and fails slowly
VDDR vddr 0 pwl(0 0 5u 0 105u {vdd} 125u {vdd} 225u 0 235u 0)
Rvc  vin vinpc 0.1
Rddc vddr vddpc 1
Cddc vddpc 0 100n
Rgc  pgndc 0 50m
Xbpc 0 0 0 vddpc vddpc ponc sky130_fd_sc_hd__buf_2
Xbnc 0 0 0 vddpc vddpc nonc sky130_fd_sc_hd__buf_2
* driver's own pin currents, case C
Vmic vinpc vinc_d 0
Vmdc vddpc vddc_d 0
XdrvC vinc_d vddc_d 0 pgndc ponc nonc pgc ngc drv
XpsC  vinpc pgc lxc pswitch
XnsC  lxc ngc pgndc nswitch
XdcC  vinpc pgndc decap
Rlxc  lxc vo 10
Rvd  vin vind 0.1
Rddd vddr vddpd 1
Cddd vddpd 0 100n
Rgd  pgndd 0 50m
Xbpd 0 0 0 vddpd vddpd pond sky130_fd_sc_hd__buf_2
Xbnd 0 0 0 vddpd vddpd nond sky130_fd_sc_hd__buf_2
XdrvD vind vddpd 0 pgndd pond nond pgd ngd drv
XpsD  vind pgd lxd pswitch
XnsD  lxd ngd pgndd nswitch
XdcD  vind pgndd decap
Rlxd  lxd vo 10

* output held at 1.5 V
VO vo 0 1.5

* each latch set in its switch-on state (OUT at VIN) before VDD rises
.ic v(xdrvc.lp)={vin} v(xdrvc.lpb)=0 v(xdrvd.ln)={vin} v(xdrvd.lnb)=0

* ramp time at which VIN passes 1.5 V, and the corner's VDD, for the control section
.csparam t15={50u*1.5/vin}
.csparam vddc={vdd}

* Gear integration: trapezoidal stalls at the ss corners on the ringing of the bond wires
.options method=gear

.control
set num_threads=1
save v(vinpa) v(pga) v(nga) v(pgnda) v(vinpb) v(pgb) v(ngb) v(pgndb)
+ v(vinpc) v(pgc) v(ngc) v(pgndc) v(vind) v(pgd) v(ngd) v(pgndd) v(vddpc)
+ v(xdrvc.vf) v(xdrvc.lp) v(xdrvd.ln) i(Vmia) i(Vmic) i(Vmdc)
tran 20n 235u 0 50n
let vgpa = v(vinpa) - v(pga)
let vgna = v(nga) - v(pgnda)
let vgpb = v(vinpb) - v(pgb)
let vgnb = v(ngb) - v(pgndb)
let vgpc = v(vinpc) - v(pgc)
let vgnc = v(ngc) - v(pgndc)
let vgpd = v(vind) - v(pgd)
let vgnd = v(ngd) - v(pgndd)
* case A: during the ramp, and once VIN has settled
meas tran pa_r max vgpa from=0 to=50u
meas tran na_r max vgna from=0 to=50u
meas tran pa_h max vgpa from=$&t15 to=50u
meas tran na_h max vgna from=$&t15 to=50u
meas tran pa_s max vgpa from=50u to=60u
meas tran na_s max vgna from=50u to=60u
* case B: PMOS on before the loss, both off 5 us after VDD has gone
meas tran pb_on min vgpb from=15u to=20u
meas tran pb_l max vgpb from=26u to=60u
meas tran nb_l max vgnb from=26u to=60u
* cases C and D: either switch over the whole VDD return and failure
meas tran pc_x max vgpc
meas tran nc_x max vgnc
meas tran pd_x max vgpd
meas tran nd_x max vgnd
let vr = pa_r
if na_r > vr
  let vr = na_r
end
let vh = pa_h
if na_h > vh
  let vh = na_h
end
let vs = pa_s
if na_s > vs
  let vs = na_s
end
let vl = pb_l
if nb_l > vl
  let vl = nb_l
end
let vx = pc_x
foreach x $&nc_x $&pd_x $&nd_x
  if $x > vx
    let vx = $x
  end
end
echo "vgs_on_max_v = $&vs"
echo "vgs_ramp_max_v = $&vr"
* the same over the part of the ramp with VIN above 1.5 V, where the driver has headroom
echo "vgs_ramp_hi_max_v = $&vh"
echo "vgs_pon_before_loss_v = $&pb_on"
echo "vgs_vddloss_v = $&vl"
echo "vgs_vddramp_max_v = $&vx"

* VDD at which the forced latch is set back by its input pair (C), and at
* which the detector opens and shuts the go gates' feet
let half = vddc/2
let gvf = v(xdrvc.vf) - 0.5*v(vddpc)
let glp = v(xdrvc.lp) - v(vinpc)/2
meas tran t_set when glp=0 fall=1 from=5u
meas tran t_up when gvf=0 rise=1 from=5u
meas tran t_dn when gvf=0 fall=1 from=125u
meas tran v_set find v(vddpc) at=$&t_set
meas tran v_up find v(vddpc) at=$&t_up
meas tran v_dn find v(vddpc) at=$&t_dn
echo "latch_set_vdd_v = $&v_set"
echo "vgood_rise_v = $&v_up"
echo "vgood_fall_v = $&v_dn"
let x = v_dn - v_set
echo "vgood_margin_v = $&x"

* driver pin currents with both switches off: VIN with VDD absent (A) and
* with VDD up (C), VDD with VDD up (C)
meas tran ia avg i(Vmia) from=55u to=60u
meas tran ic avg i(Vmic) from=110u to=125u
meas tran idc avg i(Vmdc) from=110u to=125u
let x = abs(ia)*1e6
echo "iq_vin_novdd_ua = $&x"
let x = abs(ic)*1e6
echo "iq_vin_ua = $&x"
let x = abs(idc)*1e6
echo "iq_vdd_ua = $&x"
.endc
.end
