# ============================================================================
# model.py  channel model against the transistors at one corner
# ============================================================================
# Block simulations at the corner give every parameter of model/kerint_model.sv:
#
#   follower      DC sweep of the follower              follower curve
#   swing         open-loop DC sweep of the core        swing_min_v, leak_a
#   offset        reset-state operating points          offset and code step, slopes
#   steps         a 0 nA and a 0.4 V cycle of 50 us     pedestal, Cf, lag and recovery
#   noise         the noise bench's two .noise runs     noise_reset and the noise_integrate poles
#
# The steps and noise runs are made once in each range, at range10 low and
# high, with 8 nA and 80 nA on the ramp. The poles of the integrate-state
# noise are fitted to the noise bench's spectrum weighted for intervals
# from 1 us to 1 ms. The parameter file goes into the run folder.
#
# The model then runs two cycles at trim code 40 in Icarus with its noise
# off, the channel on transistors runs the same cycles, and each figure is
# a difference in percent of the 1 V full scale:
#
#   error_pct_fs        5 nA for 100 us at 1 pF, aout at the rise of hold
#   agreement_cds_pct   the same cycle, aout at first less aout at hold
#   agreement_10p_pct   50 nA for 100 us at 10 pF, aout at the rise of hold
#
# first rises 32 clock cycles after reset_on falls, as kerint_seq raises it
# with cds high. It moves no edge of the channel, so the CDS result is read
# from the 1 pF cycle. No parameter comes from a compared cycle.

import math
import os
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

import trim
from noise import CDS_INTERVAL, CLOCK, FIRST, INTEGRATION, PERIOD, band_power, hold_noise, operating_point
from readout import (BenchError, check_icarus_run, command_inputs, figure, kit_root, main_guard, read_table,
                     read_values, rising, run_icarus, run_ngspice)

ROOT = Path(__file__).resolve().parent.parent

FULL_SCALE   = 1.0
COMPARED     = {"current": 5e-9, "period": PERIOD, "gap": 2, "trim": 40, "range10": 0}
COMPARED_10P = {"current": 50e-9, "period": PERIOD, "gap": 2, "trim": 40, "range10": 1}
RANGES       = (0, 1)
STEP_CURRENT = {0: 8e-9, 1: 80e-9}
CODES        = (0, 32, 63)
TEMPERATURES = (0.0, 27.0, 70.0)
NOMINAL_TEMP = 27.0
SETTLED      = 0.01
TIME_LIMIT   = 10e-9

# integrate-state noise: the intervals over which the fitted poles must
# match the weighted spectrum, the candidate time constants (six a decade
# from 10 ns to 10 s), and the largest error of the fitted variance
NOISE_INTERVALS = np.union1d(np.geomspace(1e-6, 1e-3, 25), [CDS_INTERVAL, INTEGRATION])
NOISE_TAUS      = np.geomspace(1e-8, 10.0, 55)
FIT_LIMIT       = 0.01

# times of the steps deck, in s
STEPS = {
    "open_zero":   10e-6,     # S1 opens at 0 nA
    "close_zero":  20.2e-6,
    "current_on":  25e-6,     # ramp current from here, in reset
    "open_ramp":   40e-6,     # S1 opens on the ramp current
    "close_ramp":  90.2e-6,   # S1 closes on a 0.4 V step
    "stop":        106e-6,
}
PEDESTAL_WINDOW = (5e-6, 9e-6)       # after the 0 nA opening
LEVEL_WINDOW    = (-1.5e-6, -0.5e-6)  # before each opening
RAMP_WINDOW     = (10e-6, 48e-6)      # after the opening on the ramp current

ROW     = re.compile(r"^offset_row (\S+) (\S+) (\S+)\s*$", re.M)
MEASURE = re.compile(r"^model_(\w+)\s*=\s*(\S+)\s*$", re.M)
CYCLE   = re.compile(r"^cycle (\d+) current (\S+) t_int_ns (\S+) t_first_ns (\S+) aout_reset (\S+) "
                     r"aout_first (\S+) aout_hold (\S+)\s*$", re.M)

PARAMETERS = ("vref_v", "offset32_v", "offset32_tc_v_per_k", "code_step_v", "code_step_tc_v_per_k", "leak_a",
              "swing_min_v", "pedestal_v", "cf_f", "lag_s", "recovery_s", "noise_reset_v",
              "pedestal_10p_v", "cf_10p_f", "lag_10p_s", "recovery_10p_s", "noise_reset_10p_v")

# pole lines of each range
POLES = {0: "noise_integrate", 1: "noise_integrate_10p"}

# one cycle of kerint_model_tb, times in s
Cycle = namedtuple("Cycle", "current t_int t_first aout_reset aout_first aout_hold")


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
# shifters' latches give the swept circuit no unique operating point. The
# core sits in the 10 pF range, where plate is sum and driven, because in
# the 1 pF range the park switch opens low in the swing and leaves plate
# with no DC path. One off switch lies between sum and out in either range.
SWING = """\
* core open loop in the integrate state, sum swept about vref
{includes}{bias}
vref     refsrc    0         1.6
rref     refsrc    ref       1k
rswitch  vdd       sw_b      10k
rshunt   0         sh_b      10k
rrange   0         range_b   10k
rpark    vdd       park_b    10k
vsum     sum       0         1.6
xcore    vdd 0 sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc  kerint_core
xtrim    vdd 0 t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc                   kerint_trimdac
xfollow  vdd 0 out aout vbp                                             kerint_follower
{code_pins}
* On the extracted core the points with out near ground need more Newton
* iterations than the defaults of 100 and 50, and without them ngspice falls
* back to a transient operating point.
.options abstol=1e-15 itl1=1000 itl2=1000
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
.include "{root}/cells/kerint_wires.spice"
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

* first and hold go to the ADC only
vron     ron_src   0         pwl({reset})
vshunt   sh_src    0         pwl({shunt})
vfirst   first_src 0         pwl({first})
vhold    hold_src  0         pwl({hold})
xrron    ron_src   ron_in    0         rppd  w=0.5u  l=2u
xrshunt  sh_src    sh_in     0         rppd  w=0.5u  l=2u
xrfirst  first_src first_in  0         rppd  w=0.5u  l=2u
xrhold   hold_src  hold_in   0         rppd  w=0.5u  l=2u
xbron    reset_on  ron_in    vddd      0         sg13g2_buf_1
xbshunt  shunt_on  sh_in     vddd      0         sg13g2_buf_1
xbfirst  first     first_in  vddd      0         sg13g2_buf_1
xbhold   hold      hold_in   vddd      0         sg13g2_buf_1
xwron    reset_on  0         cparasitic  c=20f
xwshunt  shunt_on  0         cparasitic  c=20f
xwfirst  first     0         cparasitic  c=50f
xwhold   hold      0         cparasitic  c=50f

{code_pins}
* range10 static, low or at vddd
rrange   {range_level}  range10   10k
xdut     vdd vddd 0 iin vref ibias t0 t1 t2 t3 t4 t5 range10 reset_on shunt_on aout  kerint
xadc     aout      0         cap_cmim  w=57.7u  l=57.7u

.control
set num_threads=1
set wr_singlescale
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
save v(xdut.out) v(aout) v(reset_on) v(first) v(hold)
tran 10n {stop}
{body}
.endc
.end
"""

STEPS_BODY = "wrdata {name}.txt v(xdut.out) v(reset_on)"

CYCLE_BODY = """\
let half = {vddd}/2
meas tran opened   when v(reset_on)=half fall=1
meas tran started  when v(first)=half rise=1
meas tran sampled  when v(hold)=half rise=1
meas tran reset    find v(aout) when v(reset_on)=half fall=1
meas tran early    find v(aout) when v(first)=half rise=1
meas tran held     find v(aout) when v(hold)=half rise=1
let t_int = sampled - opened
let t_first = started - opened
echo "model_t_int = $&t_int"
echo "model_t_first = $&t_first"
echo "model_aout_reset = $&reset"
echo "model_aout_first = $&early"
echo "model_aout_hold = $&held"
"""

CYCLE_MEASURES = ["t_int", "t_first", "aout_reset", "aout_first", "aout_hold"]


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


def range_level(range10):
    return "vddd" if range10 else "0"


def range_tag(range10):
    return "10p" if range10 else "1p"


def steps_deck(includes, pdk, vdd, vddd, range10, name):
    times = STEPS
    return CHANNEL.format(
        includes=includes, root=ROOT, pdk=pdk, vdd=vdd, vddd=vddd,
        current=f"0 0 {times['current_on']:.9g} 0 {times['current_on'] + 1e-6:.9g} {STEP_CURRENT[range10]:g}",
        reset=pwl([times["open_zero"], times["close_zero"], times["open_ramp"], times["close_ramp"]], 1, vddd),
        shunt=pwl([times["open_zero"] + 0.2e-6, times["close_zero"] - 0.2e-6,
                   times["open_ramp"] + 0.2e-6, times["close_ramp"] - 0.2e-6], 0, vddd),
        first=pwl([], 0, vddd), hold=pwl([], 0, vddd), code_pins=code_pins(32, vdd),
        range_level=range_level(range10), stop=f"{times['stop']:.9g}", body=STEPS_BODY.format(name=name))


def cycle_times(compared):
    """Edges of a compared cycle at 10 MHz, as kerint_seq makes them with cds high."""
    opened = 128 * CLOCK
    shunt  = opened + compared["gap"] * CLOCK
    first  = opened + FIRST * CLOCK
    held   = opened + compared["period"] * CLOCK
    return opened, shunt, first, held


def cycle_deck(includes, pdk, vdd, vddd, compared):
    opened, shunt, first, held = cycle_times(compared)
    return CHANNEL.format(
        includes=includes, root=ROOT, pdk=pdk, vdd=vdd, vddd=vddd,
        current=f"0 0 1e-6 0 2e-6 {compared['current']:g}", reset=pwl([opened], 1, vddd),
        shunt=pwl([shunt], 0, vddd), first=pwl([first], 0, vddd), hold=pwl([held], 0, vddd),
        code_pins=code_pins(compared["trim"], vdd), range_level=range_level(compared["range10"]),
        stop=f"{held + 0.5e-6:.9g}", body=CYCLE_BODY.format(vddd=vddd))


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
    """Pedestal, Cf, lag and recovery from the 0 nA opening and the opening on the ramp current."""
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

    # ramp: slope and the time at which the straight part leaves the opened level
    level  = window_mean(time, out, *(opened[1] + np.array(LEVEL_WINDOW)))
    keep   = (time >= opened[1] + RAMP_WINDOW[0]) & (time <= opened[1] + RAMP_WINDOW[1])
    if np.count_nonzero(keep) < 10:
        raise BenchError("fewer than 10 points on the ramp")
    slope, intercept = np.polyfit(time[keep] - opened[1], out[keep], 1)
    if slope >= 0:
        raise BenchError(f"the output rises at {slope:g} V/s with {current:g} A into the summing node")
    cf  = (current + leak) / -slope
    lag = (level + pedestal - intercept) / slope

    # return to the level after the ramp's step, to within SETTLED of it
    after   = time >= closed[1]
    start   = np.interp(closed[1], time, out)
    outside = np.abs(out[after] - level) > SETTLED * abs(start - level)
    if outside[-1]:
        raise BenchError("the output has not returned to its reset level by the end of the steps run")
    last = np.flatnonzero(outside)
    settle = time[after][last[-1] + 1] if len(last) else closed[1]
    recovery = (settle - closed[1]) / math.log(1 / SETTLED)
    return {"pedestal_v": pedestal, "cf_f": cf, "lag_s": lag, "recovery_s": recovery}


# ----------------------------------------------------------------------------
# Integrate-state noise poles
# ----------------------------------------------------------------------------
# Between two reads dt apart the model's output moves by a variance of
# sum 2 rms^2 (1 - exp(-dt / tau)) over its poles. The poles are fitted,
# in relative terms and with no negative power, to the spectrum's variance
# weighted by |1 - exp(-j 2 pi f dt)|^2 at each interval.

def weighted_variance(integrate, intervals):
    """Variance of the integrate-state output between reads each interval apart, in V^2."""
    return np.array([band_power(integrate[:, 0], integrate[:, 1], weighted=True, interval=interval)
                     for interval in intervals])


def pole_variance(poles, intervals):
    """Variance of the model's poles (tau, rms) between reads each interval apart, in V^2."""
    taus, rms = (np.array(column) for column in zip(*poles))
    return np.sum(2 * rms**2 * (1 - np.exp(-np.asarray(intervals)[:, None] / taus)), axis=1)


def nonnegative_least_squares(matrix, target):
    """x >= 0 with the least |matrix x - target|, by the active set of Lawson and Hanson."""
    columns   = matrix.shape[1]
    tolerance = 1e-10 * np.linalg.norm(matrix) * np.linalg.norm(target)
    free      = np.zeros(columns, bool)
    solution  = np.zeros(columns)
    for _ in range(3 * columns):
        gradient = matrix.T @ (target - matrix @ solution)
        if free.all() or np.max(gradient[~free]) <= tolerance:
            return solution
        free[np.argmax(np.where(free, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(columns)
            trial[free] = np.linalg.lstsq(matrix[:, free], target, rcond=None)[0]
            if np.all(trial[free] > 0):
                solution = trial
                break
            negative = free & (trial <= 0)
            step = np.min(solution[negative] / (solution[negative] - trial[negative]))
            solution = solution + step * (trial - solution)
            free &= solution > 0
    raise BenchError("the fit of the noise poles did not converge")


def noise_poles(integrate, intervals=NOISE_INTERVALS, taus=NOISE_TAUS):
    """Poles (tau, rms) whose variance matches the weighted spectrum within FIT_LIMIT at every interval."""
    variance = weighted_variance(integrate, intervals)
    if np.any(variance <= 0):
        raise BenchError("the integrate-state spectrum gives no noise over some interval")
    kernel = 2 * (1 - np.exp(-np.asarray(intervals)[:, None] / taus)) / variance[:, None]
    power  = nonnegative_least_squares(kernel, np.ones(len(intervals)))
    poles  = [(tau, math.sqrt(share)) for tau, share in zip(taus, power) if share > 0]
    if not poles:
        raise BenchError("the fit of the noise poles left no pole")
    error = pole_variance(poles, intervals) / variance - 1
    worst = int(np.argmax(np.abs(error)))
    if abs(error[worst]) > FIT_LIMIT:
        raise BenchError(f"the noise poles miss the weighted variance by {error[worst]:+.2%} at "
                         f"{intervals[worst] * 1e6:.3g} us, beyond {FIT_LIMIT:.0%}")
    return poles


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def range_name(name, range10):
    """A term's name in the range: pedestal_v, or pedestal_10p_v at 10 pF."""
    if not range10:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_10p_{unit}"


def write_parameters(path, values, follower, poles):
    missing = [name for name in PARAMETERS if name not in values]
    missing += [POLES[range10] for range10 in RANGES if not poles.get(range10)]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = ["# channel model parameters, written by benches/model.py from block runs at this corner"]
    lines += [f"{name:<22}{values[name]:.9g}" for name in PARAMETERS]
    lines += [f"{POLES[range10]:<22}{tau:.9g}  {rms:.9g}" for range10 in RANGES for tau, rms in poles[range10]]
    lines += [f"follower              {out:.9g}  {aout:.9g}" for out, aout in follower]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def read_cycles(text, count):
    """The cycle lines of kerint_model_tb, times in s; first-sample values are nan where hold came first."""
    rows = []
    for number, *words in CYCLE.findall(text):
        try:
            current, t_int, t_first, reset, first, held = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"garbled cycle line {number}") from None
        rows.append(Cycle(current, t_int * 1e-9, t_first * 1e-9, reset, first, held))
    if len(rows) != count:
        raise BenchError(f"the model printed {len(rows)} cycles where {count} were asked for")
    return rows


def run_model(folder, parameters, currents, temperature, noise=0, seed=1, period=1000, gap=2, trim=32, range10=0,
              cds=1, step_ns=100.0):
    """Run the sequencer and the model over the currents; the cycle rows."""
    currents_file = folder / "model_currents.txt"
    currents_file.write_text("".join(f"{current:.9g}\n" for current in currents))
    settings = {"PARAM_FILE": Path(parameters).resolve(), "CURRENTS": currents_file.resolve(),
                "TEMPERATURE": float(temperature), "NOISE": int(noise), "SEED": int(seed), "PERIOD": int(period),
                "GAP": int(gap), "TRIM": int(trim), "RANGE10": int(range10), "CDS": int(cds),
                "STEP_NS": float(step_ns)}
    text = run_icarus(folder, "kerint_model_tb", [ROOT / "tb/kerint_model_tb.sv", ROOT / "model/kerint_model.sv",
                                                  ROOT / "rtl/kerint_seq.sv"], settings)
    check_icarus_run(text)
    return read_cycles(text, len(currents))


def agreement(model_value, transistor_value):
    """Difference in percent of full scale."""
    return abs(model_value - transistor_value) / FULL_SCALE * 100


def read_measures(text, names):
    values = {}
    for name, word in MEASURE.findall(text):
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"model_{name} = '{word}' is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"model_{name} = '{word}' is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the cycle run printed no model_{missing[0]}")
    return values


def check_times(measured, cycle):
    """The transistor cycle's first sample and hold at the model's times."""
    for name in ("t_int", "t_first"):
        model_time = getattr(cycle, name)
        if not abs(measured[name] - model_time) <= TIME_LIMIT:
            raise BenchError(f"{name} is {measured[name] * 1e6:.4f} us in the transistor cycle and "
                             f"{model_time * 1e6:.4f} us in the model")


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


def noise_deck(includes, range10, path=ROOT / "benches/noise.sp"):
    """The noise bench's deck with the blocks and range10 set."""
    deck = Path(path).read_text().replace("$ROOT", str(ROOT))
    if deck.count(".param range10 = 0\n") != 1:
        raise BenchError("benches/noise.sp has no single '.param range10 = 0' line")
    title, body = deck.replace(".param range10 = 0\n", f".param range10 = {range10}\n").split("\n", 1)
    return f"{title}\n{includes}{body}"


def compare(folder, name, includes, pdk, vdd, vddd, parameters, corner_temp, compared):
    """One compared cycle, model and transistors: the model's cycle row and the transistors' measures."""
    cycle, = run_model(folder, parameters, [compared["current"]], corner_temp, period=compared["period"],
                       gap=compared["gap"], trim=compared["trim"], range10=compared["range10"])
    text = run_ngspice(folder, name, cycle_deck(includes, pdk, vdd, vddd, compared))
    measured = read_measures(text, CYCLE_MEASURES)
    check_times(measured, cycle)
    return cycle, measured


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

    poles = {}
    for range10 in RANGES:
        # pedestal, Cf, lag and recovery
        name = f"model_steps_{range_tag(range10)}"
        run_ngspice(folder, name, steps_deck(includes, pdk, vdd, vddd, range10, name))
        terms = step_terms(read_table(folder / f"{name}.txt", 3, 100), vddd / 2, STEP_CURRENT[range10], leak)

        # the noise bench's deck in its own folder, as its files keep their names
        place = folder / f"noise_{range_tag(range10)}"
        place.mkdir(exist_ok=True)
        run_ngspice(place, "model_noise", noise_deck(includes, range10))
        operating_point(read_values(place / "noise_op.txt", ["out_reset", "out_integrate", "noise_gain"]))
        integrate = read_table(place / "noise_integrate.txt", 2, 20)
        frozen, _, _ = hold_noise(read_table(place / "noise_reset.txt", 2, 20), integrate)
        terms["noise_reset_v"] = frozen
        poles[range10] = noise_poles(integrate)
        values.update({range_name(term, range10): value for term, value in terms.items()})

    parameters = folder / "model_params.txt"
    write_parameters(parameters, values, follower, poles)

    # the compared cycles, model and transistors
    cycle, measured = compare(folder, "model_cycle", includes, pdk, vdd, vddd, parameters, corner_temp, COMPARED)
    cycle_10p, measured_10p = compare(folder, "model_cycle_10p", includes, pdk, vdd, vddd, parameters, corner_temp,
                                      COMPARED_10P)
    cds_model      = cycle.aout_first - cycle.aout_hold
    cds_transistor = measured["aout_first"] - measured["aout_hold"]

    figure("error_pct_fs", agreement(cycle.aout_hold, measured["aout_hold"]))
    figure("agreement_cds_pct", agreement(cds_model, cds_transistor))
    figure("agreement_10p_pct", agreement(cycle_10p.aout_hold, measured_10p["aout_hold"]))
    figure("aout_hold_model_v", cycle.aout_hold)
    figure("aout_hold_transistor_v", measured["aout_hold"])
    figure("cds_model_v", cds_model)
    figure("cds_transistor_v", cds_transistor)
    figure("aout_hold_10p_model_v", cycle_10p.aout_hold)
    figure("aout_hold_10p_transistor_v", measured_10p["aout_hold"])
    for range10 in RANGES:
        suffix = "_10p" if range10 else ""
        single, cds = np.sqrt(pole_variance(poles[range10], [INTEGRATION, CDS_INTERVAL]))
        figure(f"pedestal{suffix}_mv", values[range_name("pedestal_v", range10)] * 1e3)
        figure(f"lag{suffix}_us", values[range_name("lag_s", range10)] * 1e6)
        figure(f"cf{suffix}_pf", values[range_name("cf_f", range10)] * 1e12)
        figure(f"recovery{suffix}_us", values[range_name("recovery_s", range10)] * 1e6)
        figure(f"noise_reset{suffix}_mv", values[range_name("noise_reset_v", range10)] * 1e3)
        figure(f"noise_integrate{suffix}_mv", single * 1e3)
        figure(f"noise_cds{suffix}_mv", cds * 1e3)
        figure(f"noise_poles{suffix}", len(poles[range10]))


if __name__ == "__main__":
    main_guard(main)
