* ============================================================================
* nswitch.sp  low-side g5v0d10v5 NMOS power switch array
* ============================================================================
* 1000 units of W=10 L=0.5 (10 mm). Ron at VGS 3.3 V is about 0.22 ohm at tt
* and 0.27 ohm at ss_hot (2.2 and 2.7 kohm.um per unit), inside the 0.3 and
* 0.45 ohm budgets with room for the wire estimates below.

.subckt nswitch LX NG PGND

* wire estimates
* LX and PGND straps: 4 um wide met3+met4 over 0.3 mm, about 10 mohm each
Rlx    LX     lx_a    0.01
Rpgnd  pgnd_a PGND    0.01
* gate distribution: poly fingers in parallel plus a met2 comb, about 1 ohm
Rng    NG     ng_a    1
Clx    lx_a   0 1p

* unit array
XN lx_a ng_a pgnd_a pgnd_a sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1000
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

.ends nswitch
