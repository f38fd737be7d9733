* ============================================================================
* drv.sp  switch gate drivers: level shifters, break-before-make, tapers
* ============================================================================
* PON high pulls PG to PGND (PMOS on); NON high drives NG to VIN (NMOS on).
* PON = NON = 0, or both high, leaves PG = VIN and NG = 0.
* Path: VDD-domain buffers -> cross-coupled level shifters -> go gates (NAND of
* own input, other input low, other gate sensed off, VDD good) -> tapers.
* VIN and VDD may come up in either order: until the detector finds VDD good
* both go gates are shut, so PG stays at VIN and NG at PGND.
* Loads (blk_drv_qg, tt, LX slewing through 20 ohm): pswitch gate 101 pC
* (31 pF equivalent), nswitch 62 pC (19 pF); 87..116 pC and 55..70 pC over
* the five corners.
* 0.55 nJ a switching cycle at tt (blk_drv), most of it the switch gates.

* ---------------------------------------------------------------------------
* thick-oxide inverter in the VIN domain (units of W x m)
.subckt drv_invh A Y VP VN wp=1 lgp=0.5 mp=1 wn=1 lgn=0.5 mn=1
XMP Y A VP VP sky130_fd_pr__pfet_g5v0d10v5 W={wp} L={lgp} m={mp}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nrd={0.29/wp} nrs={0.29/wp}
XMN Y A VN VN sky130_fd_pr__nfet_g5v0d10v5 W={wn} L={lgn} m={mn}
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nrd={0.29/wn} nrs={0.29/wn}
.ends drv_invh

* ---------------------------------------------------------------------------
* thin-oxide inverter in the VDD domain
.subckt drv_invl A Y VDD VSS wp=0.84 wn=0.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nrd={0.29/wp} nrs={0.29/wp}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nrd={0.29/wn} nrs={0.29/wn}
.ends drv_invl

* ---------------------------------------------------------------------------
* level shifter 1.8 V to VIN: OUT follows IN, OUTB its complement.
* With VDD absent its state is not defined; the go gates below ignore it then.
.subckt drv_ls IN OUT OUTB VIN VDD VSS
* input buffers, VDD domain: the input pin sees about 2 fF
XI1 IN  inb VDD VSS drv_invl wp=0.84 wn=0.42
XI2 inb ind VDD VSS drv_invl wp=2 wn=1
XI3 ind inr VDD VSS drv_invl wp=2 wn=1
* input pair: at VDD 1.62 V, ss, Vtn near 1.03 V it must overpower the latch PMOS at full VIN
XM1 OUTB ind VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XM2 OUT  inr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* cross-coupled PMOS: weak, so the input pair wins (blk_drv_lv, ss_cold: PON to PG 2.3 ns)
XM3 OUTB OUT  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=1 m=1
+ ad=0.22 as=0.22 pd=2.08 ps=2.08 nrd=0.39 nrs=0.39
XM4 OUT  OUTB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=1 m=1
+ ad=0.22 as=0.22 pd=2.08 ps=2.08 nrd=0.39 nrs=0.39
.ends drv_ls

* ---------------------------------------------------------------------------
* VDD-good detector: VF follows VDD once VDD has passed 1.21 to 1.40 V and
* is held at VSS below 1.12 to 1.22 V (blk_drv_novdd, five corners). The
* shifters' input pairs set their latches from VDD 0.73 V (ff_hot) to
* 1.00 V (ss_cold), so the go gates stay shut until the latches hold what
* the logic drives.
* The sense device is a thick NMOS, as the shifters' input pairs are, so the
* threshold follows theirs over corners. 0.1 to 0.2 uA from VDD while VDD is
* good; nothing from VIN but leakage, with VDD present or absent.
.subckt drv_vgood VIN VDD VSS VF
* load: 12 lvt units in series, 0.1 to 0.2 uA at VDD 1.98 V; unit 1 is
* bypassed while VDD is not good, so the rising threshold is 0.09 to 0.18 V
* above the falling one
XL1  VDD VSS l1  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL2  l1  VSS l2  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL3  l2  VSS l3  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL4  l3  VSS l4  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL5  l4  VSS l5  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL6  l5  VSS l6  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL7  l6  VSS l7  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL8  l7  VSS l8  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL9  l8  VSS l9  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL10 l9  VSS l10 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL11 l10 VSS l11 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XL12 l11 VSS s   VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XLH  VDD g1  l1  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* sense: six thick units in series, W0.42 L20 each; pulls s low once VDD
* drives them past the load
XS1 s  VDD m1  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XS2 m1 VDD m2  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XS3 m2 VDD m3  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XS4 m3 VDD m4  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XS5 m4 VDD m5  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XS6 m5 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* g1 high when good; a thick NMOS, as no gate above VDD can drive the latch
* before one thick threshold, and s sits up to 0.46 V when low (ff_hot)
XI1p g1 s  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI1n g1 s  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI2p gb g1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XI2n gb g1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* VIN-domain latch, set by g1 and reset by gb; no static current. Weak PMOS
* and strong NMOS: at ss, -30 C, VIN 3.6 V the NMOS must win with only VDD
* at the falling threshold on its gate (about 0.92 V needed against 1.16 V
* with L2 and W1, which missed the threshold on the extracted driver)
XPX x y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPY y x VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNX x g1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
XNY y gb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.073 nrs=0.073
* VDD absent: z rises to about VIN - 0.8 V and resets the latch. With VDD
* present the two long devices leave a few nA for the pull-down to sink.
XZ1 z1 z1  VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XZ2 z2 VDD z1  VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XZ3 z  VDD z2  VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XZ4 z  VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNZ y  z   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* VF, the go gates' foot gate line: VDD while good, VSS otherwise
XO1 y   okb VIN VSS drv_invh wp=0.42 wn=0.42
XF1 VF  okb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XF2 VF  okb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends drv_vgood

* ---------------------------------------------------------------------------
.subckt drv VIN VDD VSS PGND PON NON PG NG

* VDD-good detector
XVG VIN VDD VSS vf drv_vgood

* level shifters
XLSP PON lp lpb VIN VDD VSS drv_ls
XLSN NON ln lnb VIN VDD VSS drv_ls

* gate sense, skewed inverters; the weak long device of each sets the dead time
* (blk_drv on the extracted driver, five corners, VIN at the corner and 3.6 V:
* pn 4.5 ns at ff_cold to 13.0 ns at ss_hot, np 2.3 to 5.0 ns)
* NG sense: strong NMOS trips just above Vtn, weak long PMOS (W0.67 L6 and 2 x W0.42 L8) delays ngoff rising.
* Sized on the extracted driver between its two ends: PON to PG at VIN 3.0 V, VDD 1.62 V, ss_hot
* (9.0 ns of 10; with L8 and 2 x L20 it was 12.1 ns) and dead time np at VIN 3.6 V, ff_cold
* (2.3 ns of at least 2). Lengths of 6 um and up keep each gate under the drawn NG strap.
XSN1 ngoff NG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.67 L=6
+ ad=0.19 as=0.19 pd=1.92 ps=1.92 nrd=0.43 nrs=0.43
XSN2 ngoff NG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 m=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XSN3 ngoff NG PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
* PG sense: strong PMOS trips just below VIN - |Vtp|, weak NMOS delays pgon falling
XSP PG pgon VIN PGND drv_invh wp=7 lgp=0.5 mp=1 wn=0.42 lgn=20 mn=1
XSP2 pgon pgoff VIN PGND drv_invh wp=1.5 mp=1 wn=1 mn=1

* PMOS go: pgl low when lp, not ln, NG sensed off, VDD good; lp or lnb falling ends it
XA1 pgl lp    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
+ ad=0.44 as=0.44 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19
XA2 pgl lnb   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
+ ad=0.44 as=0.44 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19
XA3 pgl ngoff VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5
+ ad=0.44 as=0.44 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19
XA4 pgl lp    a1  PGND sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XA5 a1  lnb   a2  PGND sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XA6 a2  ngoff a3  PGND sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
* foot on vf, VDD through the detector: open with VDD absent (R7) and until
* VDD is good; wide for 0.6 V overdrive at VDD 1.62, ss
XA7 a3  vf    PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* weak pull (R7): holds PG off with VDD absent; the only static current while PG is low,
* gate at VDD so that it is nearly off with VDD present (blk_drv: 0.02 uA tt, 0.3 uA ff_hot)
XA8 pgl VDD   a4  VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XA9 a4  VDD   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* NMOS go: ngb low when ln, not lp, PG sensed off, VDD good; ln or lpb falling ends it
XB1 ngb ln    VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XB2 ngb lpb   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XB3 ngb pgoff VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
XB4 ngb ln    b1  PGND sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XB5 b1  lpb   b2  PGND sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
XB6 b2  pgoff b3  PGND sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* foot on vf and weak pull (R7), as for PG
XB7 b3  vf    PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5
+ ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.019 nrs=0.019
XB8 ngb VDD   b4  VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XB9 b4  VDD   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* PG taper, about x4 a stage: 500 um last stage into 31 pF; the last PMOS
* (340 um) takes PG up in under 3 ns at ss_hot with LX slewing
XP1 pgl p1  VIN PGND drv_invh wp=5  mp=1  wn=3  mn=1
XP2 p1  p2  VIN PGND drv_invh wp=10 mp=2  wn=7  mn=1
XP3 p2  p3  VIN PGND drv_invh wp=10 mp=8  wn=10 mn=4
XP4 p3  PG  VIN PGND drv_invh wp=10 mp=34 wn=10 mn=16

* NG taper, about x4 a stage, into 19 pF. The last NMOS is 350 um, three
* times what the falling edge needs: when the PMOS turns on at an np hand-over
* LX rises 4 V in about 0.5 ns, and through the array's gate-drain capacitance
* it pulled the off NG back up to 0.51 V at ff_hot with 110 um; 350 um holds
* it near 0.2 V (blk_drv, off_gate_v)
XN1 ngb n1  VIN PGND drv_invh wp=10 mp=2  wn=7  mn=1
XN2 n1  n2  VIN PGND drv_invh wp=10 mp=8  wn=10 mn=3
XN3 n2  NG  VIN PGND drv_invh wp=10 mp=30 wn=10 mn=35

.ends drv
