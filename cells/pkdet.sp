* ============================================================================
* pkdet.sp  high-side peak-current detector, replica with Vds loop
* ============================================================================
* One pswitch unit (gate PG) is the replica; a common-gate PMOS pair holds its
* drain at LX through an NMOS pass device, so it carries I_L/N into R_S
* (res_high_po); a low-Vt PMOS-input comparator raises PK while V(R_S) >
* VREF2. PKEN low: every branch is cut, the pass gate is held at 0 V, PK is
* 0 V, and the pair's sink bias is sampled from NB.
* Taps at the VIN and LX pads: pswitch's 36 mohm of straps (its floorplan)
* sit inside the ratio, N = 2000 Ron/(Ron + 0.036), about 1780 at tt; this
* partly offsets R_S's spread, since the ratio rises with Ron. R_S is set
* for the peak at PMOS turn-off, between ss_hot at VOUT 1.45 V and ff_cold
* at VOUT 0.1 V (start and lowvout).
*
* benches/blk_pkdet.sp, threshold from a 0.01 mA/ns ramp, current when PK
* rises at 0.60 / 0.88 / 1.52 mA/ns:
*   tt       216 mA, 233 / 240 / 254 mA
*   ss_cold  205 mA, 222 / 228 / 240 mA
*   ss_hot   194 mA, 209 / 216 / 233 mA
*   ff_cold  243 mA, 260 / 266 / 279 mA
*   ff_hot   234 mA, 251 / 257 / 273 mA
* Trip delay 23 to 28 ns at every corner and slope (sense loop 6 to 8 ns,
* comparator the rest); the logic and driver add 4 to 6 mA at turn-off.
* Over 20 mismatch samples (blk_pkdet, sample sigma over the three slopes):
* 1.85 to 1.87 mA at ss_hot, 2.55 to 2.57 mA at ff_cold.
* Offset, benches/pkdet_offset.py (threshold shift of each device's
* threshold sigma, root sum of squares): 2.3 mA at ss_hot and 3.4 mA at
* ff_cold, 1.5 mV at the loop's input. Shares at ff_cold, mA: sinks MB2m
* 1.8 and MB3m 1.5, pair M2 and M3 1.4 each, comparator pair and mirror 0.7
* to 0.8 each, replica 0.3, floor 0.2; before, the W10 L1 pair alone gave
* 12 mA at ff_cold.
* Currents: about 56 uA enabled at I_L = 0 (pair 2 x 10, floor 14, comparator
* 32), the replica's 150 to 170 uA at the peak, under 4 nA disabled.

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

* common-gate pair: M3 (diode, on LX) and M2 (on the replica's drain), 10 uA
* each in moderate inversion; 400 um2 each for 0.6 mV of threshold sigma. Wells
* on VIN, not on the sources: the gates then couple to the quiet well rather
* than to LX when it jumps, and both sources sit within 0.2 V of VIN, so the
* body effect is the same.
XM3 vg vg LX VIN sky130_fd_pr__pfet_g5v0d10v5 W=200 L=2 nf=1
+ ad=58 as=58 pd=400.58 ps=400.58 nrd=0.00145 nrs=0.00145
XM2 XO vg rd VIN sky130_fd_pr__pfet_g5v0d10v5 W=200 L=2 nf=1
+ ad=58 as=58 pd=400.58 ps=400.58 nrd=0.00145 nrs=0.00145

* sink bias nbs: sampled from NB onto 2 pF while disabled, held while
* enabled. The 10 uA sinks' channels take up charge as their drains rise at
* each enable; on NB itself that kicked every block's bias by 30 mV for
* 100 ns. Held apart, the kick stays on nbs, where it moves the sinks and the
* floor source below alike.
XSNB NB ENB nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XCNB nbs VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 5 Mohm across the switch gives nbs a DC level; with the 2 pF it drifts
* 10 us, five times the longest on-phase
XRNB NB nbs VSS sky130_fd_pr__res_high_po_0p35 l=875

* matched 10 uA sinks for M3 and M2, 0.75 mV sigma each; 5 V cascodes take
* the drain swing and switch the sinks with EN
XMB3 vg EN nb3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMB3m nb3 nbs VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XMB2 XO EN nb2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
XMB2m nb2 nbs VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* floor: 12 uA from VIN into rd (2 uA from nbs, six times in the PMOS
* mirror), from the same nbs as M2's sink. The replica
* supplies M2's 10 uA besides the sense current; the floor gives it back and
* 2 uA more, so at zero inductor current the pass device still conducts and
* XO rests at its threshold instead of at a rail. The 2 uA lowers the
* threshold by N x 2 uA, which R_S takes up.
XMFs fn nbs VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMFc fp EN fn VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMFd fp fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMF rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 m=6
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* pass gate held low while disabled
XMXD XO ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pass device, W/L 20: source follower into R_S, Vgs ~0.95 V at 125 uA
XMP rd XG RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* R_S about 3.5 kohm: 0.4 V at about 115 uA
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.08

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

* first stage: 20 uA tail for speed; PMOS pair 32/2 in weak inversion, 1.4 mV
* of threshold sigma each; NMOS mirror 2/2 in strong inversion, whose sigma
* refers to the input at its gm ratio to the pair (about 0.26); separate
* instances. Low-Vt pair: a standard one needs 1.18 V of gate-source at ss
* and -30 C, which on the 0.4 V input left the tail 43 mV at VDD 1.62 V and
* slowed the trip to 33 ns at 1.52 mA/ns.
XMPT tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 m=10
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMPA da INP tail tail sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8
+ ad=5.22 as=5.22 pd=41.04 ps=41.04 nrd=0.0091 nrs=0.0091
XMPN o1 INN tail tail sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=8
+ ad=5.22 as=5.22 pd=41.04 ps=41.04 nrd=0.0091 nrs=0.0091
XMNA da da VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMNB o1 da VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMO1 o1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* second stage: 12 uA load; its input W/L is 1.2 times the mirror's, twice
* the load-to-tail ratio, so the first stage balances with no systematic
* offset; o2 pulled to VDD while disabled
XMN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=2
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.0725 nrs=0.0725
XMPL o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 m=6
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
