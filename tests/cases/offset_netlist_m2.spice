* the units XMF_1 and XMF_2 of offset_netlist.spice as one device with m=2,
* which the simulator gives one mismatch draw
.subckt pkdet_front VIN LX PG NB EN ENB XO XG RS VSS
XMF rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 m=2
.ends pkdet_front
