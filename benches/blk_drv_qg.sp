blk_drv_qg: gate charge of the power switches that drv drives
* Each gate is swept across the full swing in 10 ns from a source, with the
* switch's drain either at its source (no Vds) or at the other rail (full Vds,
* the Miller charge of a hard-switched edge), and the charge is integrated.
* VDD is not used by the switches; it stands for the corner only.

.include ../cells/pswitch.sp
.include ../cells/nswitch.sp

VDD vdd 0 {vdd}
VIN vin 0 {vin}
* PMOS: PG from VIN to 0; LX at VIN, then LX at 0
VP1 pg1 0 pwl(0 {vin} 1n {vin} 11n 0)
XP1 vin pg1 vin pswitch
VP2 pg2 0 pwl(0 {vin} 1n {vin} 11n 0)
XP2 vin pg2 0 pswitch
* NMOS: NG from 0 to VIN; LX at 0, then LX at VIN
VN1 ng1 0 pwl(0 0 1n 0 11n {vin})
XN1 0 ng1 0 nswitch
VN2 ng2 0 pwl(0 0 1n 0 11n {vin})
XN2 vin ng2 0 nswitch

.control
set num_threads=1
save i(VP1) i(VP2) i(VN1) i(VN2)
tran 10p 12n
meas tran qp1 integ i(VP1) from=0 to=12n
meas tran qp2 integ i(VP2) from=0 to=12n
meas tran qn1 integ i(VN1) from=0 to=12n
meas tran qn2 integ i(VN2) from=0 to=12n
let x = abs(qp1)*1e12
echo "qg_pswitch_novds_pc = $&x"
let x = abs(qp2)*1e12
echo "qg_pswitch_vds_pc = $&x"
let x = abs(qn1)*1e12
echo "qg_nswitch_novds_pc = $&x"
let x = abs(qn2)*1e12
echo "qg_nswitch_vds_pc = $&x"
.endc
.end
