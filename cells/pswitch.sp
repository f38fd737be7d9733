* ============================================================================
* pswitch.sp  high-side g5v0d10v5 PMOS power switch array
* ============================================================================
* 2000 units of W=10 L=0.5 (20 mm). Ron with PG at PGND, so that |VGS| is the
* corner's own VIN, at 140 mA: the operating point of model/model_switch.sp,
* which the model bench prints as ron_p_ohm (straps included); the channel
* alone across the array's inner nodes at the same point:
*   corner   VIN    channel  with straps
*   tt       3.3 V  0.367    0.403 ohm
*   ss_cold  3.0 V  0.358    0.394 ohm
*   ss_hot   3.0 V  0.482    0.518 ohm
*   ff_cold  3.6 V  0.279    0.315 ohm
*   ff_hot   3.6 V  0.375    0.411 ohm
* (7.35 kohm.um per unit at tt, 9.64 at ss_hot), inside the budgets with the
* straps below: 0.45 ohm at tt, 0.7 ohm at ss_hot. One more unit of the same
* size in the middle row is the peak detector's replica (cells/pkdet.sp), so
* the sense ratio is 2000:1 at the channel.
*
* Floorplan. 25 rows of 80 fingers at a 1.64 um finger pitch and a 14 um row
* pitch, in one n-well with one guard ring: 140 um wide (x) by 360 um tall (y).
* The VIN, LX and PGND pads sit in a column on the macro's left edge; pswitch
* is beside VIN and LX, nswitch beside LX and PGND, so current crosses each
* array in x. Layers from the fingers up:
*   met1   one strip on each source and drain finger
*   met2   four 2 um stripes along each row, VIN and LX alternating; 4 via1 at
*          each finger crossing (8 a finger)
*   met3   3 um columns at a 3.3 um pitch, VIN and LX alternating; 35 via2 at
*          each stripe crossing
*   met4   VIN plate over the whole array, 85 % left after the LX islands;
*          49 via3 from each VIN column in each row
*   met5   LX plate over the whole array (shared with nswitch); 4 via4 on
*          each LX island, 2000 in all
* Strap estimates, kit sheet and via values (met3, met4 47 mohm/sq, met5 29,
* via2 and via3 3.41 ohm, via4 0.38 ohm); a plate fed on one edge and drawn
* evenly over a length a and a width b gives R_sq a / (3 b):
*   VIN  met4 plate 0.047 x 131/(3 x 360)/0.85 = 6.7 mohm; pad to array feed
*        80 um wide, 30 um long, met3 and met4 in parallel, 8.8 mohm, x1.5
*        for the spread from the pad into the array edge = 13 mohm; vias under
*        1 mohm: 21 mohm
*   LX   met5 plate 0.029 x 131/(3 x 360) = 3.5 mohm; feed met4 and met5 in
*        parallel, 6.7 mohm x1.5 = 10 mohm; vias under 1 mohm: 15 mohm
*   PG   poly fingers, contacted at one end, 0.16 ohm in parallel; a 1 um met1
*        gate strap on each row and a met2 spine, 0.3 ohm; the 60 um met2 and
*        met3 run from the driver's last stage, 0.2 ohm: 0.7 ohm
*   C    met5 LX plate over the met4 VIN plate, 68 aF/um2 over 43000 um2:
*        2.9 pF; the driver-to-array run, 0.1 pF to the substrate
* The diffusion contacts are in the device model's nrd and nrs. The replica
* is tapped at the VIN and LX pads by its own routes, which carry only its
* 0.1 mA, so these 36 mohm of straps sit inside the sense ratio:
* N = 2000 Ron / (Ron + 0.036).

.subckt pswitch VIN PG LX

* straps
Rvin   VIN  vin_a  0.021
Rlx    lx_a LX     0.015
Rpg    PG   pg_a   0.7
Cpg    PG   0      0.1p
Clx    lx_a vin_a  2.9p

* unit array
XP lx_a pg_a vin_a vin_a sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=2000
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

.ends pswitch
