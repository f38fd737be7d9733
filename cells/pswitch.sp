* ============================================================================
* pswitch.sp  high-side g5v0d10v5 PMOS power switch array
* ============================================================================
* 2000 units of W=10 L=0.5 (20 mm). Ron at VGS -3.3 V is about 0.35 ohm at tt
* and 0.42 ohm at ss_hot (7.0 and 8.5 kohm.um per unit), inside the 0.45 and
* 0.7 ohm budgets with room for the wire estimates below. One unit of the same
* size sits inside the array as the peak detector's replica (cells/pkdet.sp),
* so the sense ratio is 2000:1.

.subckt pswitch VIN PG LX

* wire estimates
* VIN and LX straps: 4 um wide met3+met4 over 0.6 mm, about 20 mohm each
Rvin   VIN  vin_a  0.02
Rlx    lx_a LX     0.02
* gate distribution: poly fingers in parallel plus a met2 comb, about 1 ohm
Rpg    PG   pg_a   1
* straps to substrate and to the neighbouring NMOS array
Cvin   vin_a 0 2p
Clx    lx_a  0 2p

* unit array
XP lx_a pg_a vin_a vin_a sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=2000
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

.ends pswitch
