// ============================================================================
// kerint_seq_cosim.sv  kerint_seq with vector ports for d_cosim
// ============================================================================
// d_cosim connects the first node of each bracketed list to the most
// significant bit, so the deck lists the pins in the order of the
// concatenations below. reset_on leaves inverted, because d_cosim holds its
// outputs at 0 through the operating point. The deck's bridge turns it back
// with swapped levels, so that the channel starts in reset.

`timescale 1ns / 1ps

module kerint_seq_cosim (
    input  wire [17:0] pins,
    output wire [3:0]  outs
);

    wire        clk    = pins[17];
    wire        rst_n  = pins[16];
    wire [11:0] period = pins[15:4];
    wire [2:0]  gap    = pins[3:1];
    wire        cds    = pins[0];

    wire reset_on;
    wire shunt_on;
    wire hold;
    wire first;

    kerint_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .period   (period),
        .gap      (gap),
        .cds      (cds),
        .reset_on (reset_on),
        .shunt_on (shunt_on),
        .hold     (hold),
        .first    (first)
    );

    assign outs = {~reset_on, shunt_on, hold, first};

endmodule
