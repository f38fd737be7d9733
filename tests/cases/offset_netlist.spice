* two pair devices of the sense loop, two units of a matched group, a
* comparator device, and a device of another block that must be left out
.subckt pkdet_front VIN LX PG NB EN ENB XO XG RS VSS
XM3 vg vg LX VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 XO vg rd VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 m=4
XMF_1 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XMF_2 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
.ends pkdet_front
.subckt pkdet_cmp INP INN EN ENB NB OUT VDD VSS
XMPA da INP tail tail sky130_fd_pr__pfet_01v8 W=16 L=4
.ends pkdet_cmp
.subckt other A B
XN1 A B 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
.ends other
