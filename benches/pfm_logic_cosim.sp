* ============================================================================
* pfm_logic_cosim.sp  pfm_ctrl netlist in Icarus behind kit boundary cells
* ============================================================================
* The synthesised gate netlist runs in d_cosim. Every signal crosses through
* a kit cell at transistor level (buf_1 in, buf_2 out), so the analog blocks
* see real input loads and real output edges. The bridges themselves are
* thresholds only: 10 ps in, 50 ps out, so no hidden 1 ns delay is added.
* The input bridge has one threshold: a band between two would pass through
* the unknown state, and Verilog counts 0-x-1 as two rising edges.

.subckt pfm_logic EN CLK SET PK ZC ACT BOOST PON NON PKEN ZCEN VDD VSS

* input cells
Xi_en  EN  VSS VSS VDD VDD en_b  sky130_fd_sc_hd__buf_1
Xi_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_1
Xi_set SET VSS VSS VDD VDD set_b sky130_fd_sc_hd__buf_1
Xi_pk  PK  VSS VSS VDD VDD pk_b  sky130_fd_sc_hd__buf_1
Xi_zc  ZC  VSS VSS VDD VDD zc_b  sky130_fd_sc_hd__buf_1

* netlist in Icarus
Ain  [en_b clk_b set_b pk_b zc_b] [d_en d_clk d_set d_pk d_zc] pfm_logic_in
Actl [d_en d_clk d_set d_pk d_zc] [d_act d_boost d_pon d_non d_pken d_zcen] pfm_logic_sim
Aout [d_act d_boost d_pon d_non d_pken d_zcen] [act_a boost_a pon_a non_a pken_a zcen_a] pfm_logic_out

* output cells
Xo_act   act_a   VSS VSS VDD VDD ACT   sky130_fd_sc_hd__buf_2
Xo_boost boost_a VSS VSS VDD VDD BOOST sky130_fd_sc_hd__buf_2
Xo_pon   pon_a   VSS VSS VDD VDD PON   sky130_fd_sc_hd__buf_2
Xo_non   non_a   VSS VSS VDD VDD NON   sky130_fd_sc_hd__buf_2
Xo_pken  pken_a  VSS VSS VDD VDD PKEN  sky130_fd_sc_hd__buf_2
Xo_zcen  zcen_a  VSS VSS VDD VDD ZCEN  sky130_fd_sc_hd__buf_2

.model pfm_logic_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p)
.model pfm_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=50p t_fall=50p)
.model pfm_logic_sim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/pfm_cosim.vvp"]

.ends pfm_logic
