// ============================================================================
// pfm_cosim.v  d_cosim shell around the synthesised pfm_ctrl
// ============================================================================
`timescale 1ns / 1ps

// ngspice hands d_cosim one input and one output vector, its first node being
// the vector's most significant bit: the deck lists them in this order.
module pfm_cosim (
    input  wire [4:0] din,    // en clk set pk zc
    output wire [5:0] dout    // act boost pon non pken zcen
);

    pfm_ctrl u_ctrl (
        .en    (din[4]),
        .clk   (din[3]),
        .set   (din[2]),
        .pk    (din[1]),
        .zc    (din[0]),
        .act   (dout[5]),
        .boost (dout[4]),
        .pon   (dout[3]),
        .non   (dout[2]),
        .pken  (dout[1]),
        .zcen  (dout[0])
    );

endmodule
