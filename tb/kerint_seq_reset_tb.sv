// ============================================================================
// kerint_seq_reset_tb.sv  unknown outputs of the sequencer around reset
// ============================================================================
// Drives kerint_seq with x on period, gap, cds and rst_n from the start,
// then pulls rst_n low while clk is x, then steps clk through x between 0
// and 1, then clocks it at 10 MHz with the pins still x. The pins then take
// known values, rst_n rises between two clock edges and the sequencer runs
// two whole cycles. This is done twice, the second time after rst_n falls in
// the middle of a CDS integration with shunt_on and first high:
//
//   round  period  gap  cds
//   1      0       0    1
//   2      100     7    0
//
// From the first fall of rst_n on, reset_on, shunt_on, hold and first are
// sampled every 10 ns, and each sample with an x or z on any of them counts
// as one unknown. The last two lines are
//
//   reset_samples = N
//   reset_unknowns = N
//
// A round that does not see hold rise and fall twice within its budget of
// cycles stops the run with $fatal, and so does a first that has not risen
// within that budget before the second round.

`timescale 1ns / 1ps

module kerint_seq_reset_tb;

    localparam real CLOCK_NS    = 100.0;
    localparam real SAMPLE_NS   = 10.0;
    localparam int  MOST_CYCLES = 2000;

    logic        clk;
    logic        rst_n;
    logic [11:0] period;
    logic [2:0]  gap;
    logic        cds;
    logic        reset_on, shunt_on, hold, first;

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

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    // Sampling starts 1 ns after the first fall of rst_n, which must force
    // the outputs at once whatever clk does.

    int samples  = 0;
    int unknowns = 0;
    int printed  = 0;

    initial begin
        wait (rst_n === 1'b0);
        #1;
        forever begin
            samples++;
            if ($isunknown(reset_on) || $isunknown(shunt_on) || $isunknown(hold) || $isunknown(first)) begin
                unknowns++;
                if (printed < 20) begin
                    printed++;
                    $display("unknown output at %0.0f ns: reset_on %b shunt_on %b hold %b first %b rst_n %b clk %b",
                             $realtime, reset_on, shunt_on, hold, first, rst_n, clk);
                end
            end
            #(SAMPLE_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic clock_cycle();
        #(CLOCK_NS / 2.0) clk = 1'b1;
        #(CLOCK_NS / 2.0) clk = 1'b0;
    endtask

    // x on clk, period, gap and cds with rst_n low, then known pins, the
    // release and two falls of hold
    task automatic round(input int number, input int cycles, input int code, input bit cds_value);
        int  run;
        int  falls;
        bit  last;
        #20;
        rst_n  = 1'b0;
        clk    = 1'bx;
        period = 12'bx;
        gap    = 3'bx;
        cds    = 1'bx;
        // clk unknown for 1 us, then through x between its levels
        #1000;
        repeat (10) begin
            #25 clk = 1'b0;
            #25 clk = 1'bx;
            #25 clk = 1'b1;
            #25 clk = 1'bx;
        end
        #25 clk = 1'b0;
        // a clean clock with the pins still unknown
        repeat (5) clock_cycle();
        period = 12'(cycles);
        gap    = 3'(code);
        cds    = cds_value;
        repeat (2) clock_cycle();
        #20 rst_n = 1'b1;

        run   = 0;
        falls = 0;
        last  = hold;
        while (falls < 2 && run < MOST_CYCLES) begin
            clock_cycle();
            run++;
            if (last === 1'b1 && hold === 1'b0)
                falls++;
            last = hold;
        end
        if (falls < 2)
            $fatal(1, "kerint_seq_reset_tb: round %0d saw %0d falls of hold in %0d cycles, not 2",
                   number, falls, MOST_CYCLES);
        $display("round %0d: period %0d gap %0d cds %0d, two cycles in %0d clock cycles",
                 number, cycles, code, cds_value, run);
    endtask

    initial begin : stimulus
        int run;
        clk    = 1'bx;
        rst_n  = 1'bx;
        period = 12'bx;
        gap    = 3'bx;
        cds    = 1'bx;
        #100;
        round(1, 0, 0, 1'b1);

        // into the next integration until first rises, so that rst_n falls
        // with shunt_on and first high and hold still low
        while (reset_on !== 1'b1)
            clock_cycle();
        while (reset_on !== 1'b0)
            clock_cycle();
        run = 0;
        while (first !== 1'b1 && run < MOST_CYCLES) begin
            clock_cycle();
            run++;
        end
        if (first !== 1'b1 || shunt_on !== 1'b1 || hold !== 1'b0)
            $fatal(1, "kerint_seq_reset_tb: first and shunt_on not high with hold low in the integration");
        round(2, 100, 7, 1'b0);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
