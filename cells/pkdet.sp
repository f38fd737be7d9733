* ============================================================================
* pkdet.sp  high-side peak-current detector, replica with Vds loop
* ============================================================================
* One pswitch unit (gate PG) is the replica; a common-gate PMOS pair holds its
* drain at LX through an NMOS pass device, so it carries I_L/N into R_S
* (res_high_po); a PMOS-input comparator raises PK while V(R_S) > VREF2.
* PKEN low: every branch is cut, the pass gate is held at 0 V, PK is 0 V.
* Taps at the VIN and LX pins: pswitch's 2 x 20 mohm straps are outside the
* replica, so N is about 1780 at tt, not 2000; R_S (about 3.2 kohm) is set for
* a 223 mA threshold with it (a replica tapped inside the array would want
* R_S about 3.55 kohm, l=14.3).
* benches/blk_pkdet.sp, thresholds from a 0.01 mA/ns ramp, delays at 0.60 /
* 0.88 / 1.52 mA/ns:
*   tt       222 mA, 19.5 / 17.7 / 15.5 ns
*   ss_cold  201 mA, 24.1 / 21.8 / 18.9 ns
*   ss_hot   196 mA, 21.1 / 19.2 / 16.8 ns
*   ff_cold  256 mA, 18.3 / 16.6 / 14.4 ns
*   ff_hot   252 mA, 20.0 / 18.2 / 15.9 ns
* The threshold follows R_S (x0.88 at ss_hot, x1.15 at ff_cold); the delay
* is longest where the slope is lowest, so the peak stays 209 to 278 mA.
* Enabled at I_L = 0: about 31 uA (tt), of which ~12 uA comparator, 6 uA
* Vds loop and ~13 uA floor current through the pass device.

.subckt pkdet VIN LX PG VREF2 PKEN NB PK VDD VSS

* enable inverter, minimum size
XIEp enb PKEN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XIEn enb PKEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* replica, Vds loop, pass device and R_S; x joins amplifier and pass gate
Xfe VIN LX PG NB PKEN enb x x rs VSS pkdet_front

* comparator V(rs) against VREF2
Xcmp rs VREF2 PKEN enb NB PK VDD VSS pkdet_cmp

.ends pkdet


* ----------------------------------------------------------------------------
* pkdet_front: replica, common-gate Vds loop, pass device, R_S
* XO is the loop amplifier's output, XG the pass device's gate (one net in
* pkdet; apart only so that benches/isense.sp can break the loop there).
* ----------------------------------------------------------------------------
.subckt pkdet_front VIN LX PG NB EN ENB XO XG RS VSS

* replica: the pswitch unit, 2000:1 by area
XMR rd PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* common-gate pair and its bias diode, 2 uA each, weak inversion;
* wells on their sources so the pair has no body effect
XM3 vg vg LX LX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XM1 d1 vg LX LX sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XM2 XO vg rd rd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* 100 fF: keeps vg from being coupled above LX - Vsg when LX jumps to VIN,
* which would cut the pair off for ~100 ns
XCvg vg VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* mirror load: long L, strong inversion, sets I(M2) = I(M1)
XMN1 d1 d1 nsd VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMN2 XO d1 nsd VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* floor for XO: the mirror's sources sit one NMOS Vgs up, so XO rests near
* the pass device's threshold (a few uA through R_S) instead of at 0 V, and
* the loop recovers within a few ns once I_L grows
XMND nsd nsd ns VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5
+ ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.029 nrs=0.029
* Hazard: while disabled nsd floats and can be charged from LX through M1 and
* MN1, so this 1.8 V diode's gate may see more than 1.8 V; not yet fixed.
XMNS ns EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* bias of the diode: 2 uA from NB, 5 V cascode as enable switch
XMB3 vg EN nb3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMB3m nb3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pass gate held low while disabled
XMXD XO ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pass device, W/L 20: source follower into R_S, Vgs ~0.95 V at 125 uA
XMP rd XG RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* R_S about 3.2 kohm: 0.4 V at 125 uA, threshold term 223 mA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=12.8

.ends pkdet_front


* ----------------------------------------------------------------------------
* pkdet_cmp: enabled two-stage comparator, OUT high while INP > INN
* ----------------------------------------------------------------------------
.subckt pkdet_cmp INP INN EN ENB NB OUT VDD VSS

* PMOS bias reference: 2 uA from NB, cut and pulled up while disabled
XMBr nbr NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMBs pb EN nbr VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMPBu pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* first stage: 10 uA tail; PMOS pair 16/1 in weak inversion (offset, gm),
* separate instances; NMOS mirror 2/2 in strong inversion (offset)
XMPT tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 m=5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMPA da INP tail tail sky130_fd_pr__pfet_01v8 W=16 L=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
XMPN o1 INN tail tail sky130_fd_pr__pfet_01v8 W=16 L=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
XMNA da da VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMNB o1 da VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMO1 o1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* second stage: 1.2/1 input keeps o1 light (delay ~18 ns at tt), 6 uA load;
* o2 pulled to VDD while disabled
XMN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.145 nrs=0.145
XMPL o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 m=3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMO2 o2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* OUT = NOR(o2, ENB): low while disabled
XMR1 n1 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMR2 OUT ENB n1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMR3 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMR4 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends pkdet_cmp
