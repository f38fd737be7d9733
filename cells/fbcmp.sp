* ============================================================================
* fbcmp.sp  FB/3 divider and low-power feedback comparator
* ============================================================================
* SET is high while FB/3 < VREF1. Divider: six equal res_high_po segments
* (4 over 2, so the ratio is 1/3 whatever the sheet and voltage coefficients),
* cut at the bottom by an NMOS while ACT is low.
* Stage 1: PMOS lvt pair, NMOS lvt mirror, and 3.3 Mohm from d2 to d1: gain
* about 6 with a 0.12 us time constant, so d2 never rails for long and carries
* no memory from one pulse to the next. Its tail (about 0.45 uA) is never
* switched: a switched tail moved the pair's common source 170 mV and dumped
* channel charge into FB/3 (667 kohm), and the trip drifted with pulse history.
* Stage 2: small PMOS pair d2 against d1 with a mirror load; symmetric, so its
* threshold is d2 = d1 at any bias. Stage 3: NMOS against a load of twice its
* balanced current (idle and boosted alike), so SET is low at exact balance;
* three inverters. BOOST raises stage 2's tail at once and stage 3's load
* through an RC of about 0.1 us, so n7 is not pulled back up before o2 has
* risen (a 10 ns SET drop at each trip otherwise).
* ACT low: NB is at VSS, the PMOS bias and stage outputs are pinned, SET is
* 0 V. No hysteresis: no chatter without it in blk_fbcmp_pulse at any corner.
* blk_fbcmp tt: idle 1.33 uA with divider, boost 9.2 uA, 1 mV step 0.20 us
* falling / 0.15 us rising (boost), 0.66 us idle; ss_hot: 0.24 us boosted.
* blk_fbcmp_pulse tt: trip drift -0.31 mV at FB over 8 pulses, no chatter.
* Offset at tt (30 mismatch samples, slow ramp): 2.5 mV sigma at FB/3, of
* which the stage-1 pair and mirror give 2.0 mV and stage 2 about 1 mV.

.subckt fbcmp FB VREF1 ACT BOOST NB SET VDD VSS

* ---- divider FB/3: 6 x 500 kohm res_high_po w=0.69 l=1065 ----
* w=0.69: 0.12% sigma a segment, 0.33 mV sigma at FB/3
XR1 FB  r1  VSS sky130_fd_pr__res_high_po_0p69 l=1065
XR2 r1  r2  VSS sky130_fd_pr__res_high_po_0p69 l=1065
XR3 r2  r3  VSS sky130_fd_pr__res_high_po_0p69 l=1065
XR4 r3  fb3 VSS sky130_fd_pr__res_high_po_0p69 l=1065
XR5 fb3 r5  VSS sky130_fd_pr__res_high_po_0p69 l=1065
XR6 r5  rb  VSS sky130_fd_pr__res_high_po_0p69 l=1065
* cut switch W=4: about 1 kohm, 0.1 mV at FB/3
XSD rb ACT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* feed-forward: Cff Rtop = (Cp + Cb) Rbot
XCF FB fb3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ---- bias ----
* reference: four unit devices in series, about 0.22 uA
XB1 pg  NB bm  VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB3 bm  NB bm2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB4 bm2 NB bm3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB2 bm3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP0 pg  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* stage-1 tail: 2x the reference, never switched (BOOST does not touch it)
XPT tl  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT2 tl  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* stage-2 tail and stage-3 load, idle part: equal, so the load is 2x M6's
* balanced current
XT2 t2  pg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP7 n7  pg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* boost: four NB units behind a switch into their own PMOS diode pb
XBB bb  NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XSB pb BOOST bb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPB pb  pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* BOOST low pulls pb to VDD, so the boost devices are off at once
XUPB pb BOOST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* stage-2 tail +4 uA: 0.15 us at 1 mV
XT2B t2  pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* stage-3 load +4 uA, delayed by 1.1 Mohm and the gate caps (about 0.1 us)
XRB7 pb pb7 VSS sky130_fd_pr__res_high_po_0p35 l=1100
XCB7 VDD pb7 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP7B n7  pb7 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* ---- input pair: lvt, W=20 L=4 each, separate instances for mismatch ----
* VREF1 on the diode side, FB/3 on the output side
XM1 d1 VREF1 tl VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XM2 d2 fb3 tl VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* mirror load: lvt W=10 L=8, low Vgs for the 0.03 V common mode
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=8 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XM4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=8 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

* d2-d1 resistor 3.3 Mohm: gain about 6, time constant about 0.12 us
* (a higher R raises the gain and slows the step response)
XRL1 d2 dl VSS sky130_fd_pr__res_high_po_0p35 l=1100
XRL2 dl dm VSS sky130_fd_pr__res_high_po_0p35 l=1100
XRL3 dm d1 VSS sky130_fd_pr__res_high_po_0p35 l=1100
* ---- stage 2: PMOS lvt pair d2 against d1, mirror load ----
* symmetric: no systematic offset at any bias; W=4 L=2: larger or longer
* devices slow the idle response and bring back a pulse-history drift
XS7 o1 d2 t2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XS8 o2 d1 t2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XS9 o1 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XS10 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* ---- stage 3: copy of the stage-2 mirror device, n7 low gives SET high ----
XM6 n7 o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- output: n7 low gives SET high ----
* first inverter L=1 limits crowbar while n7 slews
XI1P n8 n7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI1N n8 n7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI2P n9 n8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XI2N n9 n8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI3P SET n9 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
XI3N SET n9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* ---- disable: ACT low pins the bias and stage outputs, SET at 0 V ----
XAP actb ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XAN actb ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XUPG pg ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XUN7 n7 ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDD2 d2 actb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDO2 o2 actb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

.ends fbcmp
