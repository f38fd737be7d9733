isense: phase margin of the pkdet Vds loop, switch on at 240 mA
* PG at 0, 240 mA drawn from LX by a bench source, PKEN high. The loop is opened
* at the pass device's gate (pkdet_front ports XO, amplifier output, and XG, pass
* gate) and measured by Middlebrook's double injection: a series voltage source
* and a shunt current source at the same point, T = (Tv Ti - 1)/(Tv + Ti + 2),
* which holds whatever the impedances on either side of the break.

.include ../cells/pswitch.sp
.include ../cells/pkdet.sp

VDD vdd 0 {vdd}
VIN vin 0 {vin}

* bias: a 1 uA NMOS diode, as cells/bias.sp provides
Ib vdd nb 1u
XMb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* switch on, 240 mA drawn from LX
Vpg pg 0 0
Xsw vin pg lx pswitch
Il lx 0 DC 240m

* front end of pkdet with the loop opened at the pass gate; enabled
Ven en 0 {vdd}
Venb enb 0 0
Xfe vin lx pg nb en enb xo xg rs 0 pkdet_front
* comparator input load on the sense node, as in pkdet
Xcmp rs vref2 en enb nb pk vdd 0 pkdet_cmp
Vref vref 0 0.4
Rref vref vref2 10k

* injection: V(xg) - V(xo) = Vinj; Iinj pushes current into xg
Vinj xg xo DC 0 AC 1
Iinj 0 xg DC 0 AC 0

.control
set num_threads=1
save v(xo) v(xg) i(vinj)
ac dec 40 1k 10G
let tv = -v(xo)/v(xg)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10G
let ti = i(vinj)/(1 - i(vinj))
let tv2 = ac1.tv
let tl = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = abs(tl)
let tph = 180/pi*cph(tl)
let t0db = vdb(tl)
meas ac t_dc_db find t0db at=1k
let fu = -1
meas ac fu when tmag=1 fall=1
if fu < 0
  echo "error: the loop gain never crosses unity"
  quit 1
end
meas ac phu find tph at=$&fu
let pm = 180 + phu
let ugf = fu/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "loop_dc_db = $&t_dc_db"
.endc
.end
