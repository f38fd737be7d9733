* ============================================================================
* fbcmp.sp  FB/3 divider and low-power feedback comparator
* ============================================================================
* SET is high while FB/3 < VREF1. Divider: six equal res_high_po segments
* (4 over 2, so the ratio is 1/3 whatever the sheet and voltage coefficients),
* cut at the bottom by an NMOS while ACT is low.
* Stage 1: PMOS lvt pair, NMOS lvt mirror, and 3.3 Mohm from d2 to d1: gain
* about 6 with a 0.12 us time constant, so d2 never rails for long and carries
* no memory from one pulse to the next. Its tail (about 0.43 uA) is never
* switched: a switched tail moved the pair's common source 170 mV and dumped
* channel charge into FB/3 (667 kohm), and the trip drifted with pulse history.
* The tail's gate is pg through 1.1 Mohm and a gate capacitor: a step on the
* tail current moves d2 at once and d1 (the mirror's large gates) late, so a
* few tenths of a mV on pg read as a 1 mV input, and pg takes the later
* stages' edges.
* Stage 2: small PMOS pair d2 against d1 with a mirror load; symmetric, so its
* threshold is d2 = d1 at any bias. Stage 3: a small NMOS against a load
* stronger than its balanced current, so SET is low at balance; three
* inverters.
* One bias at all times. A trip comes from idle (BOOST rises only after SET),
* where most of the delay is o2's swing from near VSS to the stage-3
* threshold: stage 2 runs at 0.29 uA, bought by a reference branch of 0.07 uA
* (twelve units in series), and M6 is small, so o2 carries little
* capacitance. The stage-3 load is a single small device: wider loads coupled
* each n7 edge into pg and SET chattered on slow ramps.
* BOOST is not used. Raising stage 2's tail at BOOST kicked stage 1 through
* the stage-2 pair's gates: with the faster stages, SET dropped for 0.2 to
* 0.3 us after each trip, and rose for 0.1 to 0.3 us after BOOST fell with
* FB/3 0.4 to 1 mV above VREF1 (a pulse from idle with VOUT above target).
* ACT low: NB is at VSS, the PMOS bias and stage outputs are pinned, SET is
* 0 V. No hysteresis: one SET edge a crossing on slow ramps.
* blk_fbcmp, five corners: idle 1.23 to 1.46 uA with divider; 1 mV step from
* idle 0.18 to 0.29 us (SET rising), 0.20 to 0.27 us back; ramp lag from idle
* 0.33 to 0.56 mV at FB/3 at 1.3 mV/us.
* blk_fbcmp_pulse: trips 0.7 to 1.7 mV below 1.5 V at FB, drift -0.27 to
* +0.11 mV over 8 pulses, no chatter.
* fbcmp_offset, 100 mismatch samples at tt: 2.21 mV sigma at FB/3, 6.6 mV
* at 3 sigma against 5 mV; stage 1 and the divider alone (later stages ideal)
* gave 2.2 mV sigma over 30 samples.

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
* reference: twelve unit devices in series, about 0.07 uA
XB1  pg    NB bm1   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB2  bm1   NB bm2   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB3  bm2   NB bm3   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB4  bm3   NB bm4   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB5  bm4   NB bm5   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB6  bm5   NB bm6   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB7  bm6   NB bm7   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB8  bm7   NB bm8   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB9  bm8   NB bm9   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB10 bm9   NB bm10  VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB11 bm10  NB bm11  VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XB12 bm11  NB VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP0 pg   pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* stage-1 tail: six reference copies, never switched;
* gate filtered from pg, 1.1 Mohm and about 0.3 pF: 0.3 us
XRPT pg pgt VSS sky130_fd_pr__res_high_po_0p35 l=1100
XCPT VDD pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT1 tl   pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT2 tl   pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT3 tl   pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT4 tl   pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT5 tl   pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XPT6 tl   pgt VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* stage-2 tail: four reference copies, about 0.29 uA
XT2I1 t2  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XT2I2 t2  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XT2I3 t2  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XT2I4 t2  pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* stage-3 load: one small device, about 0.07 uA, above M6's balanced
* current; its drain-gate capacitance is all that n7 couples into pg
XP7 n7   pg VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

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
* ---- stage 3: small NMOS, n7 low gives SET high ----
* W=0.42 L=0.8: little gate capacitance on o2; weaker than its load at
* balance
XM6 n7 o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.8 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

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
