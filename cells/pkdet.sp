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
*   tt       224 mA, 238 / 244 / 257 mA
*   ss_cold  211 mA, 226 / 231 / 242 mA
*   ss_hot   200 mA, 212 / 219 / 233 mA
*   ff_cold  253 mA, 267 / 273 / 285 mA
*   ff_hot   243 mA, 258 / 264 / 276 mA
* Trip delay at 1.52 mA/ns 20.7 to 21.6 ns at the five corners and 20.0 to
* 22.4 ns at the crossed corners (benches/crossed.toml); at 0.60 mA/ns 20.2
* to 25.0 ns (ss_cold), 26.1 ns at the crossing ss_rc_low. Of it the sense
* loop takes 6 to 12 ns, the comparator the rest. The logic and driver add
* 4 to 6 mA at turn-off.
* Over 20 mismatch samples (blk_pkdet, sample sigma at 0.60 / 0.88 / 1.52
* mA/ns): 3.0 / 3.1 / 3.2 mA at ss_hot, 4.2 / 4.2 / 4.3 mA at ff_cold; the
* lowest sample 201.8 mA (ss_hot, 0.60), the highest 290.6 mA (ff_cold,
* 1.52). Every matched unit is its own instance.
* Offset, benches/pkdet_offset.py (threshold shift of each device's
* threshold sigma, root sum of squares): 2.4 mA at ss_hot and 3.5 mA at
* ff_cold, 1.7 and 1.5 mV at the loop's input. Shares at ff_cold, mA: sinks
* MB2m 1.8 and MB3m 1.5, pair M2 and M3 1.4 each, comparator pair 0.9 each,
* mirror 0.7 and 0.9, replica 0.3, PMOS load and tail units 0.2 each group,
* floor 0.2; before, the W10 L1 pair alone gave 12 mA at ff_cold.
* Currents (blk_pkdet, five corners): 48 to 54 uA enabled at I_L = 0, the
* VIN pin's 130 to 170 uA at the peak (replica and floor), under 4 nA
* disabled.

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

* sink bias nbs: sampled from NB while disabled, then left on its capacitor
* with a slow path to NB. The 10 uA sinks and the floor source take up
* channel charge as their drains rise at each enable (and as LX jumps); on NB
* itself that kicked every block's bias by 30 mV for 100 ns, and on nbs alone
* it lifted nbs 23 to 36 mV, which then relaxed through XRNB during the
* on-phase and moved the threshold by up to 7 mA (blk_pkdet). XCK takes the
* charge back from ENB's falling edge: once LX has jumped, nbs stays within
* 7 mV of NB at the five corners.
XSNB NB ENB nbs VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 0.52 pF (kit MIM, 2.0 fF/um2 with its edge)
XCNB nbs VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* kick cancel, 14 fF: about 25 fC at ENB's 1.62 to 1.98 V edge
XCK nbs ENB sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* DC level of nbs, 0.87 Mohm (kit high-po, 348 ohm/sq at 0.35 um): with
* XCNB a 0.45 us follower (0.34 to 0.58 us over corners), not a hold. A
* hold of ten on-phases (20 us) would take 40 Mohm of poly; the operating
* points taken with PKEN high (isense, pkdet_offset, the model) need a path
* to NB well under a gigaohm.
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

* floor: 12 uA from VIN into rd (2 uA from nbs, six units of the PMOS
* mirror, separate instances), from the same nbs as M2's sink. The replica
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
XMF_1 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMF_2 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMF_3 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMF_4 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMF_5 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMF_6 rd fp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* pass gate held low while disabled
XMXD XO ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pass device, W/L 20: source follower into R_S, Vgs ~0.95 V at 125 uA
XMP rd XG RS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* R_S about 3.33 kohm: 0.4 V at about 120 uA
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.34

.ends pkdet_front


* ----------------------------------------------------------------------------
* pkdet_cmp: enabled two-stage comparator, OUT high while INP > INN
* ----------------------------------------------------------------------------
.subckt pkdet_cmp INP INN EN ENB NB OUT VDD VSS

* PMOS bias reference: 2 uA from NB (two units), cut and pulled up while
* disabled
XMBr_1 nbr NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMBr_2 nbr NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMBs pb EN nbr VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* PMOS units W=1 L=1: pb starts from VDD at each enable, and 2 uA slews
* the 17 units' gates. At W=2 L=2 that took 150 ns, as long as a 1.52 mA/ns
* ramp takes to the threshold, so the comparator tripped on a starved tail;
* at W=0.5 L=0.5 the units' mismatch added 1.2 mA of threshold sigma
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPBu pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* first stage: 20 uA tail for speed; PMOS pair 32/2 in weak inversion, 1.4 mV
* of threshold sigma each; NMOS mirror 2/2 in strong inversion, whose sigma
* refers to the input at its gm ratio to the pair (about 0.26); separate
* instances. Low-Vt pair: a standard one needs 1.18 V of gate-source at ss
* and -30 C, which on the 0.4 V input left the tail 43 mV at VDD 1.62 V and
* slowed the trip to 33 ns at 1.52 mA/ns.
* tail, ten units
XMPT_1 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_2 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_3 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_4 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_5 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_6 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_7 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_8 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_9 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPT_10 tail pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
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

* second stage: 12 uA load of six units; its input W/L is 1.2 times the
* mirror's, twice the load-to-tail ratio, so the first stage balances with
* no systematic offset; o2 pulled to VDD while disabled
XMN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=2
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.0725 nrs=0.0725
XMPL_1 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPL_2 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPL_3 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPL_4 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPL_5 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPL_6 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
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
