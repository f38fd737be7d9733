* a finger whose width is not a number
.subckt inv A Y VP VN
X0 Y A VP VP sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=3 ps=8 w=ten l=0.5
.ends inv
