// ============================================================================
// pfm_ctrl_tb.sv  self-checking bench of pfm_ctrl with the analog model
// ============================================================================
`timescale 1ns / 1ps

module pfm_ctrl_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------
    localparam real PERIOD     = 31.25;        // 32 MHz
    localparam real FIRST_EDGE = PERIOD / 2;   // bench clock rises here, then every period
    localparam real GLITCH     = 5.0;          // bench detector pulse, ns
    localparam real SETTLE     = 1.0;          // ns before outputs must be known
    localparam real STEP       = 0.001;        // one step of the time precision
    localparam int  WAKE       = 128;          // cycles from act to the first pulse
    localparam int  BLANK      = 2;            // least blanking, cycles
    localparam int  ON_LIMIT   = 64;           // on-time watchdog, cycles (2 us)
    localparam int  OFF_LIMIT  = 512;          // off-phase watchdog, cycles (16 us)
    localparam int  LATE       = 3;            // watchdog's early margin, cycles
    localparam int  ON_CYCLES  = 40;           // on-phases of the hand-over loop
    localparam int  LONGEST    = 600;          // longest off-phase of that loop
    localparam int  NATURAL    = 6000;         // cycles of the model-driven run

    // ------------------------------------------------------------------------
    // Logic, analog model and the wires between them
    // ------------------------------------------------------------------------
    // EN and the clock get their levels from declaration initialisers, so EN
    // is low from power-up with no falling edge.
    logic en  = 1'b0;
    logic clk = 1'b0;

    wire act, boost, pon, non, pken, zcen;
    wire set, pk, zc;

    always #(PERIOD / 2) clk = ~clk;

    pfm_ctrl dut (
        .en    (en),
        .clk   (clk),
        .set   (set),
        .pk    (pk),
        .zc    (zc),
        .act   (act),
        .boost (boost),
        .pon   (pon),
        .non   (non),
        .pken  (pken),
        .zcen  (zcen)
    );

    // Model connection: while it is off, the model sees every switch off
    // and the bench holds each wire at its own level.
    logic connected = 1'b0;
    logic drive_set = 1'b1, drive_pk = 1'b1, drive_zc = 1'b1;
    logic bench_set = 1'b0, bench_pk = 1'b0, bench_zc = 1'b0;
    logic model_set, model_pk, model_zc;
    real  v_out, i_l, v_lx, e_in, e_load;

    localparam int ACT = 0, BOOST = 1, PON = 2, NON = 3, PKEN = 4, ZCEN = 5;

    wire [5:0] outputs = {zcen, pken, non, pon, boost, act};

    wire [5:0] seen = connected ? outputs : 6'b0;

    intapt_analog analog (
        .act    (seen[ACT]),
        .boost  (seen[BOOST]),
        .pon    (seen[PON]),
        .non    (seen[NON]),
        .pken   (seen[PKEN]),
        .zcen   (seen[ZCEN]),
        .set    (model_set),
        .pk     (model_pk),
        .zc     (model_zc),
        .v_out  (v_out),
        .i_l    (i_l),
        .v_lx   (v_lx),
        .e_in   (e_in),
        .e_load (e_load)
    );

    assign set = drive_set ? bench_set : model_set;
    assign pk  = drive_pk  ? bench_pk  : model_pk;
    assign zc  = drive_zc  ? bench_zc  : model_zc;

    // ------------------------------------------------------------------------
    // Output edges
    // ------------------------------------------------------------------------
    realtime rise_at [6];
    realtime fall_at [6];
    int      rises   [6];
    int      falls   [6];

    for (genvar index = 0; index < 6; index++) begin : watch
        always @(posedge outputs[index]) begin
            rise_at[index] = $realtime;
            rises[index]++;
        end
        always @(negedge outputs[index]) begin
            fall_at[index] = $realtime;
            falls[index]++;
        end
    end

    realtime set_rise_at;
    int      gated_edges = 0;

    always @(posedge set) set_rise_at = $realtime;
    always @(posedge dut.u_clk_gate.GCLK) gated_edges++;

    // Bench clock edges by arithmetic: the last edge at or before a time
    function automatic int edge_index(input realtime at);
        return $rtoi($floor((at - FIRST_EDGE) / PERIOD + 1.0e-6));
    endfunction

    function automatic int edges_between(input realtime from, input realtime to);
        return edge_index(to) - edge_index(from);
    endfunction

    function automatic bit on_edge(input realtime at);
        real position;
        position = (at - FIRST_EDGE) / PERIOD;
        return position - $floor(position + 1.0e-6) < 1.0e-6;
    endfunction

    function automatic real cycles_between(input realtime from, input realtime to);
        return (to - from) / PERIOD;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
            $display("    %s (at %0.3f ns)", detail, $realtime);
        end
    endtask

    // Never both switches, once the time step has settled
    always @(pon or non)
        if (pon === 1'b1 && non === 1'b1) begin
            #STEP;
            check(!(pon === 1'b1 && non === 1'b1), "switches_exclusive",
                  "pon and non high together");
        end

    // Unknown outputs, from the first settling time on
    logic [5:0] unknown  = '0;
    logic       watching = 1'b0;

    always @(outputs or posedge clk)
        if (watching)
            for (int index = 0; index < 6; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                    unknown[index] = 1'b1;
                    check(1'b0, "outputs_known",
                          $sformatf("output %0d of {zcen pken non pon boost act} is %b",
                                    index, outputs[index]));
                end

    // ------------------------------------------------------------------------
    // Bench steps
    // ------------------------------------------------------------------------
    task automatic cycles(input real count);
        #(count * PERIOD);
    endtask

    task automatic advance_to(input realtime at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    // Next rising clock edge, then a fraction of a period
    task automatic after_edge(input real fraction);
        @(posedge clk);
        if (fraction > 0.0)
            #(fraction * PERIOD);
    endtask

    // Wait for an output level, bounded by a count of periods; the last
    // step lets every edge of that time step be recorded.
    task automatic await(input int index, input logic level, input int limit);
        realtime deadline;
        deadline = $realtime + limit * PERIOD;
        while (outputs[index] !== level && $realtime < deadline)
            @(outputs or posedge clk);
        #STEP;
    endtask

    task automatic pulse_pk;
        bench_pk = 1'b1;
        #GLITCH bench_pk = 1'b0;
    endtask

    task automatic pulse_zc;
        bench_zc = 1'b1;
        #GLITCH bench_zc = 1'b0;
    endtask

    task automatic power_down;
        en        = 1'b0;
        connected = 1'b0;
        drive_set = 1'b1;
        drive_pk  = 1'b1;
        drive_zc  = 1'b1;
        bench_set = 1'b0;
        bench_pk  = 1'b0;
        bench_zc  = 1'b0;
        cycles(4);
    endtask

    // EN high, then idle past the wake-up count with the clock gated
    task automatic wake;
        power_down;
        after_edge(0.7);
        en = 1'b1;
        cycles(WAKE + 12);
    endtask

    // A pulse from idle, set raised at a fraction of a period after an edge
    task automatic start_from_idle(input real fraction, output realtime started);
        after_edge(fraction);
        bench_set = 1'b1;
        await(PON, 1'b1, 6);
        started = rise_at[PON];
    endtask

    // ------------------------------------------------------------------------
    // Wake-up with set held from before EN
    // ------------------------------------------------------------------------
    task automatic case_wake_up;
        realtime enabled;
        int      edges;

        power_down;
        bench_set = 1'b1;
        after_edge(0.7);
        en = 1'b1;
        enabled = $realtime;

        await(ACT, 1'b1, 4);
        edges = edges_between(enabled, rise_at[ACT]);
        check(act === 1'b1 && on_edge(rise_at[ACT]) && edges >= 2 && edges <= 3,
              "wake_act_synchronised", $sformatf("act after %0d edges", edges));
        check(rise_at[BOOST] == enabled, "wake_clock_opened", "boost did not rise with EN");

        await(PON, 1'b1, WAKE + 8);
        edges = edges_between(rise_at[ACT], rise_at[PON]);
        check(pon === 1'b1 && edges >= WAKE, "wake_no_early_pon",
              $sformatf("pon %0d edges after act", edges));
        check(pon === 1'b1 && edges <= WAKE + 4, "wake_first_pulse",
              $sformatf("pon %0d edges after act", edges));

        bench_set = 1'b0;
        cycles(4);
        pulse_pk;
        cycles(4);
        pulse_zc;
        cycles(4);
        check(pon === 1'b0 && non === 1'b0, "wake_pulse_ended", "a switch is still on");
    endtask

    // ------------------------------------------------------------------------
    // Pulse from idle: set through two flops
    // ------------------------------------------------------------------------
    function automatic real set_phase(input int index);
        case (index)
            0:       return 0.0;      // on the edge itself
            1:       return 0.001;
            2:       return 0.25;
            3:       return 0.5;
            4:       return 0.75;
            default: return 0.999;
        endcase
    endfunction

    // Set between edges must reach pon on the third edge (two synchroniser
    // flops, then the phase flop); set on an edge, on the second or third.
    function automatic bit synchronised(input realtime raised, input realtime started);
        int edges;
        edges = edges_between(raised, started);
        return on_edge(started) && (on_edge(raised) ? edges >= 2 && edges <= 3 : edges == 3);
    endfunction

    task automatic case_set_synchroniser;
        realtime raised, started;
        int      edges, earlier;

        wake;
        for (int index = 0; index < 6; index++) begin
            earlier = rises[PON];
            after_edge(set_phase(index));
            bench_set = 1'b1;
            raised = $realtime;
            await(PON, 1'b1, 6);
            started = rise_at[PON];
            edges = edges_between(raised, started);
            check(rises[PON] == earlier + 1 && synchronised(raised, started),
                  "set_synchronised",
                  $sformatf("set %.3f period after an edge, pon after %0d edges",
                            set_phase(index), edges));
            check(rise_at[PKEN] == started && non === 1'b0 && zcen === 1'b0,
                  "set_pulse_outputs", "pken not with pon, or the NMOS side on");

            bench_set = 1'b0;
            advance_to(started + 4.5 * PERIOD);
            pulse_pk;
            cycles(4);
            pulse_zc;
            cycles(8);
        end
    endtask

    // ------------------------------------------------------------------------
    // Blanking of PK and ZC
    // ------------------------------------------------------------------------
    // Each phase starts at its own fraction of a period after an edge: a
    // start late in the cycle gives the fewest whole cycles before the
    // third edge.
    task automatic blank_pk(input realtime started, input string name);
        int earlier;
        earlier = falls[PON];
        advance_to(started + 0.5 * PERIOD);
        pulse_pk;
        check(pon === 1'b1 && falls[PON] == earlier, {name, "_half_cycle"},
              "pk 0.5 cycle into the on-phase ended it");
        advance_to(started + 1.5 * PERIOD);
        pulse_pk;
        check(pon === 1'b1 && falls[PON] == earlier, {name, "_cycle_and_half"},
              "pk 1.5 cycles into the on-phase ended it");
    endtask

    task automatic take_pk(input realtime at, input string name);
        realtime taken;
        int      earlier;
        earlier = falls[PON];
        advance_to(at);
        taken = $realtime;
        pulse_pk;
        check(falls[PON] == earlier + 1 && fall_at[PON] == taken && fall_at[PKEN] == taken
              && rise_at[NON] == taken && rise_at[ZCEN] == taken,
              name, "pk after the blanking did not hand over to the NMOS at once");
    endtask

    task automatic blank_zc(input realtime started, input string name);
        int earlier;
        earlier = falls[NON];
        advance_to(started + 0.5 * PERIOD);
        pulse_zc;
        check(non === 1'b1 && falls[NON] == earlier, {name, "_half_cycle"},
              "zc 0.5 cycle into the off-phase ended it");
        advance_to(started + 1.5 * PERIOD);
        pulse_zc;
        check(non === 1'b1 && falls[NON] == earlier, {name, "_cycle_and_half"},
              "zc 1.5 cycles into the off-phase ended it");
    endtask

    task automatic take_zc(input realtime at, input string name);
        realtime taken;
        int      earlier;
        earlier = falls[NON];
        advance_to(at);
        taken = $realtime;
        pulse_zc;
        check(falls[NON] == earlier + 1 && fall_at[NON] == taken && fall_at[ZCEN] == taken,
              name, "zc after the blanking did not end the off-phase at once");
    endtask

    task automatic case_blanking;
        realtime started, handed;
        real     phase;

        for (int index = 0; index < 2; index++) begin
            phase = index ? 0.9 : 0.1;

            // on-phase from idle, off-phase at the phase under test
            wake;
            start_from_idle(0.5, started);
            bench_set = 1'b0;
            blank_pk(started, "pk_blanked");
            take_pk(started + (3.0 + phase) * PERIOD, "pk_taken");
            handed = fall_at[PON];
            blank_zc(handed, "zc_blanked");
            take_zc(handed + 3.5 * PERIOD, "zc_taken");
            cycles(6);
            check(pon === 1'b0 && non === 1'b0, "zc_taken_idle", "a switch is on after the pulse");

            // on-phase from a direct hand-over at the phase under test
            wake;
            start_from_idle(0.5, started);
            take_pk(started + 4.5 * PERIOD, "pk_taken");
            take_zc(started + (9.0 + phase) * PERIOD, "zc_taken");
            handed = fall_at[NON];
            check(rise_at[PON] == handed, "direct_start", "pon did not rise at zc with set held");
            blank_pk(handed, "pk_blanked_direct");
            take_pk(handed + 3.5 * PERIOD, "pk_taken_direct");
            bench_set = 1'b0;
            take_zc(handed + 8.0 * PERIOD, "zc_taken");
            cycles(6);
        end
    endtask

    // ------------------------------------------------------------------------
    // Minimum off-time: zc from the start of the off-phase
    // ------------------------------------------------------------------------
    task automatic case_minimum_off_time;
        realtime started, handed;
        real     off_time, phase;

        for (int index = 0; index < 3; index++) begin
            phase = 0.1 + 0.4 * index;
            wake;
            start_from_idle(0.5, started);
            bench_set = 1'b0;
            take_pk(started + (4.0 + phase) * PERIOD, "pk_taken");
            handed = fall_at[PON];
            cycles(0.25);
            bench_zc = 1'b1;
            await(NON, 1'b0, 6);
            off_time = cycles_between(handed, fall_at[NON]);
            check(non === 1'b0 && off_time >= BLANK && off_time <= 3.0 && on_edge(fall_at[NON]),
                  "minimum_off_time",
                  $sformatf("off-phase from %.1f of a period lasted %.3f cycles", phase, off_time));
            #GLITCH bench_zc = 1'b0;
            cycles(6);
        end
    endtask

    // ------------------------------------------------------------------------
    // Watchdogs
    // ------------------------------------------------------------------------
    // A watchdog ends its phase within ON_LIMIT or OFF_LIMIT cycles of its
    // start, and fewer than LATE cycles before that.
    task automatic case_watchdogs;
        realtime started, handed;
        real     length;

        // on-time, from idle
        wake;
        start_from_idle(0.5, started);
        bench_set = 1'b0;
        await(PON, 1'b0, ON_LIMIT + 8);
        length = cycles_between(started, fall_at[PON]);
        check(pon === 1'b0 && length > ON_LIMIT - LATE && length <= ON_LIMIT, "on_watchdog",
              $sformatf("on-phase with no pk lasted %.3f cycles", length));
        check(non === 1'b1 && rise_at[NON] == fall_at[PON], "on_watchdog_off_follows",
              "no off-phase at the on-time watchdog");
        take_zc(fall_at[PON] + 4.0 * PERIOD, "zc_taken");
        cycles(6);

        // on-time, after a direct hand-over
        wake;
        start_from_idle(0.5, started);
        take_pk(started + 4.5 * PERIOD, "pk_taken");
        take_zc(started + 9.3 * PERIOD, "zc_taken");
        handed = fall_at[NON];
        await(PON, 1'b0, ON_LIMIT + 8);
        length = cycles_between(handed, fall_at[PON]);
        check(pon === 1'b0 && length > ON_LIMIT - LATE && length <= ON_LIMIT,
              "on_watchdog_direct", $sformatf("on-phase with no pk lasted %.3f cycles", length));
        bench_set = 1'b0;
        take_zc(fall_at[PON] + 4.0 * PERIOD, "zc_taken");
        cycles(6);

        // off-phase
        wake;
        start_from_idle(0.5, started);
        bench_set = 1'b0;
        take_pk(started + 4.5 * PERIOD, "pk_taken");
        handed = fall_at[PON];
        await(NON, 1'b0, OFF_LIMIT + 8);
        length = cycles_between(handed, fall_at[NON]);
        check(non === 1'b0 && length > OFF_LIMIT - LATE && length <= OFF_LIMIT, "off_watchdog",
              $sformatf("off-phase with no zc lasted %.3f cycles", length));
        cycles(6);
        check(pon === 1'b0 && non === 1'b0, "off_watchdog_idle", "a switch is on after the watchdog");
    endtask

    // ------------------------------------------------------------------------
    // Direct hand-overs after off-phases of every length
    // ------------------------------------------------------------------------
    // Set holds throughout. Below OFF_LIMIT cycles ZC ends the off-phase,
    // and PON must rise in the time step in which NON falls (zero delay, so
    // within 1 ps with no clock edge between); past that the off-phase
    // watchdog ends it first and the next on-phase starts on a clock edge.
    // Either way the on-phase lasts until its own PK.
    task automatic case_handovers;
        realtime started, off_start, zc_at, handed, pk_at;
        real     off_time;
        int      earlier;

        wake;
        start_from_idle(0.5, started);
        off_start = started + (ON_CYCLES + 0.5) * PERIOD;
        take_pk(off_start, "pk_taken");
        off_start = fall_at[PON];

        for (int length = 2; length <= LONGEST; length++) begin
            earlier = falls[NON];
            zc_at   = off_start + length * PERIOD;

            if (length < OFF_LIMIT) begin
                advance_to(zc_at);
                zc_at = $realtime;
                check(non === 1'b1 && falls[NON] == earlier, "handover_off_held",
                      $sformatf("off-phase of %0d cycles ended early", length));
                bench_zc = 1'b1;
                await(NON, 1'b0, 4);
                handed   = fall_at[NON];
                off_time = cycles_between(off_start, handed);
                check(non === 1'b0 && (length > BLANK ? handed == zc_at
                                                     : off_time >= BLANK && off_time <= 3.0),
                      "handover_off_end",
                      $sformatf("off-phase of %0d cycles ended after %.3f", length, off_time));
                check(pon === 1'b1 && rise_at[PON] == handed, "handover_direct",
                      $sformatf("pon not in the step non fell, off-phase of %0d cycles", length));
                #GLITCH bench_zc = 1'b0;
            end else begin
                await(NON, 1'b0, OFF_LIMIT + 2);
                off_time = cycles_between(off_start, fall_at[NON]);
                check(non === 1'b0 && off_time > OFF_LIMIT - LATE && off_time <= OFF_LIMIT,
                      "handover_off_watchdog",
                      $sformatf("off-phase of %0d cycles ended after %.3f", length, off_time));
                await(PON, 1'b1, 4);
                handed = rise_at[PON];
                check(pon === 1'b1 && on_edge(handed), "handover_after_watchdog",
                      $sformatf("no clocked on-phase after the watchdog, length %0d", length));
            end

            earlier = falls[PON];
            pk_at   = handed + (ON_CYCLES + ((length * 5) % 8 + 0.5) / 8.0) * PERIOD;
            advance_to(pk_at);
            check(pon === 1'b1 && falls[PON] == earlier, "handover_on_held",
                  $sformatf("on-phase after an off-phase of %0d cycles ended before its pk", length));
            take_pk(pk_at, "handover_on_ends_at_pk");
            off_start = fall_at[PON];
        end

        bench_set = 1'b0;
        take_zc(off_start + 4.0 * PERIOD, "zc_taken");
        cycles(6);
    endtask

    // ------------------------------------------------------------------------
    // ZC at the rising edge where set_sync changes
    // ------------------------------------------------------------------------
    // Set leaves or reaches set_sync at edge E of an armed off-phase, and ZC
    // comes 0.3 ns before E, one step before, at E, one step after and 0.3 ns
    // after. The hand-over takes set through its falling-edge copy, steady
    // from half a period before E to half a period after, so the decision is
    // the same for all five and is the level set_sync held before E: set
    // leaving, pon rises in the step non falls; set reaching, pon stays low
    // at ZC and rises on a clock edge after it. Either way pon rises once and
    // stays high.
    function automatic real zc_offset(input int index);
        case (index)
            0:       return -0.3;
            1:       return -STEP;
            2:       return 0.0;
            3:       return STEP;
            default: return 0.3;
        endcase
    endfunction

    task automatic case_zc_at_edge;
        realtime started, edge_at, zc_at;
        int      rises_before, falls_before, edges;
        bit      leaving;
        string   name;

        for (int direction = 0; direction < 2; direction++) begin
            leaving = direction == 0;
            for (int index = 0; index < 5; index++) begin
                if (leaving)
                    name = "zc_at_edge_set_leaving";
                else
                    name = "zc_at_edge_set_reaching";
                wake;
                start_from_idle(0.5, started);
                if (!leaving)
                    bench_set = 1'b0;
                take_pk(started + 4.5 * PERIOD, "pk_taken");
                edge_at = FIRST_EDGE + (edge_index(fall_at[PON]) + 6) * PERIOD;
                advance_to(edge_at - 1.5 * PERIOD);
                bench_set = !leaving;
                advance_to(edge_at + zc_offset(index));
                zc_at        = $realtime;
                rises_before = rises[PON];
                falls_before = falls[PON];
                bench_zc = 1'b1;
                #GLITCH bench_zc = 1'b0;
                check(non === 1'b0 && fall_at[NON] == zc_at, {name, "_off_end"},
                      $sformatf("zc %.3f ns from the edge did not end the off-phase",
                                zc_offset(index)));
                if (leaving) begin
                    check(pon === 1'b1 && rises[PON] == rises_before + 1 && rise_at[PON] == zc_at,
                          {name, "_direct"},
                          $sformatf("zc %.3f ns from the edge: no direct hand-over",
                                    zc_offset(index)));
                end else begin
                    check(rises[PON] == rises_before, {name, "_not_direct"},
                          $sformatf("zc %.3f ns from the edge: pon rose at zc",
                                    zc_offset(index)));
                    await(PON, 1'b1, 4);
                    edges = edges_between(zc_at, rise_at[PON]);
                    check(pon === 1'b1 && rises[PON] == rises_before + 1 && on_edge(rise_at[PON])
                          && edges >= 1 && edges <= 3, {name, "_clocked_start"},
                          $sformatf("zc %.3f ns from the edge: pon %0d edges after zc",
                                    zc_offset(index), edges));
                end
                cycles(3);
                check(pon === 1'b1 && rises[PON] == rises_before + 1 && falls[PON] == falls_before,
                      {name, "_clean"},
                      $sformatf("zc %.3f ns from the edge: pon rose %0d and fell %0d times",
                                zc_offset(index), rises[PON] - rises_before,
                                falls[PON] - falls_before));
            end
        end
        power_down;
    endtask

    // ------------------------------------------------------------------------
    // EN falling in either phase
    // ------------------------------------------------------------------------
    task automatic case_en_falling;
        realtime started, dropped;
        int      earlier [6];
        int      edges;
        string   name;

        for (int in_off = 0; in_off < 2; in_off++) begin
            name = in_off ? "en_fall_off_phase" : "en_fall_on_phase";
            wake;
            start_from_idle(0.5, started);
            if (in_off)
                take_pk(started + 4.5 * PERIOD, "pk_taken");
            advance_to(started + 6.3 * PERIOD);
            check(in_off ? non === 1'b1 : pon === 1'b1, name, "not in the phase under test");

            en = 1'b0;
            dropped = $realtime;
            #GLITCH;
            check(act === 1'b0 && pon === 1'b0 && non === 1'b0 && pken === 1'b0 && zcen === 1'b0,
                  name, "an output is still high with EN low");
            check(in_off ? fall_at[NON] == dropped && fall_at[ZCEN] == dropped
                         : fall_at[PON] == dropped && fall_at[PKEN] == dropped,
                  name, "the switch did not turn off in the step EN fell");
            check(fall_at[ACT] == dropped, name, "act did not fall with EN");

            // set high, detectors toggling, clock running
            for (int index = 0; index < 6; index++)
                earlier[index] = rises[index];
            edges = gated_edges;
            repeat (30) begin
                cycles(4.3);
                pulse_pk;
                cycles(5.1);
                pulse_zc;
            end
            for (int index = 0; index < 6; index++)
                check(rises[index] == earlier[index], "en_low_no_pulse",
                      $sformatf("output %0d of {zcen pken non pon boost act} rose with EN low",
                                index));
            check(gated_edges == edges, "en_low_clock_blocked", "the gated clock ran with EN low");
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock gating
    // ------------------------------------------------------------------------
    task automatic case_clock_gating;
        realtime started, raised;
        int      edges;

        wake;
        edges = gated_edges;
        cycles(100);
        check(gated_edges == edges && boost === 1'b0, "clock_gated_idle",
              $sformatf("%0d gated clock edges while idle", gated_edges - edges));

        after_edge(0.6);
        edges = gated_edges;
        bench_set = 1'b1;
        raised = $realtime;
        @(posedge clk);
        #GLITCH;
        check(gated_edges == edges + 1, "clock_opened_by_set",
              "no gated clock edge at the first edge after set");
        check(rise_at[BOOST] == raised, "boost_follows_set", "boost did not rise with set");

        await(PON, 1'b1, 6);
        started = rise_at[PON];
        bench_set = 1'b0;
        take_pk(started + 4.5 * PERIOD, "pk_taken");
        take_zc(started + 9.5 * PERIOD, "zc_taken");
        cycles(4);
        edges = gated_edges;
        cycles(50);
        check(gated_edges == edges && boost === 1'b0, "clock_gated_after_pulse",
              $sformatf("%0d gated clock edges after the pulse", gated_edges - edges));
    endtask

    // ------------------------------------------------------------------------
    // Model-driven run: wake-up, hand-overs and pulses from idle
    // ------------------------------------------------------------------------
    // The monitors read edge times one step after the edge, once every
    // edge of that time step has been recorded.
    logic    natural       = 1'b0;
    int      direct_starts = 0;
    int      idle_starts   = 0;
    int      quiet_edges   = 0;
    int      idle_checked  = 0;
    realtime pk_rise_at, zc_rise_at;

    always @(posedge pk) pk_rise_at = $realtime;
    always @(posedge zc) zc_rise_at = $realtime;

    // each on-phase ends at its pk, each off-phase at its zc
    always @(negedge pon)
        if (natural && en === 1'b1) begin
            #STEP;
            check(pk_rise_at >= rise_at[PON] && pk_rise_at <= fall_at[PON]
                  && cycles_between(rise_at[PON], fall_at[PON]) < ON_LIMIT,
                  "natural_on_ends_at_pk", "an on-phase ended without pk");
        end

    always @(negedge non)
        if (natural && en === 1'b1) begin
            #STEP;
            check(zc_rise_at >= rise_at[NON] && zc_rise_at <= fall_at[NON]
                  && cycles_between(rise_at[NON], fall_at[NON]) < OFF_LIMIT,
                  "natural_off_ends_at_zc", "an off-phase ended without zc");
        end

    // each later start is a direct hand-over or a synchronised set
    always @(posedge pon)
        if (natural && en === 1'b1) begin
            #STEP;
            if (fall_at[NON] == rise_at[PON]) begin
                direct_starts++;
                check(zc_rise_at <= rise_at[PON] && set === 1'b1, "natural_direct_handover",
                      "pon rose at an off-phase end without zc and set");
            end else begin
                idle_starts++;
                check(on_edge(rise_at[PON])
                      && edges_between(set_rise_at, rise_at[PON]) >= (on_edge(set_rise_at) ? 2 : 3)
                      && edges_between(set_rise_at > fall_at[NON] ? set_rise_at : fall_at[NON],
                                       rise_at[PON]) <= 3,
                      "natural_set_synchronised",
                      $sformatf("pon %0d edges after set",
                                edges_between(set_rise_at, rise_at[PON])));
            end
        end

    // no gated clock edge after four quiet edges: no switch on, set low
    // and not raised within the last period
    always @(posedge clk)
        if (natural && act === 1'b1) begin
            #GLITCH;
            if (set === 1'b0 && pon === 1'b0 && non === 1'b0 && $realtime - set_rise_at > PERIOD) begin
                if (quiet_edges >= 4) begin
                    idle_checked++;
                    check(dut.u_clk_gate.GCLK === 1'b0, "natural_clock_gated",
                          "the gated clock ran while idle");
                end
                quiet_edges++;
            end else
                quiet_edges = 0;
        end

    task automatic case_natural;
        realtime enabled;
        int      edges;

        connected = 1'b1;
        drive_set = 1'b0;
        drive_pk  = 1'b0;
        drive_zc  = 1'b0;
        cycles(20);

        after_edge(0.7);
        en = 1'b1;
        enabled = $realtime;

        await(ACT, 1'b1, 4);
        edges = edges_between(enabled, rise_at[ACT]);
        check(act === 1'b1 && on_edge(rise_at[ACT]) && edges >= 2 && edges <= 3,
              "natural_act_synchronised", $sformatf("act after %0d edges", edges));

        await(PON, 1'b1, WAKE + 8);
        edges = edges_between(rise_at[ACT], rise_at[PON]);
        check(pon === 1'b1 && rises[PON] == 1 && edges >= WAKE, "natural_no_early_pon",
              $sformatf("pon %0d edges after act", edges));
        check(pon === 1'b1 && edges <= WAKE + 4, "natural_first_pulse",
              $sformatf("pon %0d edges after act, set %b", edges, set));

        natural = 1'b1;
        cycles(NATURAL);
        natural = 1'b0;
        check(direct_starts >= 3, "natural_handovers",
              $sformatf("%0d direct hand-overs", direct_starts));
        check(idle_starts >= 3, "natural_pulses_from_idle",
              $sformatf("%0d pulses from idle", idle_starts));
        check(idle_checked >= 100, "natural_idle_edges",
              $sformatf("only %0d idle edges to check the gated clock on", idle_checked));
        $display("natural run: %0d direct hand-overs, %0d pulses from idle, v_out %.4f V",
                 direct_starts, idle_starts, v_out);

        power_down;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #SETTLE watching = 1'b1;

        case_natural;
        case_wake_up;
        case_set_synchroniser;
        case_blanking;
        case_minimum_off_time;
        case_watchdogs;
        case_handovers;
        case_zc_at_edge;
        case_en_falling;
        case_clock_gating;

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
