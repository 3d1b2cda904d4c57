// ============================================================================
// kerint_seq_cosim.sv  kerint_seq under d_cosim with its own clock
// ============================================================================
// d_cosim connects the first node of each bracketed list to the most
// significant bit, so the deck lists the pins in the order of the
// concatenations below. reset_on leaves inverted, because d_cosim holds its
// outputs at 0 through the operating point. The deck's bridge turns it back
// with swapped levels, so that the channel starts in reset.
//
// The 10 MHz bench clock is made here and not in the deck. It enters no
// analog block, and an analog clock's edges held the simulator's time step
// short through the whole cycle. Its first rising edge is at 51.1 ns, where
// the analog clock of 50 ns delay and 2 ns edges crossed vddd/2 and the
// input bridge's 100 ps put it.

`timescale 1ns / 1ps

module kerint_seq_cosim (
    input  wire [16:0] pins,
    output wire [3:0]  outs
);

    // ------------------------------------------------------------------------
    // Bench clock
    // ------------------------------------------------------------------------

    localparam real FIRST_EDGE  = 51.1;
    localparam real HALF_PERIOD = 50.0;

    reg clk = 1'b0;

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD);
            clk = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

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
