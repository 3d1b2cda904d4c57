// ============================================================================
// kerint_seq_tb.sv  self-checking sequencer bench around the channel model
// ============================================================================
// Runs kerint_seq at 10 MHz into kerint_model, whose parameters come from the
// ideal file named in PARAM_FILE (tests/cases/model_ideal.txt), and checks
// every cycle against the phase table, in clock cycles:
//
//   phase      reset_on  shunt_on     hold  first          length
//   reset      1         0            0     0              128
//   integrate  0         1 after gap  0     1 after 32     max(period, gap + 1, 33 with cds), fall of reset_on to rise of hold
//   hold       0         1            1     1 with cds     32
//   gap        0         0            0     0              gap, then reset
//
// A gap of 0 is taken as 1. cds is taken on the first clock edge of each
// reset phase, the edge after the one that raises reset_on or the first edge
// after rst_n rises, and holds for that cycle. first stays low in a cycle
// that took cds low; otherwise it rises 32 cycles after the fall of reset_on,
// at least one cycle before hold, and falls with hold.
//
// The cases are period 0, 1, gap, gap + 1, 32, 33, 34, 1000 and 4095 with
// gap 0, 1 and 7, each from a reset by rst_n with cds low and again with cds
// high, for one cycle of each of seven currents. Within each case cds
// changes one cycle into the first reset, after the first edge; 10 cycles
// into the second integration, before first; in the last cycle of the third
// integration, after first; 10 cycles into the fourth hold; in the last
// cycle of the fifth gap; and before the first edge of the seventh reset.
// Each change but the last must show in the next cycle only, and the last in
// its own. Then the pins change in the middle of a phase, with cds held low
// and then high.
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
    localparam int  FIRST_CYCLES = 32;
    localparam real CLOCK_NS     = 100.0;
    localparam int  MOST_EDGES   = 800000;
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
    localparam int CURRENTS = 7;
    real fractions [CURRENTS];

    initial begin
        fractions[0] = 0.0;
        fractions[1] = 0.125;
        fractions[2] = 0.25;
        fractions[3] = 0.5;
        fractions[4] = 0.75;
        fractions[5] = 0.9;
        fractions[6] = 2.0;
    end

    // ------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic [11:0] period = 12'd0;
    logic [2:0]  gap    = 3'd0;
    logic        cds    = 1'b0;
    logic        reset_on, shunt_on, hold, first;
    real         iin    = 0.0;
    real         aout;

    always #(CLOCK_NS / 2.0) clk = ~clk;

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

    function automatic int integrate_length(input int cycles, input int code, input bit cds_mode);
        int least;
        least = cds_mode ? FIRST_CYCLES + 1 : gap_length(code) + 1;
        return (cycles >= least) ? cycles : least;
    endfunction

    function automatic int cycle_length(input int cycles, input int code, input bit cds_mode);
        return RESET_CYCLES + integrate_length(cycles, code, cds_mode) + HOLD_CYCLES + gap_length(code);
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
    // cds_at_edge keeps cds as the sequencer saw it at the last rising edge.

    int edges = 0;
    bit cds_at_edge;

    always @(posedge clk) begin
        edges++;
        cds_at_edge = cds;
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
    // cds_cycle is the value of cds at the first edge of the cycle's reset
    // phase, and sets first and the least integration for the whole cycle.

    typedef enum {IDLE, RESET, INTEGRATE, HOLD, GAP} state_t;

    state_t state        = IDLE;
    bit     tracking     = 1'b0;
    bit     cds_cycle    = 1'b0;
    int     cycle_number = 0;
    bit     shunt_seen, first_seen;
    bit     last_reset, last_shunt, last_hold, last_first;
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
        // first at least one cycle before hold in a CDS cycle, whatever the pins
        if (cds_cycle)
            check(first_seen && last_first, "hold rose before first or in the same edge");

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
        bit expected_first;
        edge_number = edges;
        if (tracking && rst_n === 1'b1) begin
            // Icarus 13 gives !$isunknown of a concatenation as 0, so one a signal
            check(!$isunknown(reset_on) && !$isunknown(shunt_on) && !$isunknown(hold) && !$isunknown(first),
                  "an output is unknown");
            check(!(reset_on && shunt_on), "reset_on and shunt_on both high");
            check(!(reset_on && hold), "hold high with reset_on");
            check(!hold || shunt_on, "hold high with shunt_on low");
            check(!first || (!reset_on && shunt_on), "first high with reset_on high or shunt_on low");

            // the first edge of the reset phase takes cds
            if (state == RESET && edge_number == reset_start + 1)
                cds_cycle = cds_at_edge;

            // reset_on falls: integration starts
            if (last_reset && !reset_on) begin
                check(state == RESET, "reset_on fell outside the reset phase");
                check_length("reset", edge_number - reset_start, RESET_CYCLES, RESET_CYCLES);
                state              = INTEGRATE;
                fall_edge          = edge_number;
                shunt_seen         = 1'b0;
                first_seen         = 1'b0;
                shunt_shortest     = gap_length(gap);
                shunt_longest      = shunt_shortest;
                integrate_shortest = integrate_length(period, gap, cds_cycle);
                integrate_longest  = integrate_shortest;
                current_at_fall    = iin;
            end

            if (!last_shunt && shunt_on) begin
                check(state == INTEGRATE && !shunt_seen, "shunt_on rose outside the integration");
                check_length("the delay of shunt_on after reset_on", edge_number - fall_edge, shunt_shortest, shunt_longest);
                shunt_seen = 1'b1;
            end

            if (!last_first && first) begin
                check(state == INTEGRATE && cds_cycle && !first_seen, "first rose outside the integration of a CDS cycle");
                check_length("the delay of first after reset_on", edge_number - fall_edge, FIRST_CYCLES, FIRST_CYCLES);
                check(!hold, "first rose with hold");
                first_seen = 1'b1;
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
                check(last_first == cds_cycle && !first, "first did not fall with hold");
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
                cycle_number++;
            end

            // first at every sample: low but from the 32nd edge of a CDS
            // integration through its hold
            expected_first = cds_cycle && (state == HOLD || (state == INTEGRATE && edge_number - fall_edge >= FIRST_CYCLES));
            check(first == expected_first, $sformatf("first is %b, not %b (cds of the cycle %b)", first, expected_first, cds_cycle));
        end
        last_reset = reset_on;
        last_shunt = shunt_on;
        last_hold  = hold;
        last_first = first;
    end

    // the same order at the edges themselves, in case both change in one edge
    always @(posedge shunt_on)
        if (tracking && rst_n === 1'b1)
            check(reset_on === 1'b0, "shunt_on rose while reset_on was high");

    always @(posedge reset_on)
        if (tracking && rst_n === 1'b1)
            check(shunt_on === 1'b0, "reset_on rose while shunt_on was high");

    always @(posedge hold)
        if (tracking && rst_n === 1'b1) begin
            check(reset_on === 1'b0, "hold rose while reset_on was high");
            if (cds_cycle)
                check(first === 1'b1, "hold rose while first was low");
        end

    always @(posedge first)
        if (tracking && rst_n === 1'b1)
            check(reset_on === 1'b0 && hold === 1'b0, "first rose while reset_on or hold was high");

    // ------------------------------------------------------------------------
    // Changes of cds
    // ------------------------------------------------------------------------
    // Each planned change names a cycle of the case (0 from the release of
    // rst_n), a phase and the falling edge into it after which cds flips, 7 ns
    // after that edge. An edge beyond the phase, or LAST, is its last cycle,
    // that is, the change comes just before the edge that ends the phase.

    localparam int LAST         = -1;
    localparam int MOST_CHANGES = 8;

    int     change_cycle [MOST_CHANGES];
    state_t change_phase [MOST_CHANGES];
    int     change_into  [MOST_CHANGES];
    bit     change_made  [MOST_CHANGES];
    int     changes = 0;

    task automatic plan_change(input int cycle, input state_t phase, input int into);
        change_cycle[changes] = cycle;
        change_phase[changes] = phase;
        change_into[changes]  = into;
        change_made[changes]  = 1'b0;
        changes++;
    endtask

    // the edge, counted from the phase's first, after which a change is made
    function automatic int change_edge(input state_t phase, input int into);
        int start, length;
        case (phase)
            RESET:     begin start = reset_start; length = RESET_CYCLES;       end
            INTEGRATE: begin start = fall_edge;   length = integrate_shortest; end
            HOLD:      begin start = hold_edge;   length = HOLD_CYCLES;        end
            default:   begin start = gap_start;   length = gap_shortest;       end
        endcase
        return start + ((into < 0 || into > length - 1) ? length - 1 : into);
    endfunction

    always @(negedge clk) begin : cds_driver
        #7;
        if (tracking && rst_n === 1'b1)
            for (int index = 0; index < changes; index++)
                if (!change_made[index] && change_cycle[index] == cycle_number && change_phase[index] == state
                    && edges == change_edge(state, change_into[index])) begin
                    cds = ~cds;
                    change_made[index] = 1'b1;
                end
    end

    // every planned change made, then the plan cleared
    task automatic close_changes();
        state_t phase;
        for (int index = 0; index < changes; index++) begin
            phase = change_phase[index];
            check(change_made[index], $sformatf("the change of cds planned in cycle %0d, %0s, was not made",
                                                change_cycle[index], phase.name()));
        end
        changes = 0;
    endtask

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
            widen(integrate_shortest, integrate_longest, integrate_length(cycles, code, cds_cycle));
        end
        if (state == GAP)
            widen(gap_shortest, gap_longest, gap_length(code));
    endtask

    // rst_n low in mid-cycle, the pins set, rst_n high three cycles later;
    // the first reset phase counts from the release
    task automatic start_case(input int cycles, input int code, input bit cds_start);
        tick();
        #5;
        tracking = 1'b0;
        state    = IDLE;
        rst_n    = 1'b0;
        period   = 12'(cycles);
        gap      = 3'(code);
        cds      = cds_start;
        #1;
        check(reset_on === 1'b1 && shunt_on === 1'b0 && hold === 1'b0 && first === 1'b0,
              "rst_n low did not force reset_on high and shunt_on, hold and first low");
        repeat (3) tick();
        #15;
        rst_n        = 1'b1;
        reset_start  = edges;
        state        = RESET;
        cycle_number = 0;
        last_reset   = reset_on;
        last_shunt   = shunt_on;
        last_hold    = hold;
        last_first   = first;
        tracking     = 1'b1;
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

    // one cycle of each current with the pins held and cds changed in each
    // phase; each current is set 1 us into its reset, after cds is taken
    task automatic run_case(input int cycles, input int code, input bit cds_start);
        real seconds;
        int  failed;
        failed    = failures;
        case_name = $sformatf("period %0d gap %0d cds %0d", cycles, code, cds_start);
        plan_change(0, RESET, 1);
        plan_change(1, INTEGRATE, 10);
        plan_change(2, INTEGRATE, LAST);
        plan_change(3, HOLD, 10);
        plan_change(4, GAP, LAST);
        plan_change(6, RESET, 0);
        start_case(cycles, code, cds_start);
        for (int index = 0; index < CURRENTS; index++) begin
            #1000;
            seconds = real'(integrate_length(cycles, code, cds_cycle)) * CLOCK_NS * 1e-9;
            iin     = fractions[index] * (VREF_V - SWING_MIN_V) * CF_F / seconds;
            next_cycle(cycle_length(cycles, code, 1'b1) + 10);
        end
        close_changes();
        check(channel.overlaps == 0, $sformatf("the model counted %0d overlaps", channel.overlaps));
        $display("case %0s: %0d failures", case_name, failures - failed);
    endtask

    // the pins change a number of falling edges into a phase, then two whole
    // cycles run with the new pins; cds is held
    task automatic change_case(input int cycles, input int code, input state_t phase, input int into,
                               input int new_cycles, input int new_code, input bit cds_held);
        int failed, budget, deadline;
        failed    = failures;
        case_name = $sformatf("period %0d gap %0d to period %0d gap %0d, %0d cycles into %0s, cds %0d",
                              cycles, code, new_cycles, new_code, into, phase.name(), cds_held);
        budget    = cycle_length(cycles, code, 1'b1) + cycle_length(new_cycles, new_code, 1'b1) + 10;
        iin       = 1e-9;
        start_case(cycles, code, cds_held);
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
    // or below the gap, and 32, 33 and 34 those about the CDS floor. Repeats
    // within a gap are left out.

    initial begin : cases
        int codes [3];
        int periods [9];
        codes = '{0, 1, 7};
        foreach (codes[which]) begin
            periods = '{0, 1, codes[which], codes[which] + 1, FIRST_CYCLES, FIRST_CYCLES + 1, FIRST_CYCLES + 2,
                        1000, 4095};
            foreach (periods[index]) begin
                bit repeated;
                repeated = 1'b0;
                for (int earlier = 0; earlier < index; earlier++)
                    if (periods[earlier] == periods[index])
                        repeated = 1'b1;
                if (!repeated) begin
                    run_case(periods[index], codes[which], 1'b0);
                    run_case(periods[index], codes[which], 1'b1);
                end
            end
        end

        for (int held = 0; held < 2; held++) begin
            // period cut below the count: hold at the next edge, not after 4096
            change_case(1000, 1, INTEGRATE, 700, 500, 1, held);
            change_case(4095, 0, INTEGRATE, 4000, 0, 0, held);
            // period lengthened within the integration
            change_case(500, 1, INTEGRATE, 300, 1000, 1, held);
            change_case(0, 0, INTEGRATE, 0, 4095, 7, held);
            // gap cut before shunt_on: shunt_on and hold rise in one edge
            change_case(8, 7, INTEGRATE, 3, 2, 1, held);
            change_case(1000, 7, INTEGRATE, 2, 1000, 0, held);
            // gap cut and lengthened within the gap phase
            change_case(100, 7, GAP, 3, 100, 1, held);
            change_case(100, 0, GAP, 0, 100, 7, held);
            // reset and hold keep their lengths
            change_case(100, 7, RESET, 60, 4095, 0, held);
            change_case(100, 7, HOLD, 10, 0, 0, held);
        end

        finish_run();
    end

endmodule
