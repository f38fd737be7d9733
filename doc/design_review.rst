=============================
Intapt design review findings
=============================

1. Scope
========

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and read only the requirements and the plan. Each finding below
has a failing case worked from the plan's own numbers. The second table keeps
the cases of a later reading of the plan, the third the review of the first
circuit, the fourth the review of the plan as changed after it, and the fifth
the review of the finished circuit. The last
column names the bench and figure, or the test, of this project that covers
each one; a cover that is not built yet is on the pending list
(``signoff/pending``).

2. Findings of the plan review
==============================

The table below gives each finding, its failing case, its severity and its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Peak current falls below 200 mA at ss_hot: R_S x1.177 turns a 215 mA
       threshold into 183 mA, plus 20 mA of slope x delay and a 3% ratio error.
     - Blocks ipk
     - Threshold term aimed at 223 mA at tt; replica inside the switch array;
       pk-path delay 12 to 25 ns at every corner.
     - ``start.ipk_ma`` at every corner and in the mismatch run;
       ``blk_pkdet`` prints the threshold and the delay apart at 0.60, 0.88
       and 1.52 mA/ns.
   * - R2
     - The NMOS-to-PMOS dead time is 125 to 166 ns, or absent, when the next
       on-phase waits for a clock edge after ZC.
     - Blocks deadtime_np
     - With set still asserted at ZC the logic drops NON and raises PON in one
       unclocked step; np is measured at direct hand-overs only, and the
       measurement fails with fewer than three.
     - ``start.deadtime_np_ns`` at every edge; tests
       ``test_deadtime_skips_idle_gap`` and ``test_deadtime_both_orders``;
       the logic bench's direct hand-overs with set held across ZC, after
       off-phases of 2 to 600 cycles (``logic.failures``, RTL and gates).
   * - R3
     - The efficiency window sits in the recovery from the wake-up droop: the
       output capacitor gains 0.13 to 0.27 uJ and tt reads 81 % for a true
       87.5 %.
     - Blocks efficiency
     - A bench source holds VOUT at 1.500 V until the wake-up is done; window
       of 20 whole pulses from the first pulse after an idle gap; efficiency
       refused when the stored energy moves more than 0.5 % of the load
       energy.
     - ``loop.estored_pct`` beside ``loop.efficiency_pct``; test
       ``test_efficiency_fails_on_10mv_drift``.
   * - R4
     - A halved NMOS array fails no binding row, and faults on the loop bench
       would rerun 5 x 6 CPU-minutes.
     - Blocks faults and CI time
     - Faults aimed at short benches (R_S at half length on ``start``; a
       floating comparator output on ``pdown``/``standby``; a cut via in the
       drawn driver; a shortened blanking count on the logic bench).
     - Faults ``rs_double_length`` (row ``ipk_pkdet``) and its second
       entry ``rs_double_length_model`` (row ``model_ipk``),
       ``zcd_output_float`` (``zcd_off_floating``), ``drv_cut_via`` (lvs of
       ``signoff/drv.toml``) and ``logic_blanking_short``
       (``logic_bench``); R_S is planted at twice its length (D4).
   * - R5
     - The model's wake-up from 0 V takes 255 to 276 us at ss_hot against
       300 us when the gaps between pulses are counted.
     - Degrades model_wakeup
     - Direct hand-over removes the gaps; ss_hot peak kept above 210 mA.
     - ``model.t_settle_us`` at every corner (row ``model_wakeup``) and
       ``model.settle_charge_ma``, the mean net current into the output
       capacitor up to the 3 % band.
   * - R6
     - The clock pin and clock gate draw 1.1 to 1.2 uA with the clock gated
       or EN low, missing from the quiescent budgets.
     - Degrades standby and powerdown
     - EN blocks CLK at the first cell of the logic; a budget line for the
       clock pin.
     - ``standby.iq_ua`` and ``pdown.ioff_ua`` with the logic as kit
       transistors.
   * - R7
     - With VDD absent a cross-coupled level shifter can hold the PMOS on.
     - Breaks "switches off with EN low"
     - Each go gate of the driver has a VDD-gated foot and a weak pull to its
       off level.
     - ``pdown.vgs_on_max_v`` in both phases; ``blk_drv_novdd``.
   * - R8
     - Disabled comparators leave SET, PK and ZC floating into the logic's
       input cells.
     - Blocks standby and powerdown
     - Every comparator drives its output to VSS while disabled; the clock
       gate's enable is qualified with EN.
     - ``standby`` and ``pdown`` print ``set_v``, ``pk_v``, ``zc_v``, held by
       project rows at 0.16 V.
   * - R9
     - With EN low the IBIAS pin floats up against the 1 uA source.
     - Overstress and a flattered figure
     - ACT low sinks IBIAS to VSS through a small NMOS; quiescent figures
       count the IBIAS pin.
     - ``pdown.ibias_peak_v`` (row ``ibias_pin_disabled``);
       ``start.nb_overshoot_mv``.
   * - R10
     - A 1 us comparator turns single pulses into bursts of four.
     - Degrades ripple
     - fbcmp delay at most 0.3 us for a 1 mV step, with BOOST raising its
       bias while the clock runs.
     - ``blk_fbcmp`` (``t_fall_1mv_us``, ``t_rise_1mv_us``, ``ramp_lag_mv``);
       ``loop.pulses_per_set`` and ``loop.ripple_mv``.

3. Cases of the second reading
==============================

Two cases came from a second reading of the plan and the specification. Both
held for the plan; the table gives what covers them now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The level shifters are only run with VDD and VIN moving together;
       VDD 1.62 V with VIN 3.6 V at the slow process is their worst case.
     - Blocks dead time, switch off
     - Shifter input NMOS sized for that case (W10 L0.5 against a W0.75 L1
       latch PMOS).
     - ``blk_drv_lv`` at every corner, rows ``drv_lv_deadtime_pn``,
       ``drv_lv_deadtime_np`` and their maxima, ``drv_lv_delay``.
   * - S2
     - At VOUT 0.1 V the slope near the peak is 1.52 mA/ns at ff_cold, so
       the peak reaches about 306 mA; the start bench only sees VOUT 1.45 V.
     - Blocks ipk
     - pk-path delay kept short and flat (14 to 19 ns at 1.52 mA/ns).
     - ``blk_pkdet.pk_peak_ma_152`` at every corner, row ``ipk_low_vout``.

4. Review of the first circuit
==============================

The first whole circuit was read and run at tt and the extreme corners, with
mismatch samples of other seeds. The table gives each finding and what now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The peak current leaves its window under mismatch at ss_hot and
       ff_cold (sigma about 10 mA).
     - Blocks ipk
     - ``benches/pkdet_offset.py`` found the Vds loop's W10 L1 pair giving
       7 to 12 mA of it. The pair is now W200 L2 on matched static sinks with
       a sampled bias, the comparator pair low-Vt W32 L2: sigma 1.9 mA at
       ss_hot, 2.6 mA at ff_cold.
     - Rows ``ipk_pkdet_060_mismatch``, ``ipk_pkdet_088_mismatch`` and
       ``ipk_pkdet_152_mismatch`` on ``blk_pkdet``, 20 samples at ss_hot and
       ff_cold; the whole converter over 20 samples in ``make mismatch``.
   * - C2
     - A high threshold stops ``blk_pkdet`` instead of failing a row.
     - Hides a miss
     - Every ramp runs past 450 mA; PK is read from the end of the logic's
       shortest blanking, and a PK still high there fails the run.
     - The same rows, every sample printing a figure.
   * - C3
     - pswitch's strap estimate did not follow from its stated geometry.
     - Efficiency and peak current untrustworthy
     - A floorplan of both arrays in the cells' headers (outline, layers,
       widths, via counts); VIN 21 and LX 15 mohm for pswitch, PGND 17 and
       LX 12 mohm for nswitch, and the plate-to-plate capacitance. The
       replica stays tapped at the pads, so the 36 mohm of pswitch's straps
       sit inside the sense ratio.
     - ``loop`` at tt with the new straps: see the README's results.
   * - C4
     - The driver held 0.1 mm2 of decoupling.
     - Inflates the layout
     - ``cells/decap.sp``, placed by the top on the same pins and included
       by ``blk_drv``; 1 ohm of met3 in series damps the bond ringing.
     - ``drv`` LVS against the schematic without it (``signoff/drv.toml``);
       rows ``decap_droop``, ``decap_overshoot``, ``decap_ringing`` on
       ``blk_drv``.
   * - C5
     - Two driver benches differed in VIN alone.
     - Maintenance
     - One deck, ``blk_drv``; the level-shifter rows pin ``at = {vin = 3.6}``.
     - Rows ``drv_lv_deadtime_pn``, ``drv_lv_deadtime_np``, ``drv_lv_delay``.
   * - C6
     - zcd's start-up glitch ended 6 ns inside the shortest blanking.
     - May end the off-phase at its start
     - The loads start from VSS on a rail switched on after VG; NB sampled
       while disabled. No glitch at any corner or sample.
     - Rows ``zcd_glitch`` (every corner) and ``zcd_glitch_mismatch`` (20
       samples at tt) on ``blk_zcd.t_ready_ns``, at most 31.25 ns.
   * - C7
     - A 1.8 V device in pkdet could be overstressed while disabled.
     - Reliability
     - The floor diode is gone with the NMOS mirror; zcd's VG pull-down is
       now a 5 V device. Open: the level shifters' input inverters reach
       2.05 V at ff_cold, each output stepping 20 to 75 mV past its rail for
       about 20 ps as its own input edge passes through the gate-drain
       capacitance; with the limit equal to VDD at the ff corners, three
       attempts (stronger inverters, more load, an input RC) left 2.01 to
       2.05 V (doc/failures.md).
     - Row ``stress_18v`` on ``start.stress_18v_max_v``, at most 1.98 V;
       pending at ff_cold and ff_hot.
   * - C8
     - The loop's efficiency leaves out the logic's switching energy.
     - Figure not fully honest
     - Measured once from the logic as kit transistors: 24.3 pJ a pulse,
       0.021 % of the output power at the loop's 2 us period (32 pJ at the
       bench's earlier tolerance, which let the flops race; doc/failures.md).
     - ``blk_logic_energy`` at tt (not in CI); stated beside the efficiency
       in the README.
   * - C9
     - The on-time watchdog fired at the first edge of an on-phase after a
       long off-phase.
     - Blocks ipk at low VOUT
     - Each watchdog compares only counts of its own phase.
     - ``lowvout.ipk_ma`` and ``ton_ns`` at every corner (row
       ``ipk_low_vout``); the logic bench's hand-overs after off-phases of
       2 to 600 cycles, each next on-phase held until its PK
       (``logic.failures``).

5. Review of the changed plan
=============================

A second review read the plan as changed after the first circuit. The table
gives each finding and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Kelvin taps widen the corner spread by 3 mA at ss_hot and 7 mA at
       ff_cold.
     - Blocks ipk at ff_cold with mismatch
     - The replica stays tapped at the pads; the 36 mohm of straps inside the
       ratio come from pswitch's floorplan.
     - ``blk_pkdet`` rows at ss_hot and ff_cold over 20 samples.
   * - D2
     - The low-VOUT row read the current when PK rises, not at PMOS
       turn-off.
     - Hides a near-miss
     - A whole-circuit bench from VOUT 0.1 V; the R_S length centres the
       nominal peaks between ss_hot at 1.45 V and ff_cold at 0.1 V.
     - Row ``ipk_low_vout`` on ``lowvout.ipk_ma`` at every corner.
   * - D3
     - The mismatch target was set in percent at the wrong corner.
     - Blocks the mismatch rows at ff_cold
     - The sense loop's input-referred offset and each device's share are
       printed by ``pkdet_offset`` and stated in ``cells/pkdet.sp``.
     - ``blk_pkdet`` rows at ff_cold over 20 samples, sigma printed.
   * - D4
     - R_S at half its length is no catch.
     - Blocks the faults check
     - The planted fault puts R_S at twice its length.
     - Fault ``rs_double_length`` on row ``ipk_pkdet``; its second entry,
       ``rs_double_length_model``, on the model's peak row ``model_ipk``.
   * - D5
     - The decoupling budget "VIN within 3.0 to 3.65 V" cannot hold at the
       corners.
     - A budget no corner meets
     - Droop at most 0.35 V, overshoot at most 0.45 V, ringing under 50 mV
       from 20 ns after each gate edge, against each corner's VIN.
     - Rows ``decap_droop``, ``decap_overshoot``, ``decap_ringing`` on
       ``blk_drv``.

6. Review of the finished circuit
=================================

A review of the macro as it stood once every row, cell and fault was built
found the faults below, each seen in a run or read in a netlist. The table
gives each one and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With VIN present and EN low, VDD rising over 100 us turned a switch
       fully on for 10 to 17 us: the go gates' VDD foot conducts at one
       thick-oxide threshold while the shifters' input pairs set their latches
       only from 0.73 to 1.00 V of VDD (blk_drv_novdd with each latch set in
       its switch-on state: 3.0 to 3.6 V of gate drive at every corner).
     - Breaks "with EN low both switches are off"
     - A VDD-good detector in the driver (``drv_vgood``, drawn in
       ``layout/drv_vg.tcl``): a thick NMOS sense stack against an lvt load in
       the VDD domain, a VIN-domain latch with no static current, and a default
       that resets it with VDD absent. The go gates' feet take VDD through it,
       from 1.23 to 1.41 V rising and down to 1.08 to 1.17 V falling. It draws
       nothing from VIN but leakage and 0.05 to 0.33 uA from VDD.
     - Rows ``vdd_return`` (largest gate drive over the VDD return and
       failure, both latch states), ``vgood_margin``, ``vgood_headroom``,
       ``vgood_vin_current`` and ``vgood_vin_current_novdd`` on
       ``blk_drv_novdd`` at every corner; the locked ``pdown.vgs_on_max_v``
       now also over a 10 us VDD return with VIN present and EN low, the
       logic waking from VDD absent.
   * - E2
     - At the NMOS-to-PMOS hand-over LX's edge pulled the off NG back up to
       0.45 to 0.51 V of drive, unseen by the dead-time measurement.
     - Hides a near-miss
     - The dead-time measurement (``benches/measure.py``, ``blk_drv``) fails
       when the outgoing gate goes back above 0.5 V while the other switch is
       on; the NG stage's last NMOS is three times larger (350 um), which holds
       the off gate near 0.2 V.
     - Rows ``off_gate`` and ``off_gate_lv`` on ``blk_drv``, ``off_gate_start``
       on ``start``, every hand-over at every corner; tests
       ``test_offgate_known_answer``, ``test_offgate_both_orders``,
       ``test_rebound_above_on_level_fails_the_dead_time`` and
       ``test_rebound_in_the_dead_time_fails``.
   * - E3
     - Matched unit groups written with m= share one mismatch draw: zcd's load
       units gave a turn-off sigma of 17.8 mA at tt, and pkdet's groups made
       its mismatch runs disagree with ``pkdet_offset``.
     - Published figures wrong; zcd budget still missed
     - Every matched unit in pkdet and zcd is its own instance;
       ``pkdet_offset`` prints each unit and each group, and a test checks that
       two units give the share of one m=2 device. The zcd turn-off spread
       still misses its budget (README, block budgets not met).
     - ``blk_zcd`` over 20 samples at tt; rows
       ``ipk_pkdet_060/088/152_mismatch`` at ss_hot and ff_cold;
       ``tests/test_pkdet_offset.py``.
   * - E4
     - The feedback comparator's delay was measured with BOOST high, which the
       logic never gives at a trip from idle: from idle a 1 mV falling step
       takes 0.51 to 0.79 us against 0.3 us, and the ramp lag is 0.97 to
       1.28 mV at FB/3.
     - An unlisted budget miss
     - ``blk_fbcmp`` now measures from idle, BOOST coming from SET through the
       logic's own cells, beside the boosted case. A faster comparator met
       0.3 us at no standby cost but raised SET for up to 4.9 us after ACT at
       wake-up with VOUT above target (ss_cold), past the logic's 4 us wait,
       and was not kept. The miss is listed: 2.9 to 3.8 mV of extra
       undershoot at VOUT.
     - ``blk_fbcmp`` (from-idle and boosted figures, five corners; row
       ``fbcmp_idle_current``); README, block budgets not met;
       doc/failures.md, fbcmp 8.
   * - E5
     - The drawn driver's extracted capacitance is nominal at every corner,
       though ss loads the kit's cap-high file and ff cap-low: scaled by the
       kit's field-oxide factor the np dead time at ff_cold falls by 0.13 ns
       and the pn dead time and PON to PG at ss_hot grow by 0.8 and 0.3 ns.
     - Margins overstated
     - ``benches/drv_capscale.py`` runs blk_drv with every capacitor of the
       extracted driver times the corner's sw_fox_cap, read from the
       cap-corner file that the corner loads, since signoff simulates the
       extraction at its nominal capacitance at every corner.
     - Rows ``drv_capscale_*`` at every corner, at VIN 3.6 V and at VIN 3.0 V
       with VDD 1.62 V; ``tests/test_drv_capscale.py``.
   * - E6
     - The datasheet's headline peak current named no VOUT and left out the
       low-VOUT and mismatch runs.
     - A headline claim wrong
     - The headline gives the peak from VOUT 1.45 V, from VOUT 0.1 V and over
       mismatch samples, and the whole converter's mismatch run from
       ``doc/mismatch_values.csv``, which ``make mismatch`` writes, naming its
       commit.
     - ``tests/test_datasheet.py``
       (``test_headline_peak_current_names_each_vout_and_run``,
       ``test_mismatch_values_without_run_fail``).
   * - E7
     - The pkdet delay row ran only at ss_cold, which read 23.0 ns, while the
       other corners read 23 to 28 ns.
     - A row that could not see the miss
     - The comparator's bias, tail and load units at W1 L1, so its bias
       settles within the ramp; the sampled bias's enable kick cancelled (E9);
       R_S re-centred.
     - Row ``pkdet_delay`` (12 to 25 ns) on ``blk_pkdet`` at every corner;
       ``make crossed``.
   * - E8
     - Gate charge was measured with the drain static (76 and 45 pC at tt
       against 101 and 62 pC with LX slewing); PG rose in 3.07 ns at ss_hot
       against the 3 ns budget.
     - A budget miss unlisted
     - ``blk_drv_qg`` measures each gate with the drain slewing through
       20 ohm; the PG stage's last PMOS is 340 um (was 300).
     - ``blk_drv_qg`` at every corner; ``blk_drv`` ``pg_rise_ns``.
   * - E9
     - The pkdet sampled-bias "hold" is 0.87 Mohm on 0.52 pF, about one
       on-phase, not 10 us; the enable kick relaxed through it and moved the
       threshold.
     - Comments wrong; the hold does not hold
     - The comments state a 0.34 to 0.58 us follower (a true hold would take
       40 Mohm); a 14 fF MIM from ENB takes back the kick.
     - ``blk_pkdet``: the DC threshold against the current at PK at three
       slopes, every corner.
   * - E10
     - Standby left out the current drawn from the held output through LX and
       PGND (0.31 uA at ff_hot).
     - A figure a little low
     - ``standby`` adds the current that flows from the output into LX, and
       prints it apart (``ilx_ua``).
     - ``standby.iq_ua`` (locked standby rows).
   * - E11
     - The direct hand-over's asynchronous set was enabled by set_sync, which
       changes on the same clock edge: a ZC there flipped the decision (10
       failed checks on the earlier RTL with ZC 1 ps either side of the edge).
     - Rare metastability, no run showed it
     - ``set_fall``, a falling-edge copy of set_sync, enables the hand-over; a
       ZC within one clock-to-Q of a falling edge can still shorten the set
       pulse, with half a period to settle before the flop's next clock edge.
     - The logic bench's case with ZC at five positions about the edge, set
       leaving and reaching (RTL and gates, ``logic.failures``); the flow's
       slack with one false path from set_fall to the outputs.
   * - E12
     - Switch on-resistance at ss_hot was quoted at a 3.3 V gate drive; at its
       own VIN of 3.0 V the PMOS reads 0.518 ohm and the NMOS 0.326 ohm with
       straps.
     - Comments wrong, budgets met
     - ``cells/pswitch.sp`` and ``cells/nswitch.sp`` give Ron at each corner's
       own VIN; the model's block run already drives the gates at the
       corner's VIN.
     - The model bench's ``ron_p_ohm`` and ``ron_n_ohm`` at every corner.
   * - E13
     - The references' source resistance was unnamed; PKEN's kick on VREF2
       decays through it, so a larger one raises the peak threshold.
     - Condition unstated
     - Datasheet and README: at most 10 kohm.
     - Every transient bench drives both through 10 kohm.

The same review found the 1.8 V stress row pending as out of reach without the
records that a release needs. Four attempts are now recorded, one file each,
in ``doc/stress_18v``; the row names the first three in its ``out_of_reach``,
stays printed as unmet and is held by ``make release``.
