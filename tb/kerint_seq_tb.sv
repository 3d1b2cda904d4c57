// ============================================================================
// kerint_seq_tb.sv  self-checking sequencer bench around the channel model
// ============================================================================
// Runs kerint_seq at 10 MHz into kerint_model, whose parameters come from the
// ideal file named in PARAM_FILE (tests/cases/model_ideal.txt), and checks
// every cycle against the phase table, in clock cycles:
//
//   phase      reset_on  shunt_on     hold  length
//   reset      1         0            0     128
//   integrate  0         1 after gap  0     max(period, gap + 1), fall of reset_on to rise of hold
//   hold       0         1            1     32
//   gap        0         0            0     gap, then reset
//
// A gap of 0 is taken as 1. The cases are period 0, 1, gap, gap + 1, 1000
// and 4095 with gap 0, 1 and 7, each from a reset by rst_n and for one cycle
// of each current. Then the pins change in the middle of a phase.
//
// The outputs are sampled at each falling clock edge, so that a change seen
// there was made by the rising edge before it. Each failed check prints a
// line. The last two lines are
//
//   checks = N
//   failures = N
//
// A run that makes no check, or that runs out of cycles, ends with failures.

`timescale 1ns / 1ps

module kerint_seq_tb #(
    parameter PARAM_FILE = ""
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int  RESET_CYCLES = 128;
    localparam int  HOLD_CYCLES  = 32;
    localparam real CLOCK_NS     = 100.0;
    localparam int  MOST_EDGES   = 300000;
    localparam int  MOST_PRINTED = 40;

    // values of the ideal parameter file
    localparam real VREF_V      = 1.6;
    localparam real SWING_MIN_V = 0.4;
    localparam real CF_F        = 1e-12;

    // a factor of 2 in T moves aout by at least 150 mV at the smallest
    // nonzero current below
    localparam real TOLERANCE_V = 1e-3;

    // currents as fractions of the one that takes aout to the swing limit
    // in T; the last one clips
    localparam int CURRENTS = 5;
    real fractions [CURRENTS];

    initial begin
        fractions[0] = 0.0;
        fractions[1] = 0.25;
        fractions[2] = 0.5;
        fractions[3] = 0.9;
        fractions[4] = 2.0;
    end

    // ------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic [11:0] period = 12'd0;
    logic [2:0]  gap    = 3'd0;
    logic        reset_on, shunt_on, hold;
    real         iin    = 0.0;
    real         aout;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    kerint_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .period   (period),
        .gap      (gap),
        .reset_on (reset_on),
        .shunt_on (shunt_on),
        .hold     (hold)
    );

    kerint_model #(
        .PARAM_FILE  (PARAM_FILE),
        .TEMPERATURE (27.0),
        .NOISE       (1'b0),
        .SEED        (1),
        .STEP_NS     (100.0)
    ) channel (
        .iin      (iin),
        .reset_on (reset_on),
        .shunt_on (shunt_on),
        .hold     (hold),
        .trim     (6'd32),
        .range10  (1'b0),
        .aout     (aout)
    );

    // ------------------------------------------------------------------------
    // Lengths of the phase table
    // ------------------------------------------------------------------------

    function automatic int gap_length(input int code);
        return (code == 0) ? 1 : code;
    endfunction

    function automatic int integrate_length(input int cycles, input int code);
        return (cycles >= gap_length(code) + 1) ? cycles : gap_length(code) + 1;
    endfunction

    function automatic int cycle_length(input int cycles, input int code);
        return RESET_CYCLES + integrate_length(cycles, code) + HOLD_CYCLES + gap_length(code);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int    checks    = 0;
    int    failures  = 0;
    string case_name = "start";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MOST_PRINTED)
                $display("failed at %0.0f ns, %0s: %0s", $realtime, case_name, what);
            if (failures == MOST_PRINTED)
                $display("further failures are counted but not printed");
        end
    endfunction

    function automatic void check_length(input string what, input int cycles, input int shortest, input int longest);
        if (shortest == longest)
            check(cycles == shortest, $sformatf("%0s lasted %0d cycles, not %0d", what, cycles, shortest));
        else
            check(cycles >= shortest && cycles <= longest,
                  $sformatf("%0s lasted %0d cycles, outside %0d to %0d", what, cycles, shortest, longest));
    endfunction

    task automatic finish_run();
        check(channel.overlaps == 0, $sformatf("the model counted %0d overlaps", channel.overlaps));
        if (checks < 2) begin
            failures++;
            $display("no checks were made");
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Cycle count and watchdog
    // ------------------------------------------------------------------------

    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > MOST_EDGES) begin
            case_name = "watchdog";
            check(1'b0, $sformatf("the run timed out after %0d cycles", MOST_EDGES));
            finish_run();
        end
    end

    // ------------------------------------------------------------------------
    // Phase tracker
    // ------------------------------------------------------------------------
    // Each open interval keeps the edge it started on and the shortest and
    // longest length allowed. The sequencer ends a phase on the first edge
    // at which its count has reached the length that the pins give at that
    // edge (the >= comparisons of the RTL). After a change of period or gap
    // within a phase, that phase therefore lasts at least the shorter and at
    // most the longer of the lengths that the pins gave during it, and never
    // runs round the 12-bit counter. set_pins widens the open intervals to
    // every length that the pins gave. Reset and hold have fixed lengths.
    // A gap cut before shunt_on has risen can bring shunt_on and hold up in
    // one edge, so only a cycle with the pins held must show shunt_on first.

    typedef enum {IDLE, RESET, INTEGRATE, HOLD, GAP} state_t;

    state_t state    = IDLE;
    bit     tracking = 1'b0;
    bit     shunt_seen;
    bit     last_reset, last_shunt, last_hold;
    int     reset_start, fall_edge, hold_edge, gap_start;
    int     shunt_shortest, shunt_longest;
    int     integrate_shortest, integrate_longest;
    int     gap_shortest, gap_longest;
    int     holds = 0;
    real    current_at_fall, aout_at_hold;

    task automatic widen(inout int shortest, inout int longest, input int cycles);
        if (cycles < shortest) shortest = cycles;
        if (cycles > longest)  longest  = cycles;
    endtask

    // the model's output just after the rise of hold, before it moves on
    always @(posedge hold) begin
        #1;
        aout_at_hold = aout;
    end

    function automatic void hold_rose(input int edge_number);
        int  cycles;
        bit  steady;
        real seconds, expected;
        cycles = edge_number - fall_edge;
        steady = (integrate_shortest == integrate_longest) && (shunt_shortest == shunt_longest);
        check(state == INTEGRATE, "hold rose outside the integration");
        check_length("the integration", cycles, integrate_shortest, integrate_longest);
        check(!reset_on && shunt_on, "hold rose with reset_on high or shunt_on low");
        // with pins held, the table puts shunt_on at least one cycle before hold
        if (steady)
            check(last_shunt, "hold rose in the same edge as shunt_on");

        // aout = vref - I·T/Cf, clipped at the swing limit, with T from the table
        seconds  = real'(steady ? integrate_shortest : cycles) * CLOCK_NS * 1e-9;
        expected = VREF_V - current_at_fall * seconds / CF_F;
        if (expected < SWING_MIN_V)
            expected = SWING_MIN_V;
        check(aout_at_hold - expected <= TOLERANCE_V && expected - aout_at_hold <= TOLERANCE_V,
              $sformatf("aout at hold is %.6f V, not %.6f V (I %.4e A, T %.1f ns)",
                        aout_at_hold, expected, current_at_fall, seconds * 1e9));
        state     = HOLD;
        hold_edge = edge_number;
        holds++;
    endfunction

    always @(negedge clk) begin : sampler
        int edge_number;
        edge_number = edges;
        if (tracking && rst_n === 1'b1) begin
            // Icarus 13 gives !$isunknown of a concatenation as 0, so one a signal
            check(!$isunknown(reset_on) && !$isunknown(shunt_on) && !$isunknown(hold), "an output is unknown");
            check(!(reset_on && shunt_on), "reset_on and shunt_on both high");
            check(!(reset_on && hold), "hold high with reset_on");
            check(!hold || shunt_on, "hold high with shunt_on low");

            // reset_on falls: integration starts
            if (last_reset && !reset_on) begin
                check(state == RESET, "reset_on fell outside the reset phase");
                check_length("reset", edge_number - reset_start, RESET_CYCLES, RESET_CYCLES);
                state              = INTEGRATE;
                fall_edge          = edge_number;
                shunt_seen         = 1'b0;
                shunt_shortest     = gap_length(gap);
                shunt_longest      = shunt_shortest;
                integrate_shortest = integrate_length(period, gap);
                integrate_longest  = integrate_shortest;
                current_at_fall    = iin;
            end

            if (!last_shunt && shunt_on) begin
                check(state == INTEGRATE && !shunt_seen, "shunt_on rose outside the integration");
                check_length("the delay of shunt_on after reset_on", edge_number - fall_edge, shunt_shortest, shunt_longest);
                shunt_seen = 1'b1;
            end

            if (!last_hold && hold)
                hold_rose(edge_number);

            if (last_shunt && !shunt_on)
                check(last_hold && !hold, "shunt_on fell while hold did not");

            // hold falls: the gap starts
            if (last_hold && !hold) begin
                check(state == HOLD, "hold fell outside the hold phase");
                check_length("hold", edge_number - hold_edge, HOLD_CYCLES, HOLD_CYCLES);
                check(last_shunt && !shunt_on, "shunt_on did not fall with hold");
                state        = GAP;
                gap_start    = edge_number;
                gap_shortest = gap_length(gap);
                gap_longest  = gap_shortest;
            end

            if (!last_reset && reset_on) begin
                check(state == GAP, "reset_on rose outside the gap");
                check_length("the gap", edge_number - gap_start, gap_shortest, gap_longest);
                state       = RESET;
                reset_start = edge_number;
            end
        end
        last_reset = reset_on;
        last_shunt = shunt_on;
        last_hold  = hold;
    end

    // the same order at the edges themselves, in case both change in one edge
    always @(posedge shunt_on)
        if (tracking && rst_n === 1'b1)
            check(reset_on === 1'b0, "shunt_on rose while reset_on was high");

    always @(posedge reset_on)
        if (tracking && rst_n === 1'b1)
            check(shunt_on === 1'b0, "reset_on rose while shunt_on was high");

    always @(posedge hold)
        if (tracking && rst_n === 1'b1)
            check(reset_on === 1'b0, "hold rose while reset_on was high");

    // ------------------------------------------------------------------------
    // Driving
    // ------------------------------------------------------------------------

    // the driver acts 5 ns after a falling edge, once the sampler has seen it
    task automatic tick();
        @(negedge clk);
        #5;
    endtask

    // new pins 10 ns after a falling edge; the open intervals take in the
    // new lengths
    task automatic set_pins(input int cycles, input int code);
        #5;
        period = 12'(cycles);
        gap    = 3'(code);
        if (state == INTEGRATE) begin
            if (!shunt_seen)
                widen(shunt_shortest, shunt_longest, gap_length(code));
            widen(integrate_shortest, integrate_longest, integrate_length(cycles, code));
        end
        if (state == GAP)
            widen(gap_shortest, gap_longest, gap_length(code));
    endtask

    // rst_n low in mid-cycle, the pins set, rst_n high three cycles later;
    // the first reset phase counts from the release
    task automatic start_case(input int cycles, input int code);
        tick();
        #5;
        tracking = 1'b0;
        state    = IDLE;
        rst_n    = 1'b0;
        period   = 12'(cycles);
        gap      = 3'(code);
        #1;
        check(reset_on === 1'b1 && shunt_on === 1'b0 && hold === 1'b0,
              "rst_n low did not force reset_on high and shunt_on and hold low");
        repeat (3) tick();
        #15;
        rst_n       = 1'b1;
        reset_start = edges;
        state       = RESET;
        last_reset  = reset_on;
        last_shunt  = shunt_on;
        last_hold   = hold;
        tracking    = 1'b1;
    endtask

    // deadline hold has risen once more and the next reset has begun
    task automatic next_cycle(input int budget);
        int target, deadline;
        target = holds + 1;
        deadline  = edges + budget;
        while (!(holds >= target && state == RESET) && edges < deadline)
            tick();
        check(holds >= target && state == RESET, $sformatf("no whole cycle within %0d cycles", budget));
    endtask

    // one cycle of each current with the pins held
    task automatic run_case(input int cycles, input int code);
        real seconds;
        int  failed;
        failed    = failures;
        case_name = $sformatf("period %0d gap %0d", cycles, code);
        seconds   = real'(integrate_length(cycles, code)) * CLOCK_NS * 1e-9;
        start_case(cycles, code);
        for (int index = 0; index < CURRENTS; index++) begin
            // 1 us into the reset phase
            #1000;
            iin = fractions[index] * (VREF_V - SWING_MIN_V) * CF_F / seconds;
            next_cycle(cycle_length(cycles, code) + 10);
        end
        check(channel.overlaps == 0, $sformatf("the model counted %0d overlaps", channel.overlaps));
        $display("case %0s: %0d failures", case_name, failures - failed);
    endtask

    // the pins change a number of falling edges into a phase, then two whole
    // cycles run with the new pins
    task automatic change_case(input int cycles, input int code, input state_t phase, input int into,
                               input int new_cycles, input int new_code);
        int failed, budget, deadline;
        failed    = failures;
        case_name = $sformatf("period %0d gap %0d to period %0d gap %0d, %0d cycles into %0s",
                              cycles, code, new_cycles, new_code, into, phase.name());
        budget    = cycle_length(cycles, code) + cycle_length(new_cycles, new_code) + 10;
        iin       = 1e-9;
        start_case(cycles, code);
        deadline = edges + budget;
        while (state != phase && edges < deadline)
            tick();
        check(state == phase, $sformatf("no %0s phase within %0d cycles", phase.name(), budget));
        repeat (into) tick();
        set_pins(new_cycles, new_code);
        repeat (2)
            next_cycle(budget);
        check(channel.overlaps == 0, $sformatf("the model counted %0d overlaps", channel.overlaps));
        $display("case %0s: %0d failures", case_name, failures - failed);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Period 0, 1, gap and gap + 1 against gap 0, 1 and 7 cover the codes at
    // or below the gap. Repeats within a gap are left out.

    initial begin : cases
        int codes [3];
        int periods [6];
        codes = '{0, 1, 7};
        foreach (codes[which]) begin
            periods = '{0, 1, codes[which], codes[which] + 1, 1000, 4095};
            foreach (periods[index]) begin
                bit repeated;
                repeated = 1'b0;
                for (int earlier = 0; earlier < index; earlier++)
                    if (periods[earlier] == periods[index])
                        repeated = 1'b1;
                if (!repeated)
                    run_case(periods[index], codes[which]);
            end
        end

        // period cut below the count: hold at the next edge, not after 4096
        change_case(1000, 1, INTEGRATE, 700, 500, 1);
        change_case(4095, 0, INTEGRATE, 4000, 0, 0);
        // period lengthened within the integration
        change_case(500, 1, INTEGRATE, 300, 1000, 1);
        change_case(0, 0, INTEGRATE, 0, 4095, 7);
        // gap cut before shunt_on: shunt_on and hold rise in one edge
        change_case(8, 7, INTEGRATE, 3, 2, 1);
        change_case(1000, 7, INTEGRATE, 2, 1000, 0);
        // gap cut and lengthened within the gap phase
        change_case(100, 7, GAP, 3, 100, 1);
        change_case(100, 0, GAP, 0, 100, 7);
        // reset and hold keep their lengths
        change_case(100, 7, RESET, 60, 4095, 0);
        change_case(100, 7, HOLD, 10, 0, 0);

        finish_run();
    end

endmodule
