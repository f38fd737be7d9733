* ============================================================================
* zcd.sp  common-gate zero-current detector on LX
* ============================================================================
* MA (source on LX) and MB (source on PGND, diode) share the gate VG; MB is
* fed 8 uA, MA's drain DA is loaded by 9 uA. DA rises when MA carries less
* than 9 uA (MA 4% wider than MB), i.e. when LX has risen to about -3 mV
* (about 14 mA in the 0.22 ohm NMOS): the intended early offset that pays for the comparator,
* logic and driver delays. DA drives an NMOS common-source stage, then
* ZC = AND(ZCEN, DA high). ZCEN low cuts every current, pins VG and DA low
* and drives ZC to 0 V. MA, MB and the PMOS loads are g5v0d10v5: DA follows
* LX down to -0.7 V and MA stands LX = VIN.
* blk_zcd tt: 21 uA on; turn-off estimate -1.9 mA at 0.68 mA/ns, +14.9 mA at
* 0.1 mA/ns. A start-up glitch on ZC ends 52 ns after ZCEN (blanking 62 ns).

.subckt zcd LX PGND ZCEN NB ZC VDD VSS

* ---- bias: 4 NB units (4 uA) behind a ZCEN switch into a PMOS reference ----
XU  ub NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XUS pr ZCEN ub VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* PMOS sub-units W=2 L=2 (high ro at DA), 1 uA each: reference 4, MB feed 8, MA load 9
XP0 pr pr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB vg pr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA da pr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1 m=9
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- common-gate pair: W=20 L=1 (weak inversion, high ro), separate instances ----
XMB vg vg PGND VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* MA 4% wider than MB: with the 9:8 loads, trips near LX = -3 mV
XMA da vg LX   VSS sky130_fd_pr__nfet_g5v0d10v5 W=20.8 L=1 nf=1
+ ad=6.03 as=6.03 pd=42.18 ps=42.18 nrd=0.0139 nrs=0.0139

* ---- second stage: lvt NMOS on DA against a 4 uA PMOS copy ----
XN5 o da VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP5 o pr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- output: n1 = NOT o, ZC = n1 AND ZCEN ----
XI1P n1 o VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XI1N n1 o VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* NAND2
XG1P n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XG2P n2 ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XG1N n2 n1 gm VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XG2N gm ZCEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XI3P ZC n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
XI3N ZC n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* ---- disable: ZCEN low pins the PMOS gates high, VG and DA low, o high ----
XEP zb ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XEN zb ZCEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XUPR pr ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDVG vg zb PGND VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDDA da zb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XUO o ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.ends zcd
