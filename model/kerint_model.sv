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
//   leak_a                A     leakage into the summing node, as iin
//   swing_min_v           V     lowest OTA output
//   pedestal_v            V     output step as S1a and S1b open
//   cf_f                  F     feedback capacitance seen by the ramp
//   lag_s                 s     integrate-state lag, the summing node's error over beta GBW
//   recovery_s            s     time constant of the return to the reset level
//   noise_reset_v         V     rms of q0/Cf frozen as S1 opens
//   noise_integrate       s V   one pole of the integrate-state noise, time constant then rms
//   follower              V V   one point of the follower's static curve, out then aout
//
// pedestal_v to noise_integrate hold for the 1 pF range. The 10 pF range has
// its own, named with _10p after the term: pedestal_10p_v, cf_10p_f,
// lag_10p_s, recovery_10p_s, noise_reset_10p_v and noise_integrate_10p.
// noise_integrate lines may repeat, one for each pole.
//
// iin flows into the summing node, so a positive current makes aout fall.
// range10 is a static pin; the model takes it as S1 opens, so that the
// reset after an integration recovers in the range of that integration.
// hold goes to the ADC, not to the channel; the model brings aout up to
// its rise, where the ADC samples.
//
// The integrate-state noise is a sum of first-order processes, one for
// each pole, each of rms sigma and time constant tau, started as S1 opens.
// Between two reads dt apart, in one integration, the output then moves
// by a variance of
//
//   sum over the poles of 2 sigma^2 (1 - exp(-dt / tau))
//
// which the model bench fits to the noise bench's integrate-state spectrum
// weighted by |1 - exp(-j 2 pi f dt)|^2. The frozen reset term is one draw
// a cycle, common to every read of that cycle.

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
    input  logic       range10,
    output real        aout
);

    // ------------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------------

    localparam int NAMES       = 17;
    localparam int MOST_POINTS = 64;
    localparam int MOST_POLES  = 32;
    localparam int RANGES      = 2;

    real vref_v, offset32_v, offset32_tc_v_per_k, code_step_v, code_step_tc_v_per_k;
    real leak_a, swing_min_v;

    // terms of each range, indexed by range10
    real pedestal_v [RANGES], cf_f [RANGES], lag_s [RANGES], recovery_s [RANGES], noise_reset_v [RANGES];

    real follower_in  [MOST_POINTS];
    real follower_out [MOST_POINTS];
    int  points;

    real pole_tau_s [RANGES][MOST_POLES];
    real pole_rms_v [RANGES][MOST_POLES];
    int  poles [RANGES];

    bit  loaded;

    // names in the order of the banner's list, the 10 pF terms last
    string names [NAMES] = '{"vref_v", "offset32_v", "offset32_tc_v_per_k", "code_step_v",
                             "code_step_tc_v_per_k", "leak_a", "swing_min_v",
                             "pedestal_v", "cf_f", "lag_s", "recovery_s", "noise_reset_v",
                             "pedestal_10p_v", "cf_10p_f", "lag_10p_s", "recovery_10p_s",
                             "noise_reset_10p_v"};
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

    function automatic void add_pole(input int range, input real tau, input real rms, input int number);
        if (poles[range] == MOST_POLES)
            $fatal(1, "kerint_model: more than %0d noise poles of one range in %0s", MOST_POLES, PARAM_FILE);
        if (tau <= 0.0 || rms < 0.0)
            $fatal(1, "kerint_model: %0s line %0d needs a time constant above 0 and an rms of at least 0",
                   PARAM_FILE, number);
        pole_tau_s[range][poles[range]] = tau;
        pole_rms_v[range][poles[range]] = rms;
        poles[range]++;
    endfunction

    initial begin : read_parameters
        int    file, count, number;
        string line, name, rest;
        real   first, second;

        foreach (seen[index]) seen[index] = 1'b0;
        points   = 0;
        poles[0] = 0;
        poles[1] = 0;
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
            if (name == "follower" || name == "noise_integrate" || name == "noise_integrate_10p") begin
                count = $sscanf(line, "%s %f %f %s", name, first, second, rest);
                if (count != 3)
                    $fatal(1, "kerint_model: %0s line %0d is not '%0s value value'", PARAM_FILE, number, name);
                if (name == "noise_integrate")
                    add_pole(0, first, second, number);
                else if (name == "noise_integrate_10p")
                    add_pole(1, first, second, number);
                else begin
                    if (points == MOST_POINTS)
                        $fatal(1, "kerint_model: more than %0d follower points in %0s", MOST_POINTS, PARAM_FILE);
                    if (points > 0 && first <= follower_in[points - 1])
                        $fatal(1, "kerint_model: follower points of %0s do not rise at line %0d",
                               PARAM_FILE, number);
                    follower_in[points]  = first;
                    follower_out[points] = second;
                    points++;
                end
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
        if (poles[0] == 0)
            $fatal(1, "kerint_model: %0s lacks noise_integrate", PARAM_FILE);
        if (poles[1] == 0)
            $fatal(1, "kerint_model: %0s lacks noise_integrate_10p", PARAM_FILE);
        vref_v               = values[0];
        offset32_v           = values[1];
        offset32_tc_v_per_k  = values[2];
        code_step_v          = values[3];
        code_step_tc_v_per_k = values[4];
        leak_a               = values[5];
        swing_min_v          = values[6];
        pedestal_v[0]        = values[7];
        cf_f[0]              = values[8];
        lag_s[0]             = values[9];
        recovery_s[0]        = values[10];
        noise_reset_v[0]     = values[11];
        pedestal_v[1]        = values[12];
        cf_f[1]              = values[13];
        lag_s[1]             = values[14];
        recovery_s[1]        = values[15];
        noise_reset_v[1]     = values[16];
        if (points < 2)
            $fatal(1, "kerint_model: %0s has %0d follower points, fewer than 2", PARAM_FILE, points);
        for (int range = 0; range < RANGES; range++)
            if (cf_f[range] <= 0.0 || lag_s[range] < 0.0 || recovery_s[range] < 0.0 || noise_reset_v[range] < 0.0)
                $fatal(1, "kerint_model: %0s needs Cf > 0 and no negative lag, recovery or noise", PARAM_FILE);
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

    // one seeded normal draw of the given rms, in V, to 1e-6 of the rms
    int seed = SEED;
    function automatic real draw(input real rms);
        if (!NOISE || rms == 0.0)
            return 0.0;
        return rms * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    // ------------------------------------------------------------------------
    // Integrate-state noise
    // ------------------------------------------------------------------------
    // Each pole is a first-order process x of rms sigma: over a step of dt,
    // x = a x + sigma sqrt(1 - a^2) n with a = exp(-dt / tau) and n a unit
    // draw. wander is their sum less its value as S1 opened.

    real pole_state [MOST_POLES];
    real wander_start, wander;

    task automatic start_wander(input int range);
        wander_start = 0.0;
        for (int pole = 0; pole < poles[range]; pole++) begin
            pole_state[pole] = draw(pole_rms_v[range][pole]);
            wander_start    += pole_state[pole];
        end
        wander = 0.0;
    endtask

    task automatic advance_wander(input int range, input real seconds);
        real decay, sum;
        if (!NOISE)
            return;
        sum = 0.0;
        for (int pole = 0; pole < poles[range]; pole++) begin
            decay = $exp(-seconds / pole_tau_s[range][pole]);
            pole_state[pole] = decay * pole_state[pole] + draw(pole_rms_v[range][pole] * $sqrt(1.0 - decay * decay));
            sum += pole_state[pole];
        end
        wander = sum - wander_start;
    endtask

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // ideal is I·t/Cf below the level at which S1 opened; lagged follows it
    // through the integrate-state pole; out is lagged and the noise's
    // wander above the swing limit. range is the range of the integration.

    real ideal, lagged, out, last_ns, held_current;
    bit  integrating;
    int  range;
    int  overlaps;

    initial begin
        overlaps     = 0;
        last_ns      = 0.0;
        held_current = 0.0;
        integrating  = 1'b0;
        range        = 0;
        wander       = 0.0;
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
            decay  = (recovery_s[range] > 0.0) ? $exp(-seconds / recovery_s[range]) : 0.0;
            ideal  = reset_level(trim);
            lagged = ideal + (lagged - ideal) * decay;
            out    = lagged;
        end else begin
            // integrate: dV/dt = -(iin + leak) / Cf, held for the whole step
            current    = held_current + leak_a;
            next_ideal = ideal - current * seconds / cf_f[range];
            // the lag as a first-order pole, exact for a ramp over the step
            slope  = (next_ideal - ideal) / seconds;
            decay  = (lag_s[range] > 0.0) ? $exp(-seconds / lag_s[range]) : 0.0;
            lagged = next_ideal - slope * lag_s[range] + (lagged - ideal + slope * lag_s[range]) * decay;
            ideal  = next_ideal;
            advance_wander(range, seconds);
            out    = limited(lagged + wander);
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
        if ($isunknown(range10))
            $fatal(1, "kerint_model: range10 is unknown as S1 opens at %0t", $realtime);
        range       = range10;
        integrating = 1'b1;
        // S1a and S1b open: the pedestal and the frozen reset noise
        ideal  = out + pedestal_v[range] + draw(noise_reset_v[range]);
        lagged = ideal;
        out    = ideal;
        aout   = follower(out);
        start_wander(range);
    end

    // the ADC's sample
    always @(posedge hold) advance();

    // the reset starts from the output with its noise
    always @(posedge reset_on) begin
        advance();
        integrating = 1'b0;
        lagged      = lagged + wander;
        wander      = 0.0;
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
