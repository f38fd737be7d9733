// ============================================================================
// pfm_ctrl.sv  peak-current PFM sequencer with gated clock
// ============================================================================
`timescale 1ns / 1ps

module pfm_ctrl (
    input  logic en,
    input  logic clk,
    input  logic set,
    input  logic pk,
    input  logic zc,
    output logic act,
    output logic boost,
    output logic pon,
    output logic non,
    output logic pken,
    output logic zcen
);

    localparam logic [6:0] WAKE_LAST = 7'd127;   // 128 cycles, 4 us
    // Each time-out registers two edges after its count: 62 and 510 counts
    // end a phase within 2 us and 16 us of its start.
    localparam logic [5:0] ON_LAST   = 6'd61;    // on-time watchdog
    localparam logic [8:0] OFF_LAST  = 9'd509;   // off-phase watchdog

    // ------------------------------------------------------------------------
    // Clock pin and clock gate
    // ------------------------------------------------------------------------
    // EN blocks CLK at the very first cell, so a running 32 MHz clock costs
    // only this gate's input while the macro is off.
    logic clk_pin, gclk, clk_enable;

    sky130_fd_sc_hd__and2_1 u_clk_pin (
        .A (clk),
        .B (en),
        .X (clk_pin)
    );

    // Drive 4: in the synthesised netlist that the benches run, the gate's
    // output is one unbuffered net to every flop (the routed block adds a
    // clock tree). At drive 1 its 0.6 ns fall at ff_hot let two counter flops
    // change state on the falling edge (standby at ff_hot, logic as kit
    // transistors).
    sky130_fd_sc_hd__dlclkp_4 u_clk_gate (
        .CLK  (clk_pin),
        .GATE (clk_enable),
        .GCLK (gclk)
    );

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // Kit flops, whose models reset on the level of RESET_B as the silicon
    // does. An always_ff on negedge en never resets when EN is low from
    // power-up with the clock blocked, and its unknown rst_n reaches every
    // output.
    logic rst_meta, rst_n;
    logic ready;

    sky130_fd_sc_hd__dfrtp_1 u_rst_meta (
        .CLK     (gclk),
        .D       (1'b1),
        .RESET_B (en),
        .Q       (rst_meta)
    );

    sky130_fd_sc_hd__dfrtp_1 u_rst_sync (
        .CLK     (gclk),
        .D       (rst_meta),
        .RESET_B (en),
        .Q       (rst_n)
    );

    assign act = rst_n;

    // ------------------------------------------------------------------------
    // Set synchroniser
    // ------------------------------------------------------------------------
    logic set_meta, set_sync, set_fall;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            set_meta <= 1'b0;
            set_sync <= 1'b0;
        end else begin
            set_meta <= set;
            set_sync <= set_meta;
        end

    // Falling-edge copy for the direct hand-over. set_sync changes just after
    // the rising edge on which the on-phase flop samples its D: a ZC there
    // gave the flop's set pin a pulse as short as the time between them, at
    // the flop's own clock edge. This copy changes half a period away, so a
    // ZC at a rising edge meets a steady term; a ZC within one clock-to-Q of
    // a falling edge where the copy changes can still shorten the set pulse,
    // and the flop then has half a period to settle before it is clocked.
    // Every gated rising edge is followed by its falling edge, so the copy
    // lags set_sync by half a period.
    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n)
            set_fall <= 1'b0;
        else
            set_fall <= set_sync;

    // ------------------------------------------------------------------------
    // Phase state
    // ------------------------------------------------------------------------
    // The on- and off-phase flops change on the clock only when a pulse
    // starts from idle. The peak and zero-current hand-overs act on their
    // asynchronous set and clear pins, so no clock edge sits between PK or ZC
    // and the driver.
    logic on_phase, off_phase;
    logic [2:0] on_seen, off_seen;
    logic pk_armed, zc_armed, on_timeout, off_timeout;
    logic pk_fire, zc_fire, direct, start;
    logic on_clear, off_clear;

    assign pk_armed  = &on_seen;
    assign zc_armed  = &off_seen;
    assign pk_fire   = (pk & pk_armed) | on_timeout;
    assign zc_fire   = (zc & zc_armed) | off_timeout;
    assign direct    = zc & zc_armed & set_fall;
    assign on_clear  = ~rst_n | pk_fire;
    assign off_clear = ~rst_n | zc_fire;

    assign start = ready & set_sync & ~on_phase & ~off_phase
                 & ~(|on_seen) & ~(|off_seen);

    // Kit flops with both asynchronous pins: the hand-overs need a set and a
    // clear on one flop, which the synthesis front end does not infer. In
    // this cell the set pin dominates, so each set is qualified with rst_n.
    sky130_fd_sc_hd__dfbbp_1 u_on_phase (
        .CLK     (gclk),
        .D       (on_phase | start),
        .SET_B   (~(direct & rst_n)),
        .RESET_B (~on_clear),
        .Q       (on_phase),
        .Q_N     ()
    );

    sky130_fd_sc_hd__dfbbp_1 u_off_phase (
        .CLK     (gclk),
        .D       (off_phase),
        .SET_B   (~(pk_fire & rst_n)),
        .RESET_B (~off_clear),
        .Q       (off_phase),
        .Q_N     ()
    );

    // ------------------------------------------------------------------------
    // Blanking
    // ------------------------------------------------------------------------
    // Each phase is seen through three flops: a detector is armed only after
    // three edges of its phase (at least two whole cycles, even when the phase
    // began between edges) and disarmed at the first edge after it ends.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            on_seen  <= '0;
            off_seen <= '0;
        end else begin
            on_seen  <= on_phase  ? {on_seen[1:0], 1'b1}  : 3'b000;
            off_seen <= off_phase ? {off_seen[1:0], 1'b1} : 3'b000;
        end

    // ------------------------------------------------------------------------
    // Phase timer: wake-up count and both watchdogs
    // ------------------------------------------------------------------------
    // One counter serves all three, since they never run together: it
    // restarts whenever the phase seen by the clock changes (idle, on, off)
    // and counts through the wake-up and through every on- and off-phase.
    localparam logic [1:0] IDLE = 2'd0, ON = 2'd1, OFF = 2'd2;

    logic [8:0] phase_count;
    logic [1:0] phase_now, phase_last;

    assign phase_now  = on_seen[0] ? ON : off_seen[0] ? OFF : IDLE;

    // Wake-up done: a kit flop for the same reason as the synchroniser. It
    // holds the clock open from EN rising, so the first edge clears the
    // registers below while rst_n is still low.
    sky130_fd_sc_hd__dfrtp_1 u_ready (
        .CLK     (gclk),
        .D       (ready | (phase_now == IDLE && phase_count[6:0] == WAKE_LAST)),
        .RESET_B (rst_n),
        .Q       (ready)
    );

    // At the edge where the phase changes the counter still holds the last
    // phase's count: after a direct hand-over an off-phase count ending in
    // 63 would end the new on-phase at once. Each watchdog compares only
    // counts of its own phase.
    logic same_phase;
    assign same_phase = phase_now == phase_last;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            phase_last  <= IDLE;
            phase_count <= '0;
            on_timeout  <= 1'b0;
            off_timeout <= 1'b0;
        end else begin
            phase_last <= phase_now;
            if (phase_now != phase_last)
                phase_count <= '0;
            else if (phase_now != IDLE || !ready)
                phase_count <= phase_count + 9'd1;

            on_timeout  <= phase_now == ON
                         & (on_timeout | (same_phase & (phase_count[5:0] == ON_LAST)));
            off_timeout <= phase_now == OFF
                         & (off_timeout | (same_phase & (phase_count == OFF_LAST)));
        end

    // ------------------------------------------------------------------------
    // Clock enable and outputs
    // ------------------------------------------------------------------------
    // The clock runs through the wake-up, while a raw set is asserted, and
    // until every flop of a pulse has returned to idle.
    logic busy;

    assign busy = on_phase | off_phase | (|on_seen) | (|off_seen)
                | set_meta | set_sync | on_timeout | off_timeout;

    assign clk_enable = en & (~ready | set | busy);

    assign boost = clk_enable;
    assign pon   = on_phase;
    assign pken  = on_phase;
    assign non   = off_phase;
    assign zcen  = off_phase;

endmodule
