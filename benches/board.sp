* ============================================================================
* board.sp  off-chip parts around the Intapt macro
* ============================================================================
* Node names are those the benches probe. The bench supplies sup_in, sup_dd,
* ref1_src, ref2_src, en_src, clk_src and any hold on vout. Zero-volt sources
* sit at the pins so that pin currents can be read: input power is taken at
* the VIN and VDD pins, quiescent current adds the IBIAS and FB pins.

* VIN: source, 0.1 ohm, 4.7 uF board capacitor, 1 nH and 50 mohm bond
Rsup_in  sup_in  vin_b   0.1
Cvin_b   vin_b   0       4.7u
Lvin     vin_b   vin_l   1n
Rvin     vin_l   vin_p   0.05
Vpin_in  vin_p   vin     0

* VDD: source through 1 ohm, 1 uF at the pin
Rsup_dd  sup_dd  vdd_p   1
Cvdd     vdd_p   0       1u
Vpin_dd  vdd_p   vdd     0

* PGND and LX bond wires
Vpin_pg  pgnd    pgnd_l  0
Lpgnd    pgnd_l  pgnd_r  1n
Rpgnd    pgnd_r  0       0.05
Llx      lx      lx_l    1n
Rlx      lx_l    lx_b    0.05

* inductor: 2.2 uH, Q 20 at 1 MHz, 2 pF across; the benches read the winding
* current, i(lout)
Lout     lx_b    il_a    2.2u
Rl       il_a    il_b    0.69
Cl       lx_b    il_b    2p
Vil      il_b    vout    0

* output capacitor with ESR, 39 ohm load
Resr     vout    vcap    0.01
Cout     vcap    0       10u
Rload    vout    0       39

* sense and references
Vpin_fb  vout    fb      0
Rref1    ref1_src vref1  10k
Rref2    ref2_src vref2  10k
Iibias   vdd_p   ibias_p 1u
Vpin_ib  ibias_p ibias   0

* EN and CLK from 50 ohm
Ren      en_src  en      50
Rclk     clk_src clk     50
