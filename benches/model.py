# ============================================================================
# model.py  channel model against the transistors at one corner
# ============================================================================
# Block simulations at the corner give every parameter of model/kerint_model.sv:
#
#   follower      DC sweep of the follower              follower curve
#   swing         open-loop DC sweep of the core        swing_min_v, leak_a
#   offset        reset-state operating points          offset and code step, slopes
#   steps         a 0 nA and an 8 nA cycle of 50 us     pedestal_v, cf_f, lag_s, recovery_s
#   noise         the noise bench's two .noise runs     noise_reset_v, noise_integrate_v
#
# The parameter file goes into the run folder. The model then runs a 5 nA,
# 100 us cycle at trim code 40 in Icarus with its noise off, the channel on
# transistors runs the same cycle, and error_pct_fs is the difference of
# aout at the rise of hold in percent of the 1 V full scale. No parameter
# comes from the compared cycle.

import math
import os
import re
from pathlib import Path

import numpy as np

import trim
from noise import hold_noise
from readout import (BenchError, check_icarus_run, command_inputs, figure, kit_root, main_guard, read_table,
                     rising, run_icarus, run_ngspice)

ROOT = Path(__file__).resolve().parent.parent

FULL_SCALE   = 1.0
COMPARED     = {"current": 5e-9, "period": 1000, "gap": 2, "trim": 40}
STEP_CURRENT = 8e-9
CODES        = (0, 32, 63)
TEMPERATURES = (0.0, 27.0, 70.0)
NOMINAL_TEMP = 27.0
SETTLED      = 0.01
TIME_LIMIT   = 10e-9

# times of the steps deck, in s
STEPS = {
    "open_zero":   10e-6,     # S1 opens at 0 nA
    "close_zero":  20.2e-6,
    "current_on":  25e-6,     # 8 nA from here, in reset
    "open_ramp":   40e-6,     # S1 opens at 8 nA
    "close_ramp":  90.2e-6,   # S1 closes on a 0.4 V step
    "stop":        106e-6,
}
PEDESTAL_WINDOW = (5e-6, 9e-6)       # after the 0 nA opening
LEVEL_WINDOW    = (-1.5e-6, -0.5e-6)  # before each opening
RAMP_WINDOW     = (10e-6, 48e-6)      # after the 8 nA opening

ROW     = re.compile(r"^offset_row (\S+) (\S+) (\S+)\s*$", re.M)
MEASURE = re.compile(r"^model_(\w+)\s*=\s*(\S+)\s*$", re.M)
CYCLE   = re.compile(r"^cycle (\d+) current (\S+) t_int_ns (\S+) aout_reset (\S+) aout_hold (\S+)\s*$", re.M)

PARAMETERS = ("vref_v", "offset32_v", "offset32_tc_v_per_k", "code_step_v", "code_step_tc_v_per_k", "pedestal_v",
              "cf_f", "lag_s", "leak_a", "swing_min_v", "recovery_s", "noise_reset_v", "noise_integrate_v")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Every deck loads the blocks through signoff's header and netlist. The
# channel decks drive reset_on, shunt_on and hold by PWL edges through the
# kit's buffer at vddd; the channel and logic benches judge the sequencer.

INCLUDES = """\
.include "{header}"
.include "{netlist}"
"""

BIAS = """\
vdd      vdd       0         {vdd}
ibias    vdd       ibias     5u
rbias    vdd       ibias     100meg
xbias    vdd 0 ibias vbp vbpc vbn vbnc                                  kerint_bias
"""

FOLLOWER = """\
* follower alone from its own bias
{includes}{bias}
vin      in        0         1.6
xfollow  vdd 0 in aout vbp                                              kerint_follower
.control
set num_threads=1
set wr_singlescale
dc vin 0.3 2.0 0.05
wrdata model_follower.txt v(aout)
.endc
.end
"""

# S1 open and S2 closed, the gates strapped through resistors: the
# shifters' latches give the swept circuit no unique operating point
SWING = """\
* core open loop in the integrate state, sum swept about vref
{includes}{bias}
vref     refsrc    0         1.6
rref     refsrc    ref       1k
rswitch  vdd       sw_b      10k
rshunt   0         sh_b      10k
rrange   vdd       range_b   10k
rpark    0         park_b    10k
vsum     sum       0         1.6
xcore    vdd 0 sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc  kerint_core
xtrim    vdd 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                   kerint_trimdac
xfollow  vdd 0 out aout vbp                                             kerint_follower
{code_pins}
.options abstol=1e-15
.control
set num_threads=1
set wr_singlescale
dc vsum 1.57 1.63 0.0002
let leak = -i(vsum)
wrdata model_swing.txt v(out) leak
.endc
.end
"""

# the trim bench's circuit, with operating points at three codes and temperatures
OFFSET = "* core in reset at three codes and three temperatures\n" + trim.CIRCUIT + """\
.control
set num_threads=1
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
{body}
.endc
.end
"""

CHANNEL = """\
* channel on transistors, phases from PWL edges through the kit's buffer
{includes}.include "{root}/cells/kerint.spice"
.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

vvdd     vdd_src   0         {vdd}
rvdd     vdd_src   vdd       1
cvdd     vdd       0         10n
vvddd    vddd_src  0         {vddd}
rvddd    vddd_src  vddd      1
cvddd    vddd      0         10n
vref     vref_src  0         1.6
rref     vref_src  vref      1k
cref     vref      0         100p
ibias    vdd       ibias     5u
rbias    vdd       ibias     100meg

* sensor returned to its own 1.6 V
vsens    sens_ret  0         1.6
rsens    iin       sens_ret  1g
csens    iin       sens_ret  10p
isens    sens_ret  iin       pwl({current})

vron     ron_src   0         pwl({reset})
vshunt   sh_src    0         pwl({shunt})
vhold    hold_src  0         pwl({hold})
xrron    ron_src   ron_in    0         rppd  w=0.5u  l=2u
xrshunt  sh_src    sh_in     0         rppd  w=0.5u  l=2u
xrhold   hold_src  hold_in   0         rppd  w=0.5u  l=2u
xbron    reset_on  ron_in    vddd      0         sg13g2_buf_1
xbshunt  shunt_on  sh_in     vddd      0         sg13g2_buf_1
xbhold   hold      hold_in   vddd      0         sg13g2_buf_1
xwron    reset_on  0         cparasitic  c=20f
xwshunt  shunt_on  0         cparasitic  c=20f
xwhold   hold      0         cparasitic  c=50f

{code_pins}
rrange   0         range10   10k
xdut     vdd vddd 0 iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout  kerint
xadc     aout      0         cap_cmim  w=57.7u  l=57.7u

.control
set num_threads=1
set wr_singlescale
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
save v(xdut.out) v(aout) v(reset_on) v(hold)
tran 10n {stop}
{body}
.endc
.end
"""

STEPS_BODY = "wrdata model_steps.txt v(xdut.out) v(reset_on)"

CYCLE_BODY = """\
let half = {vddd}/2
meas tran opened   when v(reset_on)=half fall=1
meas tran sampled  when v(hold)=half rise=1
meas tran reset    find v(aout) when v(reset_on)=half fall=1
meas tran held     find v(aout) when v(hold)=half rise=1
let t_int = sampled - opened
echo "model_t_int = $&t_int"
echo "model_aout_reset = $&reset"
echo "model_aout_hold = $&held"
"""


def code_pins(code, vdd):
    """Trim pins strapped to the bits of code through 10 kohm."""
    lines = []
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"vt{bit}      tsrc{bit}     0         {level}\n"
                     f"rt{bit}      tsrc{bit}     t{bit}        10k")
    return "\n".join(lines)


def offset_body(vdd):
    """Operating points at each code and temperature, one result row each."""
    lines = []
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp:g}")
        for code in CODES:
            for bit in range(6):
                lines.append(f"alter vt{bit} dc = {vdd if (code >> bit) & 1 else 0}")
            lines += ["op", "let offset_uv = (v(out) - v(ref)) * 1e6",
                      f'echo "offset_row {temp:g} {code} $&offset_uv"']
    return "\n".join(lines)


def pwl(edges, start, high, edge=2e-9):
    """PWL pairs of a logic level from start, flipping at each edge time."""
    points, level = [f"0 {start * high:g}"], start
    for time in edges:
        points.append(f"{time:.9g} {level * high:g}")
        level = 1 - level
        points.append(f"{time + edge:.9g} {level * high:g}")
    return " ".join(points)


def steps_deck(includes, pdk, vdd, vddd):
    times = STEPS
    return CHANNEL.format(
        includes=includes, root=ROOT, pdk=pdk, vdd=vdd, vddd=vddd,
        current=f"0 0 {times['current_on']:.9g} 0 {times['current_on'] + 1e-6:.9g} {STEP_CURRENT:g}",
        reset=pwl([times["open_zero"], times["close_zero"], times["open_ramp"], times["close_ramp"]], 1, vddd),
        shunt=pwl([times["open_zero"] + 0.2e-6, times["close_zero"] - 0.2e-6,
                   times["open_ramp"] + 0.2e-6, times["close_ramp"] - 0.2e-6], 0, vddd),
        hold=pwl([], 0, vddd), code_pins=code_pins(32, vdd), stop=f"{times['stop']:.9g}", body=STEPS_BODY)


def cycle_times():
    """Edges of the compared cycle at 10 MHz, as kerint_seq makes them."""
    clock  = 100e-9
    opened = 128 * clock
    shunt  = opened + COMPARED["gap"] * clock
    held   = opened + COMPARED["period"] * clock
    return opened, shunt, held


def cycle_deck(includes, pdk, vdd, vddd):
    opened, shunt, held = cycle_times()
    current = COMPARED["current"]
    return CHANNEL.format(
        includes=includes, root=ROOT, pdk=pdk, vdd=vdd, vddd=vddd,
        current=f"0 0 1e-6 0 2e-6 {current:g}", reset=pwl([opened], 1, vddd), shunt=pwl([shunt], 0, vddd),
        hold=pwl([held], 0, vddd), code_pins=code_pins(COMPARED["trim"], vdd), stop=f"{held + 0.5e-6:.9g}",
        body=CYCLE_BODY.format(vddd=vddd))


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def follower_curve(table):
    """Follower points (out, aout), rising in out and in aout."""
    rising(table[:, 0], "the follower sweep")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise BenchError("the follower's output does not rise with its input over the sweep")
    return table[:, :2]


def swing_and_leak(table, level):
    """Lowest OTA output of the open-loop sweep, and the summing-node current where out crosses level."""
    sweep, out, leak = table[:, 0], table[:, 1], table[:, 2]
    rising(sweep, "the swing sweep")
    if out[0] <= level or out[-1] >= level:
        raise BenchError(f"the open-loop sweep of sum does not take out across {level:.3f} V "
                         f"({out[0]:.3f} to {out[-1]:.3f} V)")
    crossing = np.flatnonzero((out[:-1] > level) & (out[1:] <= level))[0]
    share = (out[crossing] - level) / (out[crossing] - out[crossing + 1])
    return float(np.min(out)), float(leak[crossing] + share * (leak[crossing + 1] - leak[crossing]))


def offset_terms(rows):
    """Offset at code 32 and the code step, each at 27 C with a temperature slope (least squares)."""
    table = {}
    for temp, code, offset in rows:
        if (temp, code) in table:
            raise BenchError(f"two offsets for code {code} at {temp:g} C")
        table[(temp, code)] = offset
    wanted = [(temp, code) for temp in TEMPERATURES for code in CODES]
    missing = [pair for pair in wanted if pair not in table]
    if missing:
        raise BenchError(f"no offset for code {missing[0][1]} at {missing[0][0]:g} C")
    temps   = np.array(TEMPERATURES) - NOMINAL_TEMP
    middle  = np.array([table[(temp, 32)] for temp in TEMPERATURES])
    step    = np.array([(table[(temp, CODES[-1])] - table[(temp, CODES[0])]) / (CODES[-1] - CODES[0])
                        for temp in TEMPERATURES])
    middle_slope, middle_27 = np.polyfit(temps, middle, 1)
    step_slope, step_27     = np.polyfit(temps, step, 1)
    return {"offset32_v": middle_27, "offset32_tc_v_per_k": middle_slope,
            "code_step_v": step_27, "code_step_tc_v_per_k": step_slope}


def read_offsets(text):
    rows = []
    for temp, code, offset in ROW.findall(text):
        try:
            rows.append((float(temp), int(code), float(offset) * 1e-6))
        except ValueError:
            raise BenchError(f"garbled offset row: {temp} {code} {offset}") from None
    if len(rows) != len(TEMPERATURES) * len(CODES):
        raise BenchError(f"{len(rows)} offset rows where {len(TEMPERATURES) * len(CODES)} are expected")
    return rows


def crossings(time, signal, level, falling):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    edges = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    share = (signal[edges] - level) / (signal[edges] - signal[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])


def window_mean(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"fewer than 3 points between {start:g} and {stop:g} s")
    return float(np.mean(signal[keep]))


def step_terms(table, threshold, current, leak):
    """Pedestal, Cf, lag and recovery from the 0 nA and the 8 nA openings."""
    time, out, reset = table[:, 0], table[:, 1], table[:, 2]
    rising(time, "the time column of the steps run")
    opened = crossings(time, reset, threshold, falling=True)
    closed = crossings(time, reset, threshold, falling=False)
    if len(opened) != 2 or len(closed) != 2 or not (opened[0] < closed[0] < opened[1] < closed[1]):
        raise BenchError(f"the steps run shows {len(opened)} openings and {len(closed)} closings of S1, "
                         "not two of each in turn")

    # 0 nA: the pedestal alone
    level_zero = window_mean(time, out, *(opened[0] + np.array(LEVEL_WINDOW)))
    pedestal   = window_mean(time, out, *(opened[0] + np.array(PEDESTAL_WINDOW))) - level_zero

    # 8 nA: slope and the time at which the straight part leaves the opened level
    level  = window_mean(time, out, *(opened[1] + np.array(LEVEL_WINDOW)))
    keep   = (time >= opened[1] + RAMP_WINDOW[0]) & (time <= opened[1] + RAMP_WINDOW[1])
    if np.count_nonzero(keep) < 10:
        raise BenchError("fewer than 10 points on the 8 nA ramp")
    slope, intercept = np.polyfit(time[keep] - opened[1], out[keep], 1)
    if slope >= 0:
        raise BenchError(f"the output rises at {slope:g} V/s with {current:g} A into the summing node")
    cf  = (current + leak) / -slope
    lag = (level + pedestal - intercept) / slope

    # return to the level after the 8 nA step, to within SETTLED of it
    after   = time >= closed[1]
    start   = np.interp(closed[1], time, out)
    outside = np.abs(out[after] - level) > SETTLED * abs(start - level)
    if outside[-1]:
        raise BenchError("the output has not returned to its reset level by the end of the steps run")
    last = np.flatnonzero(outside)
    settle = time[after][last[-1] + 1] if len(last) else closed[1]
    recovery = (settle - closed[1]) / math.log(1 / SETTLED)
    return {"pedestal_v": pedestal, "cf_f": cf, "lag_s": lag, "recovery_s": recovery}


def write_parameters(path, values, follower):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = ["# channel model parameters, written by benches/model.py from block runs at this corner"]
    lines += [f"{name:<22}{values[name]:.9g}" for name in PARAMETERS]
    lines += [f"follower              {out:.9g}  {aout:.9g}" for out, aout in follower]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def read_cycles(text, count):
    """The cycle lines of kerint_model_tb, as (current, t_int, aout_reset, aout_hold)."""
    rows = []
    for number, current, t_int, reset, held in CYCLE.findall(text):
        try:
            rows.append((float(current), float(t_int) * 1e-9, float(reset), float(held)))
        except ValueError:
            raise BenchError(f"garbled cycle line {number}") from None
    if len(rows) != count:
        raise BenchError(f"the model printed {len(rows)} cycles where {count} were asked for")
    return rows


def run_model(folder, parameters, currents, temperature, noise=0, seed=1, period=1000, gap=2, trim=32,
              step_ns=100.0):
    """Run the sequencer and the model over the currents; the cycle rows."""
    currents_file = folder / "model_currents.txt"
    currents_file.write_text("".join(f"{current:.9g}\n" for current in currents))
    settings = {"PARAM_FILE": Path(parameters).resolve(), "CURRENTS": currents_file.resolve(),
                "TEMPERATURE": float(temperature), "NOISE": int(noise), "SEED": int(seed), "PERIOD": int(period),
                "GAP": int(gap), "TRIM": int(trim), "STEP_NS": float(step_ns)}
    text = run_icarus(folder, "kerint_model_tb", [ROOT / "tb/kerint_model_tb.sv", ROOT / "model/kerint_model.sv",
                                                  ROOT / "rtl/kerint_seq.sv"], settings)
    check_icarus_run(text)
    return read_cycles(text, len(currents))


def agreement(model_hold, transistor_hold):
    """Difference at hold in percent of full scale."""
    return abs(model_hold - transistor_hold) / FULL_SCALE * 100


def read_measures(text, names):
    values = {}
    for name, word in MEASURE.findall(text):
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"model_{name} = '{word}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the cycle run printed no model_{missing[0]}")
    return values


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def temperature():
    word = os.environ.get("SIGNOFF_TEMP")
    if not word:
        raise BenchError("SIGNOFF_TEMP is not set; signoff sets it for the model bench")
    try:
        return float(word)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{word}', not a number") from None


def main(argv):
    folder, header, netlist, vdd, vddd = command_inputs("model")
    corner_temp = temperature()
    pdk = kit_root()
    includes = INCLUDES.format(header=header, netlist=netlist)
    bias = BIAS.format(vdd=vdd)

    # follower and swing
    run_ngspice(folder, "model_follower", FOLLOWER.format(includes=includes, bias=bias))
    follower = follower_curve(read_table(folder / "model_follower.txt", 2, 20))
    run_ngspice(folder, "model_swing", SWING.format(includes=includes, bias=bias, vddd=vddd,
                                                    code_pins=code_pins(32, vdd)))

    # offsets against code and temperature
    text = run_ngspice(folder, "model_offset", OFFSET.format(header=header, netlist=netlist, vdd=vdd, vddd=vddd,
                                                             code_pins=code_pins(32, vdd),
                                                             body=offset_body(vdd)))
    values = offset_terms(read_offsets(text))
    values["vref_v"] = 1.6
    middle = values["vref_v"] + values["offset32_v"]
    swing_min, leak = swing_and_leak(read_table(folder / "model_swing.txt", 3, 50), middle - 0.25)
    values.update(swing_min_v=swing_min, leak_a=leak)

    # pedestal, Cf, lag and recovery
    run_ngspice(folder, "model_steps", steps_deck(includes, pdk, vdd, vddd))
    values.update(step_terms(read_table(folder / "model_steps.txt", 3, 100), vddd / 2, STEP_CURRENT, leak))

    # the noise bench's deck
    deck = (ROOT / "benches/noise.sp").read_text()
    title, body = deck.split("\n", 1)
    run_ngspice(folder, "model_noise", f"{title}\n{includes}{body}")
    frozen, integral, _ = hold_noise(read_table(folder / "noise_reset.txt", 2, 20),
                                     read_table(folder / "noise_integrate.txt", 2, 20))
    values.update(noise_reset_v=frozen, noise_integrate_v=integral)

    parameters = folder / "model_params.txt"
    write_parameters(parameters, values, follower)

    # the compared cycle, model and transistors
    (_, t_int_model, _, model_hold), = run_model(folder, parameters, [COMPARED["current"]], corner_temp,
                                                 period=COMPARED["period"], gap=COMPARED["gap"],
                                                 trim=COMPARED["trim"])
    text = run_ngspice(folder, "model_cycle", cycle_deck(includes, pdk, vdd, vddd))
    measured = read_measures(text, ["t_int", "aout_reset", "aout_hold"])
    if abs(measured["t_int"] - t_int_model) > TIME_LIMIT:
        raise BenchError(f"the transistor cycle integrates for {measured['t_int'] * 1e6:.4f} us and the model "
                         f"for {t_int_model * 1e6:.4f} us")

    figure("error_pct_fs", agreement(model_hold, measured["aout_hold"]))
    figure("aout_hold_model_v", model_hold)
    figure("aout_hold_transistor_v", measured["aout_hold"])
    figure("pedestal_mv", values["pedestal_v"] * 1e3)
    figure("lag_us", values["lag_s"] * 1e6)
    figure("cf_pf", values["cf_f"] * 1e12)
    figure("recovery_us", values["recovery_s"] * 1e6)


if __name__ == "__main__":
    main_guard(main)
