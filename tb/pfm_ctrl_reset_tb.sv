// ============================================================================
// pfm_ctrl_reset_tb.sv  unknown outputs of pfm_ctrl with EN low
// ============================================================================
`timescale 1ns / 1ps

module pfm_ctrl_reset_tb;

    localparam real HALF_PERIOD = 15.625;   // 32 MHz
    localparam real SETTLE      = 1.0;      // ns after time 0
    localparam int  CYCLES      = 200;      // for each level of set, pk, zc

    // ------------------------------------------------------------------------
    // Power-up with EN low
    // ------------------------------------------------------------------------
    // Inputs take their levels from declaration initialisers, which make no
    // event. An assignment at time 0 would be an X-to-0 negedge, resetting a
    // flop modelled on that edge and hiding an output that only the
    // silicon's level-sensitive reset makes known.
    logic en  = 1'b0;
    logic clk = 1'b0;
    logic set = 1'b0;
    logic pk  = 1'b0;
    logic zc  = 1'b0;

    wire act, boost, pon, non, pken, zcen;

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

    always #HALF_PERIOD clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    function automatic string name_of(input int bit_index);
        case (bit_index)
            5:       return "act";
            4:       return "boost";
            3:       return "pon";
            2:       return "non";
            1:       return "pken";
            default: return "zcen";
        endcase
    endfunction

    wire  [5:0] outputs = {act, boost, pon, non, pken, zcen};
    logic [5:0] unknown = '0;
    logic       watching = 1'b0;

    function automatic logic [5:0] not_known(input logic [5:0] value);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            not_known[bit_index] = (value[bit_index] !== 1'b0) && (value[bit_index] !== 1'b1);
    endfunction

    task automatic look(input string when);
        logic [5:0] now;
        now = not_known(outputs) & ~unknown;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (now[bit_index]) begin
                $display("FAIL unknown_%s", name_of(bit_index));
                $display("    %b at %0.3f ns (%s)", outputs[bit_index], $realtime, when);
            end
        unknown |= now;
    endtask

    always @(outputs)
        if (watching)
            look("change");

    always @(clk)
        if (watching)
            look("clock edge");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        #SETTLE;
        watching = 1'b1;
        look("settled");

        repeat (CYCLES) @(posedge clk);

        set = 1'b1;
        pk  = 1'b1;
        zc  = 1'b1;
        repeat (CYCLES) @(posedge clk);
        look("end");

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
