* ============================================================================
* decap.sp  on-die VIN to PGND decoupling with its damping resistor
* ============================================================================
* Without local charge the 1 nH VIN and PGND bonds ring near 1 GHz at every
* hand-over (VIN pin 2.8 to 4.0 V at tt). 300 pF of thick-oxide gate keeps
* that loop on the die. A bare gate array leaves the loop with only the bonds'
* 0.1 ohm: blk_drv at tt read 190 mV of ringing 20 ns after each gate edge
* (decay time about 20 ns). The 1 ohm in series damps the bonds with the 300 pF
* (2 sqrt(L/C) is 5 ohm for the two 1 nH bonds), and blk_drv then reads 9 mV.

.subckt decap VIN PGND

* damping resistor: met3, 10 um wide and 213 um long (21 squares), about 1 ohm
RD VIN vdc sky130_fd_pr__res_generic_m3 w=10 l=213

* 1000 gates of W10 L10, 0.1 mm2
XDC PGND vdc PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 m=1000
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

.ends decap
