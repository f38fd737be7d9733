blk_drv: a bench deck as benches/blk_drv.sp is written
* comment line
.include ../cells/drv.sp
.include ../cells/pswitch.sp
.include board.sp
VDD vdd 0 {vdd}
Xdrv vin_d vdd_d 0 pgndp pon non pg ng drv
.control
tran 10p 1150n 0 0.2n
echo "deadtime_pn_ns = $&dpn1"
.endc
.end
