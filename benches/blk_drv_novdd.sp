blk_drv_novdd: gate drivers with VDD absent, both switches must stay off
* Case A: VDD held at 0 V through 1 ohm, PON = NON = 0, VIN ramped from 0 to
* {vin} in 50 us, then held 10 us.
* Case B: VDD and VIN up, PON high (PMOS on), then VDD falls to 0 V in 1 us
* at 20 us; the logic that drives PON loses its supply with it.
* LX of each case goes to a 1.5 V output through 10 ohm.

.include ../cells/drv.sp
.include ../cells/pswitch.sp
.include ../cells/nswitch.sp
.include ../cells/decap.sp

* ---- case A
VINA vina 0 pwl(0 0 50u {vin} 60u {vin})
Rva  vina vinpa 0.1
VDDA vdda 0 0
Rdda vdda vddpa 1
Cdda vddpa 0 1u
Rgba pgnda 0 50m
* logic low inputs from buf_2 cells on the absent VDD
Xbpa 0 0 0 vddpa vddpa pona sky130_fd_sc_hd__buf_2
Xbna 0 0 0 vddpa vddpa nona sky130_fd_sc_hd__buf_2
XdrvA vinpa vddpa 0 pgnda pona nona pga nga drv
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

* output held at 1.5 V
VO vo 0 1.5

* ramp time at which VIN passes 1.5 V, for the control section
.csparam t15={50u*1.5/vin}

* Gear integration: trapezoidal stalls at the ss corners on the ringing of the bond wires
.options method=gear

.control
set num_threads=1
save v(vinpa) v(pga) v(nga) v(pgnda) v(vinpb) v(pgb) v(ngb) v(pgndb)
tran 10n 60u 0 50n
let vgpa = v(vinpa) - v(pga)
let vgna = v(nga) - v(pgnda)
let vgpb = v(vinpb) - v(pgb)
let vgnb = v(ngb) - v(pgndb)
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
echo "vgs_on_max_v = $&vs"
echo "vgs_ramp_max_v = $&vr"
* the same over the part of the ramp with VIN above 1.5 V, where the driver has headroom
echo "vgs_ramp_hi_max_v = $&vh"
echo "vgs_pon_before_loss_v = $&pb_on"
echo "vgs_vddloss_v = $&vl"
.endc
.end
