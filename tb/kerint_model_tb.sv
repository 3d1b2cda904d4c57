// ============================================================================
// kerint_model_tb.sv  sequencer and channel model over listed cycles
// ============================================================================
// Runs kerint_seq at 10 MHz into kerint_model, one cycle for each current
// in the file CURRENTS (one current in A a line), in the range RANGE10,
// with the sequencer's cds pin at CDS.
// Each current starts 1 us into its cycle's reset. For every cycle one
// line is printed:
//
//   cycle N current I t_int_ns T t_first_ns T aout_reset V aout_first V aout_hold V
//
// aout_reset is the model's output at the last clock edge of the reset
// phase, aout_first its output at the rise of the sequencer's first, the
// first sample of correlated double sampling, and aout_hold its output at
// the rise of hold. The times count from the fall of reset_on. A cycle in
// which first does not rise (cds low) prints nan for both first-sample
// values. The model bench and the long
// records read these lines.

`timescale 1ns / 1ps

module kerint_model_tb #(
    parameter      PARAM_FILE  = "",
    parameter      CURRENTS    = "",
    parameter real TEMPERATURE = 27.0,
    parameter      NOISE       = 0,
    parameter      SEED        = 1,
    parameter      PERIOD      = 1000,
    parameter      GAP         = 2,
    parameter      TRIM        = 32,
    parameter      RANGE10     = 0,
    parameter      CDS         = 1,
    parameter real STEP_NS     = 100.0
);

    localparam int MOST_CYCLES = 100000;

    // ------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic reset_on, shunt_on, hold, first;
    real  iin   = 0.0;
    real  aout;

    always #50 clk = ~clk;

    kerint_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .period   (12'(PERIOD)),
        .gap      (3'(GAP)),
        .cds      (1'(CDS)),
        .reset_on (reset_on),
        .shunt_on (shunt_on),
        .hold     (hold),
        .first    (first)
    );

    kerint_model #(
        .PARAM_FILE  (PARAM_FILE),
        .TEMPERATURE (TEMPERATURE),
        .NOISE       (NOISE),
        .SEED        (SEED),
        .STEP_NS     (STEP_NS)
    ) channel (
        .iin      (iin),
        .reset_on (reset_on),
        .shunt_on (shunt_on),
        .hold     (hold),
        .trim     (6'(TRIM)),
        .range10  (1'(RANGE10)),
        .aout     (aout)
    );

    // ------------------------------------------------------------------------
    // Currents
    // ------------------------------------------------------------------------

    real currents [MOST_CYCLES];
    int  cycles;

    initial begin : read_currents
        int    file, count;
        string line;
        real   value;
        cycles = 0;
        if (CURRENTS == "")
            $fatal(1, "kerint_model_tb: no CURRENTS file given");
        file = $fopen(CURRENTS, "r");
        if (file == 0)
            $fatal(1, "kerint_model_tb: cannot open %0s", CURRENTS);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%f", value);
            if (count != 1)
                $fatal(1, "kerint_model_tb: '%s' in %0s is not a current", line, CURRENTS);
            if (cycles == MOST_CYCLES)
                $fatal(1, "kerint_model_tb: more than %0d currents", MOST_CYCLES);
            currents[cycles] = value;
            cycles++;
        end
        $fclose(file);
        if (cycles == 0)
            $fatal(1, "kerint_model_tb: %0s holds no current", CURRENTS);
    end

    // ------------------------------------------------------------------------
    // Cycles
    // ------------------------------------------------------------------------

    real   aout_reset, aout_first, opened_ns, first_ns;
    bit    sampled_first;
    int    cycle = 0;

    initial begin
        #200 rst_n = 1'b1;
    end

    // each current 1 us into its reset, the first at the start
    initial begin
        #1000 iin = currents[0];
        forever begin
            @(posedge reset_on);
            if (cycle < cycles) #1000 iin = currents[cycle];
        end
    end

    // the model is brought up to this edge first, as its tick may be off
    always @(posedge clk)
        if (reset_on === 1'b1) begin
            channel.advance();
            aout_reset = aout;
        end

    always @(negedge reset_on) begin
        opened_ns     = $realtime;
        sampled_first = 1'b0;
    end

    // the first sample, at the rise of first as the ADC takes it
    always @(posedge first) begin
        channel.advance();
        aout_first    = aout;
        first_ns      = $realtime - opened_ns;
        sampled_first = 1'b1;
    end

    always @(posedge hold) begin
        channel.advance();
        if (!sampled_first) begin
            aout_first = 0.0 / 0.0;
            first_ns   = 0.0 / 0.0;
        end
        $display({"cycle %0d current %.6e t_int_ns %.3f t_first_ns %.3f ",
                  "aout_reset %.9f aout_first %.9f aout_hold %.9f"},
                 cycle + 1, currents[cycle], $realtime - opened_ns, first_ns, aout_reset, aout_first, aout);
        cycle++;
        if (cycle == cycles)
            $finish;
    end

endmodule
