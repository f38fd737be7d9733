* two drawn fingers of one device, one of them turned round, beside a third
* with another gate and a capacitor
.subckt inv A Y VP VN
X0 Y A VP VP sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=3 ps=8 w=10 l=0.5
X1 VP A Y VP sky130_fd_pr__pfet_g5v0d10v5 ad=5 pd=12 as=1 ps=4 w=10 l=0.5
X2 Y B VP VP sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=10 l=0.5
C0 Y VN 1.5f
.ends inv
