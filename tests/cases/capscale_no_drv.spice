* cells of a bench: a block before the driver, the driver, a block after
.subckt pswitch VIN PG LX
Cpg PG 0 0.1p
XP LX PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=2000
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
.ends pswitch
* drv
.SUBCKT drv_sch VIN VDD VSS PGND PON NON PG NG
X0 NG n2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=1.45 pd=10.29 as=1.54667 ps=10.976 m=30
R1 n1 n2 1.5k
Cw0 NG PG 1.5f
Cw1 NG PGND 2e-15
cw2 PG VIN 0.3p
Cw3 n1 VSS 0.3pF
Cw4 n2 VSS
+ 4e-16
Cw5 pgl VIN 250a $ atto
.ends drv
Ctop PG 0 1p
.subckt nswitch LX NG PGND
Cng NG 0 0.1p
.ends nswitch
