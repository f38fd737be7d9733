blk_drv_qg: gate charge of the power switches that drv drives
* Each gate is swept across the full swing in 10 ns from a source, and the
* charge it draws is integrated. Three drain cases a switch:
*   hard     the drain through 20 ohm to the other rail, so it slews across
*            the full VIN while the gate moves, as at a hard-switched edge
*            (165 mA at the end at tt, of the order of the inductor
*            current): the charge the driver's last stage moves
*   novds    the drain at the source (no Vds)
*   fullvds  the drain held at the other rail (full Vds, no slewing)
* Each charge depends on the end states only: at tt a 2.5 ns ramp gave the
* same charges within 0.1 %, and in a copy of blk_drv with meters in the
* gate leads each PG edge moved 100 to 101 pC and each NG edge 62 pC.
* VDD is not used by the switches; it stands for the corner only.

.include ../cells/pswitch.sp
.include ../cells/nswitch.sp

VDD vdd 0 {vdd}
VIN vin 0 {vin}
* PMOS: PG from VIN to 0
VP1 pg1 0 pwl(0 {vin} 1n {vin} 11n 0)
XP1 vin pg1 vin pswitch
VP2 pg2 0 pwl(0 {vin} 1n {vin} 11n 0)
XP2 vin pg2 0 pswitch
VP3 pg3 0 pwl(0 {vin} 1n {vin} 11n 0)
XP3 vin pg3 lxp pswitch
RP3 lxp 0 20
* NMOS: NG from 0 to VIN
VN1 ng1 0 pwl(0 0 1n 0 11n {vin})
XN1 0 ng1 0 nswitch
VN2 ng2 0 pwl(0 0 1n 0 11n {vin})
XN2 vin ng2 0 nswitch
VN3 ng3 0 pwl(0 0 1n 0 11n {vin})
XN3 lxn ng3 0 nswitch
RN3 lxn vin 20

.csparam vinc={vin}

.control
set num_threads=1
save i(VP1) i(VP2) i(VP3) i(VN1) i(VN2) i(VN3) v(lxp) v(lxn)
tran 10p 12n
meas tran qp1 integ i(VP1) from=0 to=12n
meas tran qp2 integ i(VP2) from=0 to=12n
meas tran qp3 integ i(VP3) from=0 to=12n
meas tran qn1 integ i(VN1) from=0 to=12n
meas tran qn2 integ i(VN2) from=0 to=12n
meas tran qn3 integ i(VN3) from=0 to=12n
* drain swing of the hard cases, start to end
meas tran lxp0 find v(lxp) at=0.5n
meas tran lxp1 find v(lxp) at=12n
meas tran lxn0 find v(lxn) at=0.5n
meas tran lxn1 find v(lxn) at=12n
let x = abs(qp3)*1e12
echo "qg_pswitch_hard_pc = $&x"
let x = abs(qp3)/vinc*1e12
echo "cg_pswitch_hard_pf = $&x"
let x = abs(qp1)*1e12
echo "qg_pswitch_novds_pc = $&x"
let x = abs(qp2)*1e12
echo "qg_pswitch_fullvds_pc = $&x"
let x = lxp1 - lxp0
echo "lx_swing_pswitch_v = $&x"
let x = abs(qn3)*1e12
echo "qg_nswitch_hard_pc = $&x"
let x = abs(qn3)/vinc*1e12
echo "cg_nswitch_hard_pf = $&x"
let x = abs(qn1)*1e12
echo "qg_nswitch_novds_pc = $&x"
let x = abs(qn2)*1e12
echo "qg_nswitch_fullvds_pc = $&x"
let x = lxn0 - lxn1
echo "lx_swing_nswitch_v = $&x"
.endc
.end
