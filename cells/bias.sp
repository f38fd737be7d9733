* ============================================================================
* bias.sp  1 uA bias diode and NB line, with disable
* ============================================================================
* IBIAS (1 uA from the pin) flows into the unit NMOS diode W=1 L=2; its gate is
* NB, mirrored by every block with devices of the same unit. ACT low pulls the
* diode node to VSS through a small NMOS, so the pin stays near 0 V and NB
* falls to VSS. The block's own current is the leakage of one inverter.
* blk_bias tt: NB 0.69 V, settles in 0.51 us after ACT rises, no overshoot.

.subckt bias IBIAS ACT NB VDD VSS

* unit diode: the reference every block mirrors
XD  nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pin to diode: pad wire estimate
Rpin IBIAS nbd 20

* disable: ACT low sinks IBIAS and pulls NB to VSS
* pull-down W=1 L=0.5: 1 uA at a few mV, low leakage while off
XPD nbd actb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* ACT inverter, long L for low leakage
XIP actb ACT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XIN actb ACT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* NB line to the blocks: met1 over about 1.5 mm, 0.6 kohm and 300 fF
Rnb1 nbd nbm 300
Cnb1 nbm VSS 150f
Rnb2 nbm NB 300
Cnb2 NB VSS 150f

.ends bias
