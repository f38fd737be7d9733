* ============================================================================
* nswitch.sp  low-side g5v0d10v5 NMOS power switch array
* ============================================================================
* 1000 units of W=10 L=0.5 (10 mm). Ron with NG at VIN, so that VGS is the
* corner's own VIN, at 140 mA: the operating point of model/model_switch.sp,
* which the model bench prints as ron_n_ohm (straps included); the channel
* alone across the array's inner nodes at the same point:
*   corner   VIN    channel  with straps
*   tt       3.3 V  0.225    0.254 ohm
*   ss_cold  3.0 V  0.208    0.237 ohm
*   ss_hot   3.0 V  0.297    0.326 ohm
*   ff_cold  3.6 V  0.175    0.204 ohm
*   ff_hot   3.6 V  0.243    0.272 ohm
* (2.25 kohm.um per unit at tt, 2.97 at ss_hot), inside the budgets with the
* straps below: 0.3 ohm at tt, 0.45 ohm at ss_hot.
*
* Floorplan. 25 rows of 40 fingers at a 1.64 um finger pitch and a 14 um row
* pitch, in one guard ring: 75 um wide (x) by 360 um tall (y), beside the LX
* and PGND pads, so current crosses the array in x. The layer stack is that of
* pswitch (cells/pswitch.sp), with PGND in place of VIN:
*   met2   four 2 um stripes a row, LX and PGND alternating, 8 via1 a finger
*   met3   3 um columns at a 3.3 um pitch, 35 via2 at each crossing
*   met4   PGND plate, 85 % left after the LX islands
*   met5   LX plate, shared with pswitch
* Strap estimates (met3, met4 47 mohm/sq, met5 29; plate R_sq a / (3 b)):
*   PGND met4 plate 0.047 x 66/(3 x 360)/0.85 = 3.4 mohm; pad feed 80 um wide,
*        30 um long, met3 and met4, 8.8 mohm x1.5 = 13 mohm: 17 mohm
*   LX   met5 plate 0.029 x 66/(3 x 360) = 1.8 mohm; feed met4 and met5,
*        10 mohm: 12 mohm
*   NG   poly fingers 0.3 ohm in parallel, gate straps and spine 0.2 ohm,
*        driver run 0.2 ohm: 0.7 ohm
*   C    met5 LX plate over the met4 PGND plate, 68 aF/um2 over 23000 um2:
*        1.6 pF; the driver-to-array run, 0.1 pF

.subckt nswitch LX NG PGND

* straps
Rlx    LX     lx_a    0.012
Rpgnd  pgnd_a PGND    0.017
Rng    NG     ng_a    0.7
Cng    NG     0       0.1p
Clx    lx_a   pgnd_a  1.6p

* unit array
XN lx_a ng_a pgnd_a pgnd_a sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1000
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

.ends nswitch
