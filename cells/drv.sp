* ============================================================================
* drv.sp  switch gate drivers: level shifters, break-before-make, tapers
* ============================================================================
* PON high pulls PG to PGND (PMOS on); NON high drives NG to VIN (NMOS on).
* PON = NON = 0, or both high, leaves PG = VIN and NG = 0.
* Path: VDD-domain buffers -> cross-coupled level shifters -> go gates (NAND of
* own input, other input low, other gate sensed off, VDD present) -> tapers.
* Loads (blk_drv_qg, tt): pswitch gate 88 pC over 0..3.3 V (27 pF equivalent),
* 76 pC with full Vds; nswitch 53 pC (16 pF), 45 pC; 66..101 pC and 40..59 pC
* over the five corners.
* blk_drv, tt, schematic of the first circuit: dead time pn 5.5 ns, np 4.3 ns;
* PG edges 2.0/2.4 ns, NG 1.3/1.4 ns;
* 0.55 nJ a switching cycle, 0.47 nJ of it the switch gates.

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
.subckt drv VIN VDD VSS PGND PON NON PG NG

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

* PMOS go: pgl low when lp, not ln, NG sensed off, VDD present; lp or lnb falling ends it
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
* VDD foot: with VDD absent the stack is open (R7); wide for 0.6 V overdrive at VDD 1.62, ss
XA7 a3  VDD   PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
* weak pull (R7): holds PG off with VDD absent; the only static current while PG is low,
* gate at VDD so that it is nearly off with VDD present (blk_drv: 0.02 uA tt, 0.3 uA ff_hot)
XA8 pgl VDD   a4  VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XA9 a4  VDD   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* NMOS go: ngb low when ln, not lp, PG sensed off, VDD present; ln or lpb falling ends it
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
* VDD foot and weak pull (R7), as for PG
XB7 b3  VDD   PGND PGND sky130_fd_pr__nfet_g5v0d10v5 W=15 L=0.5
+ ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.019 nrs=0.019
XB8 ngb VDD   b4  VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XB9 b4  VDD   VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* PG taper, about x4 a stage: 460 um last stage into 27 pF
XP1 pgl p1  VIN PGND drv_invh wp=5  mp=1  wn=3  mn=1
XP2 p1  p2  VIN PGND drv_invh wp=10 mp=2  wn=7  mn=1
XP3 p2  p3  VIN PGND drv_invh wp=10 mp=8  wn=10 mn=3
XP4 p3  PG  VIN PGND drv_invh wp=10 mp=30 wn=10 mn=16

* NG taper, about x4 a stage: 410 um last stage into 16 pF
XN1 ngb n1  VIN PGND drv_invh wp=10 mp=2  wn=7  mn=1
XN2 n1  n2  VIN PGND drv_invh wp=10 mp=8  wn=10 mn=3
XN3 n2  NG  VIN PGND drv_invh wp=10 mp=30 wn=10 mn=11

.ends drv
