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
8. **Peak current read 10 to 15 mA high at every LX edge.** The benches took
   the inductor current at the inductor's terminal, which includes the
   current of the 2 pF across the winding; it rings at each LX edge (lowvout
   at ff_cold: 297.6 mA at the terminal, 284.7 mA in the winding). Fix: the
   benches read the winding current, i(Lout).
9. **A 30 ns runt pulse after a long off-phase (lowvout at ss_hot).** The
   on-time watchdog compared the low six bits of the phase timer, which still
   held the off-phase's count at the first clock edge after a direct
   hand-over. Fix: each watchdog compares only counts of its own phase. An
   RTL run with off-phases of 60 to 199 cycles before a direct hand-over cut
   three on-phases short before the fix and none after.
10. **A second on-phase started at 266 mA, peak 425 mA (lowvout at ff_cold).**
    The new peak detector's 10 uA sinks sat on the shared NB line; their
    channel charge kicked NB by +33 mV at each enable and -24 mV at each
    disable, recovering over about 100 ns. The disable kick landed as zcd
    started, which then put out a ZC pulse 67 ns after ZCEN, past the
    logic's shortest blanking, and the logic handed over to the PMOS with
    the current still at 266 mA. Fix: pkdet samples NB while disabled and
    holds it while enabled (and zcd likewise); NB now moves -4.5 to +12 mV.
11. **The extracted driver made the whole-converter benches three times
    slower** (start at tt 157 s, loop 19 CPU-minutes). Magic extracts each
    finger as a device: 171 devices where the schematic has 45. Fix:
    flow/merge_fingers.py writes parallel fingers as one device with m;
    start at tt takes 76 s.
12. **1.8 V devices saw 2.17 V (start at ff_cold).** zcd's VG pull-down, a
    thin-oxide device with its source on PGND, had VDD on its gate while
    PGND rang 0.2 V below VSS. Fix: a thick-oxide device. Open: the level
    shifters' input inverters put out up to 2.05 V at ff_cold (VDD 1.98 V).
    Cause, from the node waveforms of start at ff_cold: each inverter's
    output steps past its rail by 20 to 75 mV for about 20 ps while its own
    input switches, as the input edge (PON and NON from the logic's buf_2,
    under 50 ps) passes through the gate-drain capacitance before the
    opposite device conducts; no VIN-domain node is involved. Every CMOS
    node with a finite edge does this, and the row's limit equals the ff
    corners' VDD, so it cannot be met by sizing. The first three attempts
    left no record and were run again on the schematic driver, start at
    ff_cold, one record each in doc/stress_18v: inverters three times
    stronger 2.051 V, about 10 fF more on each input node 2.059 V, that and
    5 kohm in series with each shifter's input 2.058 V, against 2.047 V with
    no change. A fourth, thick-oxide second and third stages, read 2.093 V
    on pairs that then touch no 1.8 V device. None is kept; the row stays
    open at 2.05 V and names the first three records as out of reach.
13. **Standby current 22.9 uA at ff_cold, then 21.4 uA at ss_hot, against
    15 uA (clean-clone runs), with BOOST high in the window.** Runs of the
    logic alone as kit transistors showed the wake-up count ending after 93
    gated-clock edges at ff_cold and 106 at tt, where 130 are due: the
    counter skipped states. At chgtol 1e-13 the integrator took 0.3 to
    0.4 ns steps straight across each clock edge, and the flops' master and
    slave switched in the same step. A numerical fault, not the circuit's:
    the same deck with more vectors saved read 2.97 uA at ss_hot, the count
    changed from run to run, and at chgtol 1e-14 it was still 114 at
    ff_cold. A clock with breakpoints through each edge gave 130 at ff_cold
    but not at ss_hot; a clkbuf_16 after the clock gate, tried at 1e-13,
    gave 64, and was not kept. Fix: chgtol 1e-15 in the two benches that run the
    logic as kit transistors (standby, blk_logic_energy): 130 edges and
    ready at 4.251 us at ff_cold and at ss_hot, for twice the CPU time
    (29 CPU-minutes for the logic alone at ff_cold).
    Note 6 may have been the same fault; its case was not run again with
    the old clock gate.

14. **Standby took 22 to 30 minutes a corner, most of CI's time, after the
    fix of note 13.** Its 4 us wake-up ran the logic as kit transistors at
    chgtol 1e-15, about 3 s of CPU time for each clock edge; with the clock
    gated, the clock pin and the gate's latch still toggle at 32 MHz, so the
    window cost nearly as much. chgtol 1e-14 and 1e-13 are no way out: the
    count came out short again, and with the clock gated the logic alone
    drew 1.22 and 1.28 uA at ff_cold where 1e-15 and 3e-16 give 1.03 and
    1.04 uA. Fix: standby starts from the state that the wake-up leaves,
    read from an Icarus run of the same netlist and set on each flop's
    storage nodes (flow/ready_state.py), and runs 2.5 us; the bench fails
    if act falls or the clock gate opens. Standby then read 3.1987 uA at tt
    and 3.4961 uA at ff_cold where the full wake-up had read 3.1984 and
    3.4987 uA (clean-clone run of 8aeda02), in 6.3 and 6.9 CPU-minutes, where
    that run took 23 and 30 minutes with eight runs at once.

## bias

No failure was met.

## decap

1. **VIN rang 190 mV peak to peak 20 ns after each gate edge (blk_drv,
   tt).** The bare gate array leaves the bond inductance damped by the bonds'
   0.1 ohm alone (decay time about 20 ns). Fix: 1 ohm of met3 in series with
   the 300 pF; ringing 9 to 12 mV, droop 0.12 to 0.16 V, overshoot 0.20 to
   0.23 V at every corner.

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
   Open: the kept bench fbcmp_offset reads 6.3 mV at 3 sigma over 100
   samples at tt (2.1 mV sigma).
8. **From idle a 1 mV step took 0.51 to 0.79 us against 0.3 us, and the ramp
   lag was 0.97 to 1.28 mV (E4; blk_fbcmp with BOOST from SET through the
   logic's own cells).** The bench had measured only with BOOST already high
   (0.16 to 0.24 us), which the logic never gives at a trip from idle: from
   idle the second stage runs at 0.14 uA and slews its output through M6's
   gate. A faster comparator was tried: the second stage at 0.29 uA paid for
   by a 0.07 uA reference, M6 small, BOOST unused (its edges made SET glitch
   once the stages were fast), a filtered first-stage tail against chatter.
   It met 0.3 us (0.18 to 0.29 us) at no cost in standby, but at wake-up
   with VOUT above target SET went high until 3.7 to 4.9 us after ACT rose
   (ss_cold the latest): the 0.07 uA reference took about 3 us to pull the
   bias gates down, and the second stage came up before the first. The logic
   takes SET 4 us after EN, so the wake-up would start a pulse that VOUT did
   not ask for. A kick from ACT's inverse through a MIM onto the filtered
   bias, and the second stage on the filtered node, still left 4.4 us at
   ss_cold. Not kept; open. The lag from idle costs 2.9 to 3.8 mV of extra
   undershoot at VOUT on the loop's 3.85 mV/us slope.
9. **blk_fbcmp voided its own run.** A window check summed comparisons in a
   let, which ngspice rejects, and a measure that looks for SET dropping
   after a trip fails where it does not drop. Fix: the check as if
   statements, and those measures listed as expected to fail.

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
   replica is tapped at the VIN and LX pins, so the straps lie outside it
   and the ratio is about 1780, not 2000. Open: with the floor and its
   mirror the VIN pin of pkdet carries 170 uA at the peak at ff_cold
   (blk_pkdet), against a 160 uA budget.
6. **Peak current spread of 8 to 10 mA sigma over mismatch.** The Vds loop's
   W10 L1 pair (3.8 mV sigma each, 1.8 to 3.1 mA per mV of offset) gave 7 to
   12 mA of it. Fix: a W200 L2 pair on matched static sinks, a low-Vt
   comparator pair of W32 L2: 1.9 mA sigma at ss_hot and 2.6 mA at ff_cold
   (blk_pkdet, 20 samples).
7. **A larger pair with its NMOS mirror started too slowly.** With W50 L16
   and a W4 L20 mirror the mirror's gate had to rise 2.4 V at 5 uA: the
   loop output overshot to 3 V and PK fired 80 to 125 ns after PKEN. Fix:
   the mirror replaced by two sinks on a static bias line.
8. **Loop phase margin 25 to 28 deg (isense).** The W50 L16 pair put about
   1.5 pF on the replica's drain. Fix: W200 L2 at 10 uA: 84 to 91 deg.
9. **Loop output pinned at 0 V at zero current, 90 ns to recover.** With
   static sinks nothing kept the pass device conducting. Fix: a floor source
   into the replica's drain that returns M2's sink current and 2 uA more.
10. **Threshold crept by 3 % over the first microsecond.** Large sinks on NB
    (W20 L4, W50 L5) kicked NB by 60 to 70 mV at each enable; M2's current,
    which the replica supplies besides the sense current, moved with NB.
    Fix: sampled bias nbs, and the floor source fed from the same nbs, so
    the two currents move together.
11. **NB took 4.5 us to settle at wake-up (start at ss_hot).** A 2 pF hold
    capacitor on nbs, charged from the 1 uA bias, was still rising when the
    first pulse came. Fix: 0.5 pF and W10 L2 sinks; NB settles by 2 us.
12. **Comparator trip 33 ns at 1.52 mA/ns at ss with resistors low (make
    crossed).** A standard PMOS pair needs 1.18 V gate-source at ss and
    -30 C, which left the tail source 43 mV at VDD 1.62 V. Fix: low-Vt pair
    of the same area; 23 to 28 ns at every corner.
13. **The offset bench took over 10 minutes a corner under signoff.** DC
    sweeps run 18 times slower under the kit's HSPICE-compatible settings.
    Fix: bisection of operating points; 12 s a corner.
14. **The floor diode's gate could pass 1.8 V while disabled (C7).** Removed
    with the NMOS mirror it served; the sense loop has no 1.8 V device on a
    floating node (start prints the stress of its 1.8 V devices).
15. **Trip delay 23 to 28 ns, over the 25 ns budget at four corners and a
    crossing (E7).** The comparator's PMOS bias starts from VDD at each
    enable, and its 2 uA reference slewed the gates of 17 W2 L2 units for
    about 150 ns, as long as a 1.52 mA/ns ramp takes to reach the threshold.
    Tried: 2 pF on VREF2 (27.1 ns, worse); the Vds pair at L1 (24.6 ns, for
    1.4 times its offset); an 8 uA reference (22.8 to 24.0 ns, but it kicked
    NB by 50 to 56 mV). Fix: the bias, tail and load units at W1 L1 and the
    enable kick cancelled (note 16): 20.0 to 22.4 ns at 1.52 mA/ns at every
    corner and crossing (blk_pkdet).
16. **The sampled bias was not held (E9).** Its resistor is 0.87 Mohm, not 5,
    and its MIM 0.52 pF, not 2: 0.34 to 0.58 us. The enable kick of 23 to
    36 mV on the held node decayed during the on-phase and moved the
    threshold by up to 7 mA. A 20 us hold would take 40 Mohm of poly, and
    the benches that take an operating point with PKEN high need a path to
    NB. Fix: a 14 fF MIM from ENB to the held node; it stays within 7 mV of
    NB at the five corners, and the comments state the follower.
17. **With every unit drawn alone a sample read 11 to 12 mA low (E3).** With
    the m= groups split, sample 18 of the fixed seeds put the current at PK
    at 196.8 mA (0.60 mA/ns, ss_hot): pkdet_offset's slopes times that
    sample's drawn shifts give -11.1 mA, with the Vds pair, a sink and the
    comparator mirror each about 2.5 sigma one way. Fix: R_S at l=13.34
    (was 14.08): 201.8 mA.
18. **The peak-current window is used to within 2 mA at both ends.** After
    note 17 the lowest block sample is 201.8 mA (blk_pkdet, ss_hot,
    0.60 mA/ns) and the whole converter's highest, over 20 samples from VOUT
    0.1 V at ff_cold, 298.8 mA (make mismatch on commit fe478df), so its own
    rows, held 5 mA inside the window, miss at ff_cold (5 pulses above
    295 mA). Moving R_S trades one end for the other. Open; a term set by
    VIN - VOUT that cancels slope times delay would narrow it.
## zcd

1. **Tripped at -6 mV, and turned the NMOS off at +22 mA at 0.1 mA/ns.** The
   common-gate pair at L=0.5 gave a stage gain of only 15. Fix: pair W20 L1,
   loads at L=2, second stage W=2, and the early offset set by the input
   device at W=20.8 against W=20.
2. **ZC pulsed high 20 to 40 ns after ZCEN rose, ending 52 to 56 ns after
   it (C6).** The loads' bias gate slewed down from VDD at 4 uA while VG was
   still rising. Fix: the loads sit on a rail that is off while disabled, so
   their gate starts at VSS; VG is driven up first and the rail comes on
   1.5 to 2 ns later; the reference doubled to 8 uA. No pulse at any corner
   or in 20 samples; VG settled 8.6 to 14.9 ns after ZCEN (blk_zcd).
3. **blk_zcd could not run at any corner.** Its settle measure waited for VG
   to fall back through the upper edge of its band. Fix: the last crossing
   of the 1 mV band, and an error if VG is outside it at 110 ns.
4. **Extra NB mirror units kicked NB up 40 mV at ZCEN.** Fix: zcd samples
   NB while disabled and holds it on 0.4 pF, with two dummies taking back
   the sink's switching charge.
5. **A start-up timer on a long-channel NMOS varied 11 to 27 ns over
   corners.** Fix: dropped; the loads start 1.5 to 2 ns after ZCEN.
6. **VG's kick coupled DA up to 0.42 V while DA floated.** Fix: DA held low
   by a 5 V device until the rail is on.
7. **O rose to 2.26 V at ff_hot as PR stepped up.** Fix: a short P5 and
   8 fF on O.
8. **The first rail switch leaked 0.56 uA at ff_hot.** Fix: W16 L0.5,
   0.21 uA.
9. **The 1.8 V second stage saw 2.27 to 2.59 V with LX at -0.7 V.** Fix: a
   native 5 V cascode above it and a 5 V DA pull-down.
10. **The turn-off point spreads 13 to 18 mA sigma over mismatch (blk_zcd,
    20 samples at tt).** The matched PMOS loads and input pair set it. No
    row reads it; open against the +20 to -10 mA budget.
11. **That spread was drawn with one offset for each m= group (E3).** As
    separate instances it reads -18.9 to +15.8 mA at 0.68 mA/ns (sigma
    8.8 mA) and -1.4 to +32.4 mA at 0.1 mA/ns (sigma 8.7 mA), 3 and 6 of 20
    samples outside +20 to -10 mA (blk_zcd, 20 samples at tt). Still open.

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
6. **Dead times tripled on the first extracted driver (pn 27.9 ns at
   ss_hot).** The weak sense outputs carried long wires (24 fF on pgon,
   25 fF on ngoff). Fix: the PG sense compacted, the NG sense moved beside
   its go gate; pgon 4.2 fF, ngoff 6.7 fF.
7. **Overlapping contacts at the corners of the kit's guard rings (152
   mcon.2/ct.2 errors).** Fix: ring metal on two opposite sides only.
8. **Abutted thin-oxide rings overlapped their tap contacts.** Fix: rings
   0.5 um apart, joined on met1.
9. **Thin-oxide gate pads under the met1 minimum area (m1.6).** Fix: pads
   grown 0.12 um.
10. **A 0.025 um notch beside vias on drain stripes (m1.2).** Fix: stripes
    widened to 0.26 um where a via lands.
11. **PON to PG 11 ns at ss_hot with VIN 3.6 V on the extracted driver.**
    The drawn ngoff wire slowed the NG sense's weak pull-up. Fix: that
    PMOS W0.42 to W0.67 at L8: 9.9 ns.
12. **PON to PG 12.1 ns at ss_hot at its own VIN of 3.0 V, 10.3 ns at ff
    with VDD 1.62 V and VIN 3.0 V (make crossed).** The same PMOS has the
    least drive at VIN 3.0 V. At L4 it gave 9.5 ns at ss_hot, in a run on
    the extracted netlist with that one device changed; drawn as W1.34 at
    L8, the same strength, it breaks the n-well spacing of its stack, and
    drawn at L5 its guard ring landed on the NG strap (VIN shorted to NG).
    Fix: the whole sense pull-up 1.7 times stronger at lengths that keep
    each gate under the NG strap, W0.67 L6 and two W0.42 L8 in place of L8
    and two L20: on the extracted driver (blk_drv, five corners) PON to PG
    9.0 ns at ss_hot with VIN 3.0 V and the np dead time 2.3 ns at ff_cold
    with VIN 3.6 V, its other end (at least 2 ns).
13. **With VIN present and EN low, VDD returning over 100 us turned a switch
    fully on (blk_drv_novdd, every corner).** With a shifter's latch in its
    switch-on state, its go gate's VDD foot conducted once VDD passed one
    thick-oxide threshold, while the input pair could set the latch back only
    from 0.73 V (ff_hot) to 1.00 V (ss_cold): 3.0 to 3.6 V of gate drive for
    about 15 us. The whole circuit's pdown, with its VDD-return phase, read
    under 1 uV on the old driver, because its VIN ramp left both latches off;
    only the bench that sets each latch first shows the fault. Fix: a VDD-good
    detector (drv_vgood) switches VDD onto the feet only from 1.23 to 1.41 V
    and takes it off below 1.08 to 1.17 V.
14. **The detector's first load turned on after its sense stack.** A thin
    PMOS load needs about 1 V of VDD before it carries 10 nA, so at 0.8 V the
    thick sense stack already held the sense node low and the detector read
    good. Loads of thin PMOS, and stacks with a diode under or over the sense
    device, gave trips of 0.9 to 1.8 V with 0.3 to 0.6 V between ff_hot and
    ss_cold. Fix: twelve lvt PMOS units against six thick NMOS units, all
    W0.42 L20, which trip in moderate inversion at 1.13 to 1.28 V with
    0.15 V between the corners, at 0.1 to 0.2 uA from VDD.
15. **The detector's VIN latch did not reset until 0.84 V at ss, -30 C and
    VIN 3.6 V (make crossed on the extracted driver).** Its NMOS (W1) needed
    1.16 V of gate to beat the latch PMOS (W0.42 L2) at VIN 3.6 V, above the
    falling threshold on its gate; the schematic had passed by 10 mV.
    Fix: PMOS L8 and NMOS W4, which flip with 0.92 to 0.97 V; the falling
    threshold is now 1.12 V there.
16. **The off NG rebounded to 0.51 V of drive at ff_hot (E2).** At each
    NMOS-to-PMOS hand-over LX rises about 4 V in 0.5 ns and the array's
    gate-drain capacitance pulls NG up through the last stage's 110 um NMOS;
    the dead-time measurement took only each gate's first crossing and never
    saw it. A clamp on NG driven by the PG stage's input held it at 0.35 V
    with 80 um and 0.21 V with 240 um. Fix: the last NG stage's NMOS at
    350 um, which loads no node of the PG side: 0.20 V at ff_hot, and the
    measurement fails on any rebound above 0.5 V.
17. **The PG edge took 3.07 ns at ss_hot against 3 ns (E8).** The gate
    charge had been measured with the drain static (76 pC at tt), while the
    slewing drain takes 101 pC. Fix: the last PG stage's PMOS 340 um (was
    300) and its driver's NMOS 40 um (was 30): 2.72 ns.
18. **Dead-time and delay margins were read on nominal wire capacitance
    (E5).** signoff gives the extraction's capacitors their nominal values at
    every corner. Scaled by the kit's field-oxide factor (1.19 at ss, 0.81 at
    ff) the np dead time at ff_cold falls from 2.37 to 2.24 ns, and the pn
    dead time and PON to PG at ss_hot grow from 13.2 to 14.0 ns and from
    8.0 to 8.3 ns. Fix: the drv_capscale bench and its rows at every corner;
    every row is met.
19. **A drawn cell moved by one hundredth of its intended offset.** Magic
    read the bare -1 of `getcell ... parent -1 0` in lambda, so the detector
    sat at x = -0.01 um. Fix: `-1um`.
20. **make layout kept a stale driver.** The GDS rule depended on
    layout/drv.tcl only, so a change in layout/drv_vg.tcl, which it sources,
    rebuilt nothing and signoff's LVS failed on the old latch. Fix: both
    scripts are prerequisites.

## logic

1. **With EN low from power-up, act, pon, non, pken and zcen were unknown
   (reset test, RTL).** The reset synchroniser's flops were modelled on
   `negedge en`, which never comes when EN is low from the start and the
   clock is blocked, so rst_n stayed unknown and reached every output. Fix:
   the synchroniser and the ready flop are kit reset flops (dfrtp, the
   cell synthesis had already chosen), whose models reset on the level of
   RESET_B, as the silicon does; ready known at EN rising keeps the clock
   gate open, so the first edge clears the other registers.
2. **The watchdogs ended a phase after 66 and 513.5 cycles (2.06 and
   16.05 us) where 2 and 16 us are the most (logic bench).** Each time-out
   registers two edges after its count. Fix: counts of 62 and 510; the
   bench now holds each watchdog within 61 to 64 and 509 to 512 cycles.
3. **The direct hand-over's decision flipped for a ZC 1 ps either side of the
   rising edge where set_sync changed (logic bench, ZC at the edge: 10
   failed checks on the earlier RTL; E11).** set_sync, updated on that
   edge, enabled the on-phase flop's asynchronous set, so a ZC there gave
   the set pin a pulse as short as their separation, at the flop's own clock
   edge. Fix: set_fall, a falling-edge copy of set_sync, enables the
   hand-over; a ZC within one clock-to-Q of a falling edge can still shorten
   the set pulse, and the flop then has half a period to settle before its
   next clock edge. The flow needs one false path, from set_fall to the
   outputs, whose recovery at the on-phase flop stays timed.

## model

1. **The feedback comparator's deck failed at ss_hot.** It raised BOOST
   while SET was high, which drops SET for about 0.18 us from 0.33 us after
   BOOST (fbcmp, 1 mV below the trip, at tt and ss_hot); in the loop this
   falls inside the on-phase, where the logic ignores SET. Fix: the deck
   raises BOOST with SET low and measures the idle and boosted trip points
   apart.
2. **ZC tripped before its blanking ended in the zero-current detector's
   slow ramp.** The ramp started too close to the detector's offset. Fix:
   the ramp holds 40 mA for 112 ns first.
3. **The model ran at 120 us of CPU time a 0.5 ns step in Icarus.** Every
   read of a real variable went through the slow access path. Fix: the
   arithmetic inlined, decay factors computed once, outputs refreshed every
   10 ns while the steps stay at 0.5 ns: 50 to 56 CPU-seconds a corner,
   block runs included.

## flow

1. **Nothing from pk or zc to the outputs was timed ("No paths found").**
   Those paths run through the phase flops' asynchronous set and reset
   pins, which the timer leaves out by default. Fix: flow/timer.tcl enables
   them in every step of the flow and in the report.
2. **The hand-over budget lost the outputs' output delay.** An output delay
   on pon, non, pken and zcen was subtracted from their 3 ns limit from pk
   and zc. Fix: a clock-to-port bound of 11.25 ns in its place.
3. **The hand-over slack was 0.35 ns at the slow corner.** The flow's
   default port buffer was a delay cell (clkdlybuf4s15_1), about 1 ns. Fix:
   buf_2 at the ports: 2.31 ns of the 3 ns at the slow corner.
