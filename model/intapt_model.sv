// ============================================================================
// intapt_model.sv  pfm_ctrl with the analog model, one scenario a run
// ============================================================================
`timescale 1ns / 1ps

module intapt_model;

    localparam real CLOCK_HALF_NS = 15.625;    // 32 MHz
    localparam real EN_NS         = 500.0;
    localparam real RELEASE_NS    = 6000.0;    // end of the output hold, after the wake-up
    localparam real IDLE_GAP_NS   = 100.0;     // both switches off this long before a window
    localparam real STORED_LIMIT  = 0.005;     // stored-energy change, share of the load energy
    localparam real BAND          = 0.03;      // settled: VOUT within 3 % of the target

    logic en, clk;
    logic act, boost, pon, non, pken, zcen;
    logic set, pk, zc, p_on, n_on;
    real  v_out, i_l, v_lx, e_in, e_load, e_stored;

    pfm_ctrl u_ctrl (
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

    intapt_analog u_analog (
        .act      (act),
        .boost    (boost),
        .pon      (pon),
        .non      (non),
        .pken     (pken),
        .zcen     (zcen),
        .set      (set),
        .pk       (pk),
        .zc       (zc),
        .v_out    (v_out),
        .i_l      (i_l),
        .v_lx     (v_lx),
        .e_in     (e_in),
        .e_load   (e_load),
        .p_on     (p_on),
        .n_on     (n_on),
        .e_stored (e_stored)
    );

    // ------------------------------------------------------------------------
    // Scenario
    // ------------------------------------------------------------------------
    string scenario, trace_path;
    bit    efficiency_run, settle_run;
    int    window_pulses, settle_pulses;
    real   max_us, trace_ns, r_load, v_start, target;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario))
            $fatal(1, "intapt_model: no +scenario= (efficiency or settle)");
        efficiency_run = scenario == "efficiency";
        settle_run     = scenario == "settle";
        if (!efficiency_run && !settle_run)
            $fatal(1, "intapt_model: unknown scenario %s", scenario);
        if (!$value$plusargs("pulses=%d", window_pulses))
            window_pulses = 20;
        if (!$value$plusargs("settle_pulses=%d", settle_pulses))
            settle_pulses = 20;
        if (!$value$plusargs("max_us=%f", max_us))
            max_us = 20000.0;
        if (!$value$plusargs("trace=%s", trace_path))
            trace_path = "";
        if (!$value$plusargs("trace_ns=%f", trace_ns))
            trace_ns = 20.0;
        if (!$value$plusargs("rload=%f", r_load) || !$value$plusargs("vstart=%f", v_start)
            || !$value$plusargs("vref1=%f", target))
            $fatal(1, "intapt_model: +rload, +vstart and +vref1 are needed");
        target = 3.0 * target;
        if (window_pulses < 1 || settle_pulses < 1 || max_us <= 0 || trace_ns <= 0)
            $fatal(1, "intapt_model: +pulses, +settle_pulses, +max_us and +trace_ns must be positive");
    end

    // ------------------------------------------------------------------------
    // Stimulus: clock, EN, output hold of the efficiency run
    // ------------------------------------------------------------------------
    initial begin
        clk = 0;
        forever #(CLOCK_HALF_NS) clk = ~clk;
    end

    initial begin
        en = 0;
        #(EN_NS) en = 1;
    end

    // The output is held at its preset until the wake-up is done, as in the
    // loop bench; the settle run starts from the preset and is never held.
    initial begin
        #0;
        if (efficiency_run) begin
            u_analog.hold_output(v_start);
            #(RELEASE_NS);
            u_analog.release_output();
        end
    end

    initial begin
        #(max_us * 1000.0);
        $fatal(1, "intapt_model: %s run incomplete after %0.1f us of model time", scenario, max_us);
    end

    // ------------------------------------------------------------------------
    // Pulses: a pulse starts when the PMOS turns on
    // ------------------------------------------------------------------------
    int  pulse_count = 0;
    bit  in_pulse = 0;
    real pulse_start, peak, last_off = -1.0e30;

    always @(i_l)
        if (in_pulse && i_l > peak)
            peak = i_l;

    always @(negedge p_on or negedge n_on)
        last_off = $realtime;

    always @(negedge p_on) begin
        if (i_l > peak)
            peak = i_l;
        in_pulse = 0;
        if (efficiency_run) begin
            $display("ipk_ma = %0.3f", peak * 1e3);
            $display("ton_ns = %0.3f", $realtime - pulse_start);
        end
    end

    // ------------------------------------------------------------------------
    // Efficiency: whole pulses from the first one after an idle gap
    // ------------------------------------------------------------------------
    bit  window_open = 0;
    int  window_count;
    real window_start, start_in, start_load, start_stored;

    task automatic close_window();
        real load, taken, stored, span;
        load   = e_load - start_load;
        taken  = e_in - start_in;
        stored = e_stored - start_stored;
        span   = $realtime - window_start;
        $display("window_start_us = %0.4f", window_start * 1e-3);
        $display("window_us = %0.4f", span * 1e-3);
        $display("vout_rms_v = %0.5f", $sqrt(load * r_load / (span * 1e-9)));
        $display("eload_uj = %0.5f", load * 1e6);
        $display("estored_pct = %0.4f", 100.0 * stored / load);
        if (taken <= 0)
            $fatal(1, "intapt_model: no input energy in the window");
        if ((stored > 0 ? stored : -stored) > STORED_LIMIT * load)
            $fatal(1, "intapt_model: efficiency %0.2f %% refused: stored energy moved %0.2f %% of the load energy",
                   100.0 * load / taken, 100.0 * stored / load);
        $display("efficiency_pct = %0.4f", 100.0 * load / taken);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Settling from 0 V: time of the last entry into the band, once VOUT has
    // stayed inside for settle_pulses pulses
    // ------------------------------------------------------------------------
    bit  in_band = 0;
    int  pulses_inside;
    real t_enter;

    always @(v_out)
        if (settle_run) begin
            if (!in_band && v_out >= (1.0 - BAND) * target && v_out <= (1.0 + BAND) * target) begin
                in_band        = 1;
                t_enter       = $realtime;
                pulses_inside = 0;
            end else if (in_band && (v_out < (1.0 - BAND) * target || v_out > (1.0 + BAND) * target)) begin
                in_band = 0;
            end
        end

    always @(posedge p_on) begin
        pulse_count++;
        pulse_start = $realtime;
        peak        = i_l;
        in_pulse    = 1;

        if (efficiency_run) begin
            if (window_open) begin
                window_count++;
                if (window_count == window_pulses)
                    close_window();
            end else if ($realtime > RELEASE_NS && !n_on && $realtime - last_off >= IDLE_GAP_NS) begin
                window_open  = 1;
                window_count = 0;
                window_start = $realtime;
                start_in     = e_in;
                start_load   = e_load;
                start_stored = e_stored;
            end
        end

        if (settle_run && in_band) begin
            pulses_inside++;
            if (pulses_inside >= settle_pulses) begin
                $display("t_settle_us = %0.3f", (t_enter - EN_NS) * 1e-3);
                $display("settle_pulses = %0d", pulse_count);
                $finish;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Trace, one line every trace_ns
    // ------------------------------------------------------------------------
    initial begin
        int fd;
        #0;
        if (trace_path != "") begin
            fd = $fopen(trace_path, "w");
            if (fd == 0)
                $fatal(1, "intapt_model: cannot write %s", trace_path);
            $fdisplay(fd, "# time_us v_out_v i_l_a v_lx_v set pk zc pon non act");
            forever begin
                $fdisplay(fd, "%0.4f %0.5f %0.5f %0.4f %b %b %b %b %b %b", $realtime * 1e-3,
                          v_out, i_l, v_lx, set, pk, zc, pon, non, act);
                #(trace_ns);
            end
        end
    end

endmodule
