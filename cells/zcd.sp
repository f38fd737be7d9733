* ============================================================================
* zcd.sp  common-gate zero-current detector on LX
* ============================================================================
* MA (source on LX) and MB (source on PGND, diode) share the gate VG; MB is
* fed 8 uA, MA's drain DA is loaded by 9 uA. DA rises when MA carries less
* than 9 uA (MA 4% wider than MB), i.e. when LX has risen to about -3 mV
* (about 14 mA in the 0.22 ohm NMOS): the intended early offset that pays for
* the comparator, logic and driver delays. DA drives an NMOS common-source
* stage, then ZC = AND(ZCEN, DA high). MA, MB and the PMOS loads are
* g5v0d10v5: DA follows LX down to -0.7 V and MA stands LX = VIN.
*
* Start-up. ZCEN low cuts every current: the PMOS loads sit on a rail VDDS
* that is switched off and pulled to VSS, their gate PR is at VSS, VG and DA
* are pulled low. ZCEN high first drives VG above its working level; 1.5 to
* 2 ns later (Y, LD) the rail comes on and the reference diode charges PR
* from below at full overdrive, so the loads and VG come up together and MA
* holds DA low throughout. The reference sinks XU_1 to XU_8 read NBS, a copy
* of NB taken while ZCEN is low and held on XCS while it is high: their own
* switching charge stays off the shared NB line.
*
* blk_zcd, five corners: 23.5 to 26.7 uA on (25.2 at tt), 0.2 uA off at
* ff_hot; no start-up pulse on ZC, VG within 1 mV 8.6 to 14.9 ns after ZCEN
* (12.2 at tt; 11.1 to 12.9 over 20 mismatch samples at tt); turn-off
* estimate -4.8 to -0.7 mA at 0.68 mA/ns, +12.5 to +15.7 mA at 0.1 mA/ns.
* Over 20 mismatch samples at tt, every unit its own instance: -18.9 to
* +15.8 mA at 0.68 mA/ns (sigma 8.8 mA), -1.4 to +32.4 mA at 0.1 mA/ns
* (sigma 8.7 mA); 3 and 6 samples outside the +20 / -10 mA budget.
* Each enable draws 0.1 to 0.35 pC more, peaking at 150 to 350 uA.

.subckt zcd LX PGND ZCEN NB ZC VDD VSS

* ---- reference: 8 NB units into the PMOS diode ----
* 8 uA, not 4: twice the diode gm, half the settling time of PR. Every unit
* here is its own instance, so that each draws its own mismatch.
XU_1 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_2 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_3 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_4 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_5 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_6 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_7 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XU_8 pr nbs VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* PMOS sub-units W=2 L=2 (high ro at DA), 1 uA each: reference 8, MB feed 8, MA load 9
XP0_1 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_2 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_3 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_4 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_5 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_6 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_7 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XP0_8 pr pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_1 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_2 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_3 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_4 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_5 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_6 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_7 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPB_8 vg pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_1 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_2 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_3 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_4 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_5 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_6 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_7 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_8 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XPA_9 da pr vdds VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ---- load rail: on 1.5 to 2 ns after ZCEN, at VSS while off ----
* L=0.5 for low leakage at ff_hot; 16 mV drop at 25 uA
XRS vdds ld VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
XRD vdds ld VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- sampled bias: NBS tracks NB while ZCEN is low ----
XSSN NB zb nbs VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XSSP NB ZCEN nbs VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* hold capacitor, 0.4 pF
XCS VSS nbs VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=10 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* Two unit dummies take back the channel charge that the XU units give NBS
* when their drain leaves VSS; both edges come with LD.
XDS1 ld nbs ld VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XDS2 ld nbs ld VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- common-gate pair: W=20 L=1 (weak inversion, high ro), separate instances ----
XMB vg vg PGND VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
* MA 4% wider than MB: with the 9:8 loads, trips near LX = -3 mV
XMA da vg LX   VSS sky130_fd_pr__nfet_g5v0d10v5 W=20.8 L=1 nf=1
+ ad=6.03 as=6.03 pd=42.18 ps=42.18 nrd=0.0139 nrs=0.0139

* ---- second stage: lvt NMOS on DA against a short PMOS on PR ----
XN5 n5d da VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* native cascode, gate on VG: N5's drain stays below about 1 V, so N5
* stands DA at -0.7 V with O at VDD
XNC o vg n5d VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=0.9 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* W=0.5 L=0.5, 3 to 5 uA: a unit's gate-drain capacitance in triode
* would lift O above VDD when PR steps up at start-up
XP5 o pr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* 8 fF on O: damps the VG kick coupled through XNC
XCO VSS o VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* ---- output: n1 = NOT o, ZC = n1 AND ZCEN ----
XI1P n1 o VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XI1N n1 o VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* NAND2
XG1P n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XG2P n2 ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XG1N n2 n1 gm VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XG2N gm ZCEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XI3P ZC n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
+ ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173
XI3N ZC n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* ---- disable: ZCEN low pins PR, VG and DA low; P5 holds O high ----
XEP zb ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XEN zb ZCEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XDPR pr zb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* thick oxide: its gate sits at VDD while PGND rings 0.2 V below VSS
XDVG vg zb PGND VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* DA held until the rail is on; thick oxide for LX = -0.7 V
XDDA da ld VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- start-up order: Y falls slowly after ZCEN, LD follows it ----
XYP y ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* long pull-down into 8 fF: 1.5 to 2 ns to the inverter's threshold
XYN y ZCEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XYC VSS y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XH1P yb y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XH1N yb y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XH2P ld yb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XH2N ld yb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- VG kick: from ZCEN until the rail; MB clamps VG ----
* kb = NAND(ZCEN, ld)
XKP1 kb ZCEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XKP2 kb ld VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XKN1 kb ZCEN km VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XKN2 km ld VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* W=1: VG at 1.0 to 1.1 V when the rail comes on
XKV vg kb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends zcd
