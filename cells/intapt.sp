* ============================================================================
* intapt.sp  Intapt macro: PFM buck core and control
* ============================================================================
* Pins: VIN VDD VSS PGND LX FB VREF1 VREF2 IBIAS EN CLK. The control logic
* pfm_logic is defined by the bench: the synthesised netlist in d_cosim
* (benches/pfm_logic_cosim.sp) or as kit transistors (build/logic). The leaf
* blocks come from the sign-off configuration, which lists each one.

.subckt intapt VIN VDD VSS PGND LX FB VREF1 VREF2 IBIAS EN CLK

* analog blocks
Xbias IBIAS act nb VDD VSS                    bias
Xfb   FB VREF1 act boost nb set VDD VSS       fbcmp
Xpk   VIN LX pg VREF2 pken nb pk VDD VSS      pkdet
Xzc   LX PGND zcen nb zc VDD VSS              zcd
Xdrv  VIN VDD VSS PGND pon non pg ng          drv
Xps   VIN pg LX                               pswitch
Xns   LX ng PGND                              nswitch
Xdc   VIN PGND                                decap

* control logic
Xlogic EN CLK set pk zc act boost pon non pken zcen VDD VSS pfm_logic

.ends intapt
