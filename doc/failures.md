# Intapt design failures

Each note gives what failed, its cause and its fix. Open items are also on
`signoff/pending`.

## Whole circuit

1. **Wake-up ended after 1.8 us instead of 4 us (start, tt).** The d_cosim
   input bridge had a band between two thresholds, so each clock edge passed
   0, x, 1, which Verilog counts as two rising edges. Fix: one threshold at
   VDD/2 in `benches/pfm_logic_cosim.sp`.
2. **VIN and PGND pins rang near 1 GHz at every hand-over (start, tt).** The
   1 nH bonds had no local charge on the die: VIN pin 2.8 to 4.1 V, PGND
   -0.6 to 0.6 V, LX down to -1.3 V, and the benches took 8000 time points
   a pulse. Fix: 300 pF of thick-oxide gate from VIN to PGND in drv; VIN now
   stays within 3.0 to 3.65 V and LX above -1.1 V.
3. **The standby and power-down benches ran for over ten minutes at tt.** The
   logic as kit transistors is a 9600-equation matrix, and each clock edge
   costs about 20 time points. Fix: KLU in those benches, the clock of the
   power-down bench stopped with VDD, and its phases shortened to 1.5 and
   6.5 us. Standby still took 3.5 CPU-minutes at tt against a 3-minute
   budget, because the 128-cycle wake-up runs first. Fix: one phase timer in
   the logic serves the wake-up count and both watchdogs, which never run
   together (24 counter and synchroniser flops instead of 35); standby now
   takes 1.7 CPU-minutes.
4. **Transient stalled at ss_cold and ss_hot under trapezoidal integration.**
   Seen in the driver benches with signoff's ngspice settings. Fix:
   `method=gear` in every bench.
5. **Loop efficiency refused (loop, tt): the stored energy moved -1.95 % of
   the load energy.** The feedback comparator's trip level drifted by about
   1.5 mV at FB/3 over the first pulses after VOUT was let go, so VOUT was
   still settling in the window. Fix: fbcmp's first-stage tail is no longer
   switched by BOOST (see fbcmp, note 5); the stored-energy change is now
   under 0.08 % at every corner, and the efficiency reads 87.0 to 88.9 %.
6. **Standby current 40 uA at ff_hot, with BOOST high through the window.**
   The logic as kit transistors never finished its wake-up count: the clock
   gate (dlclkp_1) drove all 37 flops on one unbuffered net, its falling edge
   took 0.6 ns at ff_hot, and two counter flops changed state on that falling
   edge. Fix: dlclkp_4 (0.35 ns); standby at ff_hot is now 4.3 uA. The flow
   with its clock tree comes later; until then this net has no buffer.
7. **Peak current of 223 mA reported at ff_cold for a pulse the run's end
   had cut.** The start measurement took the last, unfinished pulse. Fix: a
   pulse counts only once its PMOS has turned off inside the run.

## bias

No failure was met.

## fbcmp

1. **Delay 0.33 us and 0.55 us for a 1 mV step.** The second-stage NMOS (W5
   L4, m=2) loaded the first stage with 0.3 pF. Fix: second stage W5 L1.
2. **Trip 0.6 mV below VREF1 and lopsided delays (0.19 and 0.03 us).** The
   second stage at L=1 and the load at L=4 differ in threshold. Fix: the
   second-stage width set at 5 um to balance the delays; 0.3 to 0.5 mV of
   ramp lag remains and moves with the corner.
3. **Offset sigma 2.8 mV, one sample beyond 10 mV.** The pair (W10 L2) and
   load (W5 L4) were small, and the divider at w=0.35 adds 0.75 mV. Fix: pair
   W20 L4, load W10 L8, divider w=0.69: sigma 1.67 mV over 20 samples at tt.
4. **Delay back to 0.55 us after the larger pair.** The pair raised the FB/3
   node capacitance. Fix: feed-forward MiM from 5.5 to 11 um square, BOOST from
   4 to 8 units.
5. **Trip drift and SET chatter after each pulse (blk_fbcmp_pulse, tt: -2.5
   mV at FB over eight pulses, one extra SET edge at every trip).** Each
   BOOST edge moved the input pair's common source by 170 mV and kicked its
   channel charge into the 667 kohm divider tap (+50 and -35 mV at FB/3,
   lasting about 1 us), and each BOOST fall dumped the first stage's output,
   which recovered at the idle current over about 2 us. Tried first: a copy
   of the divider impedance on the VREF1 gate (kick residue 7 mV, pulses came
   in pairs), and a slowed BOOST edge (a slow tail change still moved FB/3 by
   6 to 10 mV). Fix: the first-stage tail (0.45 uA) is never switched; a
   3.3 Mohm resistor across the mirror limits the first stage's gain to 6 so
   it cannot rail; a symmetric second stage trips at balance at any bias;
   BOOST speeds up only the second and third stages, the third through a
   0.1 us RC. Drift -0.31 mV at FB (tt), no chatter at any corner.
6. **SET high at exact balance, so a first trip fired with no crossing.** The
   third-stage device was stronger than its load at balance. Fix: a load of
   twice the balanced current, idle and boosted.
7. **Offset 7.4 mV at 3 sigma against 5 mV (30 mismatch samples of the
   comparator alone at tt).** The pair and mirror give 2.0 mV sigma and the
   second stage about 1 mV. Doubling the pair's area meets it, but at the
   fixed 0.45 uA tail the 1 mV step then takes 0.67 us and the drift returns.
   Open.

## pkdet

1. **False trip 101 ns after PG fell.** When LX jumped to VIN the pair's bias
   node was pushed up by coupling and the pair was cut off for 100 ns. Fix: a
   100 fF MiM from that node to VSS.
2. **Loop output pinned near 0 V at zero current, 60 ns to recover.** Fix: a
   diode under the NMOS mirror keeps the output near the pass device's
   threshold; a wide 1.8 V diode (W=60) where a 5 V one drew 30 to 40 uA.
3. **Comparator delay 26 to 35 ns.** The first stage swung from 0 V into a
   70 fF gate on a 6 uA tail. Fix: 10 uA tail and a smaller second-stage
   input: 14 to 24 ns.
4. **Threshold fell to 139 mA at ss_cold when the floor diode moved below the
   enable switch.** The 5 V switch had only 1.1 V of gate drive there. Fix:
   reverted; the diode's gate can still rise above 1.8 V while disabled, which
   stays open.

5. **Sense current 159 uA at ff_cold against 150 uA (blk_pkdet).** The
   replica is tapped at the VIN and LX pins, so the switch array's straps lie
   outside it and the ratio is about 1780, not 2000. Open: a replica tapped on
   the channel side needs pswitch ports for the taps.
6. **Peak current spread 226 to 277 mA over 20 mismatch samples at tt
   (start), where the budget allows 1.5 % of offset.** The Vds loop's gain
   is only 29 dB and the comparator's pair is small. No row fails; open.

## zcd

1. **Tripped at -6 mV, and turned the NMOS off at +22 mA at 0.1 mA/ns.** The
   common-gate pair at L=0.5 gave a stage gain of only 15. Fix: pair W20 L1,
   loads at L=2, second stage W=2, and the early offset set by the input
   device at W=20.8 against W=20.
2. **ZC pulses high 20 to 40 ns after ZCEN rises.** The load's bias gate
   slews down from VDD at 4 uA while the input gate is still rising. The
   pulse ends 52 to 56 ns after ZCEN, inside the 62 ns minimum of the logic's
   blanking but with little margin. Open.

## drv

1. **Netlist failed with "Undefined parameter".** Subcircuit parameters named
   `ln` collided with ngspice's log function. Fix: renamed.
2. **Dead time 0.9 ns (pn) and 1.9 ns (np).** The skewed sense inverters
   tripped near the switches' own thresholds. Fix: long weak devices in the
   sense inverters (PG sense NMOS L20; NG sense PMOS L8 plus two L20).
3. **NON to NG off took 3.2 ns.** The NMOS go gate used the latch node that
   rises through the weak latch PMOS. Fix: both go gates are NANDs fed by the
   latch nodes that the input NMOS pull down.
4. **R7: with VDD absent the latch flipped during a VIN ramp and NG reached
   1.16 V.** At VIN near 1 V the latch PMOS were 70 times stronger than the
   pull. Fix: each go gate has a VDD-gated foot and a weak PMOS pull with its
   gate at VDD; static current with the PMOS on fell from 1.5 to 0.02 uA.
5. **Gate drive up to 0.42 V while VIN ramps through 0.8 to 1 V with VDD
   absent.** Every device is below threshold there and PG sits on the
   switch's capacitive divider. Above VIN 1.5 V it is under 0.1 mV. Open; it
   is below both switch thresholds.
