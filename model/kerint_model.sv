// ============================================================================
// kerint_model.sv  real-number model of the kerint channel
// ============================================================================
// The channel from the sensor current to aout, one term a line. Every number
// comes from the parameter file named in PARAM_FILE at elaboration, one
// 'name value' a line, so one model serves every corner. benches/model.py
// writes that file from block simulations at the corner; the logic bench
// reads an ideal one from tests/cases.
//
//   name                  unit  meaning
//   vref_v                V     reset level of the OTA output before offset
//   offset32_v            V     output offset in reset at code 32, 27 C
//   offset32_tc_v_per_k   V/K   its temperature slope
//   code_step_v           V     offset change for one code step, 27 C
//   code_step_tc_v_per_k  V/K   its temperature slope
//   pedestal_v            V     output step as S1a and S1b open
//   cf_f                  F     feedback capacitance seen by the ramp
//   lag_s                 s     integrate-state lag, the summing node's error over beta GBW
//   leak_a                A     leakage into the summing node, as iin
//   swing_min_v           V     lowest OTA output
//   recovery_s            s     time constant of the return to the reset level
//   noise_reset_v         V     rms of q0/Cf frozen as S1 opens
//   noise_integrate_v     V     rms of the integrate-state noise at hold, T = 100 us
//   follower              V V   one point of the follower's static curve, out then aout
//
// iin flows into the summing node, so a positive current makes aout fall.
// The integrate-state noise term was weighted for 100 us and is drawn at
// the rise of hold whatever the period.

`timescale 1ns / 1ps

module kerint_model #(
    parameter        PARAM_FILE  = "",
    parameter real   TEMPERATURE = 27.0,
    parameter bit    NOISE       = 1'b1,
    parameter int    SEED        = 1,
    parameter real   STEP_NS     = 100.0
) (
    input  real        iin,
    input  logic       reset_on,
    input  logic       shunt_on,
    input  logic       hold,
    input  logic [5:0] trim,
    output real        aout
);

    // ------------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------------

    localparam int NAMES        = 13;
    localparam int MOST_POINTS  = 64;

    real vref_v, offset32_v, offset32_tc_v_per_k, code_step_v, code_step_tc_v_per_k;
    real pedestal_v, cf_f, lag_s, leak_a, swing_min_v, recovery_s;
    real noise_reset_v, noise_integrate_v;

    real follower_in  [MOST_POINTS];
    real follower_out [MOST_POINTS];
    int  points;
    bit  loaded;

    // names in the order of the banner's list
    string names [NAMES] = '{"vref_v", "offset32_v", "offset32_tc_v_per_k", "code_step_v",
                             "code_step_tc_v_per_k", "pedestal_v", "cf_f", "lag_s", "leak_a",
                             "swing_min_v", "recovery_s", "noise_reset_v", "noise_integrate_v"};
    real   values [NAMES];
    bit    seen   [NAMES];

    function automatic void set_value(input string name, input real value);
        for (int index = 0; index < NAMES; index++)
            if (name == names[index]) begin
                if (seen[index])
                    $fatal(1, "kerint_model: %s is given twice in %0s", name, PARAM_FILE);
                seen[index]   = 1'b1;
                values[index] = value;
                return;
            end
        $fatal(1, "kerint_model: unknown parameter '%s' in %0s", name, PARAM_FILE);
    endfunction

    initial begin : read_parameters
        int    file, count, number;
        string line, name, rest;
        real   first, second;

        foreach (seen[index]) seen[index] = 1'b0;
        points = 0;
        if (PARAM_FILE == "")
            $fatal(1, "kerint_model: no PARAM_FILE given");
        file = $fopen(PARAM_FILE, "r");
        if (file == 0)
            $fatal(1, "kerint_model: cannot open %0s", PARAM_FILE);

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            name = "";
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.len() == 0 || name[0] == "#")
                continue;
            if (name == "follower") begin
                count = $sscanf(line, "%s %f %f %s", name, first, second, rest);
                if (count != 3)
                    $fatal(1, "kerint_model: %0s line %0d is not 'follower out aout'", PARAM_FILE, number);
                if (points == MOST_POINTS)
                    $fatal(1, "kerint_model: more than %0d follower points in %0s", MOST_POINTS, PARAM_FILE);
                if (points > 0 && first <= follower_in[points - 1])
                    $fatal(1, "kerint_model: follower points of %0s do not rise at line %0d", PARAM_FILE, number);
                follower_in[points]  = first;
                follower_out[points] = second;
                points++;
            end else begin
                count = $sscanf(line, "%s %f %s", name, first, rest);
                if (count != 2)
                    $fatal(1, "kerint_model: %0s line %0d is not 'name value'", PARAM_FILE, number);
                set_value(name, first);
            end
        end
        $fclose(file);

        foreach (seen[index])
            if (!seen[index])
                $fatal(1, "kerint_model: %0s lacks %0s", PARAM_FILE, names[index]);
        vref_v               = values[0];
        offset32_v           = values[1];
        offset32_tc_v_per_k  = values[2];
        code_step_v          = values[3];
        code_step_tc_v_per_k = values[4];
        pedestal_v           = values[5];
        cf_f                 = values[6];
        lag_s                = values[7];
        leak_a               = values[8];
        swing_min_v          = values[9];
        recovery_s           = values[10];
        noise_reset_v        = values[11];
        noise_integrate_v    = values[12];
        if (points < 2)
            $fatal(1, "kerint_model: %0s has %0d follower points, fewer than 2", PARAM_FILE, points);
        if (cf_f <= 0.0 || lag_s < 0.0 || recovery_s < 0.0 || noise_reset_v < 0.0 || noise_integrate_v < 0.0)
            $fatal(1, "kerint_model: %0s needs cf_f > 0 and no negative lag, recovery or noise", PARAM_FILE);
        loaded = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Static terms
    // ------------------------------------------------------------------------

    // reset level: offset at code 32 plus the code steps, each with its slope
    function automatic real reset_level(input logic [5:0] code);
        real kelvin_from_27;
        kelvin_from_27 = TEMPERATURE - 27.0;
        return vref_v
             + offset32_v + offset32_tc_v_per_k * kelvin_from_27
             + (real'(code) - 32.0) * (code_step_v + code_step_tc_v_per_k * kelvin_from_27);
    endfunction

    // follower: straight lines between the points, the end lines beyond
    function automatic real follower(input real out);
        int segment;
        segment = 0;
        while (segment < points - 2 && out > follower_in[segment + 1])
            segment++;
        return follower_out[segment]
             + (out - follower_in[segment]) * (follower_out[segment + 1] - follower_out[segment])
                                            / (follower_in[segment + 1] - follower_in[segment]);
    endfunction

    // swing limit at the bottom of the output range
    function automatic real limited(input real level);
        return (level > swing_min_v) ? level : swing_min_v;
    endfunction

    // one seeded normal draw of the given rms, in V
    int seed = SEED;
    function automatic real draw(input real rms);
        int nanovolts;
        if (!NOISE || rms == 0.0)
            return 0.0;
        nanovolts = $dist_normal(seed, 0, int'(rms * 1e9));
        return real'(nanovolts) * 1e-9;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // ideal is I·t/Cf below the level at which S1 opened; lagged follows it
    // through the integrate-state pole; out is lagged above the swing limit.

    real ideal, lagged, out, last_ns, held_current;
    bit  integrating;
    int  overlaps;

    initial begin
        overlaps     = 0;
        last_ns      = 0.0;
        held_current = 0.0;
        integrating  = 1'b0;
        wait (loaded);
        ideal  = reset_level(trim);
        lagged = ideal;
        out    = ideal;
        aout   = follower(out);
    end

    // advance the state to now, in the phase and with the current that held
    // since the last event; the edges change the phase after the call
    task automatic advance();
        real seconds, current, next_ideal, slope, decay;
        seconds = ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        if (seconds <= 0.0 || !loaded)
            return;

        if (!integrating) begin
            // reset: first-order return to the level of this code
            decay  = (recovery_s > 0.0) ? $exp(-seconds / recovery_s) : 0.0;
            ideal  = reset_level(trim);
            lagged = ideal + (lagged - ideal) * decay;
            out    = lagged;
        end else begin
            // integrate: dV/dt = -(iin + leak) / Cf, held for the whole step
            current    = held_current + leak_a;
            next_ideal = ideal - current * seconds / cf_f;
            // the lag as a first-order pole, exact for a ramp over the step
            slope  = (next_ideal - ideal) / seconds;
            decay  = (lag_s > 0.0) ? $exp(-seconds / lag_s) : 0.0;
            lagged = next_ideal - slope * lag_s + (lagged - ideal + slope * lag_s) * decay;
            ideal  = next_ideal;
            out    = limited(lagged);
        end
        aout = follower(out);
    endtask

    task automatic advance_and_hold_current();
        advance();
        held_current = iin;
    endtask

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------

    always @(iin) advance_and_hold_current();

    always @(negedge reset_on) begin
        advance();
        integrating = 1'b1;
        // S1a and S1b open: the pedestal and the frozen reset noise
        ideal  = out + pedestal_v + draw(noise_reset_v);
        lagged = ideal;
        out    = ideal;
        aout   = follower(out);
    end

    always @(posedge reset_on) begin
        advance();
        integrating = 1'b0;
    end

    real noise;

    always @(posedge hold) begin
        advance();
        // integrate-state noise, as it stands at the sample
        noise  = draw(noise_integrate_v);
        ideal  = ideal + noise;
        lagged = lagged + noise;
        out    = limited(lagged);
        aout   = follower(out);
    end

    // S2 shorting mid to vref while S1 conducts
    always @(posedge shunt_on or posedge reset_on)
        if (reset_on === 1'b1 && shunt_on === 1'b1) begin
            overlaps++;
            $display("kerint_model: reset_on and shunt_on both high at %0t", $realtime);
        end

    // a tick keeps aout fresh between events; 0 turns it off
    initial
        if (STEP_NS > 0.0)
            forever #(STEP_NS) advance();

endmodule
