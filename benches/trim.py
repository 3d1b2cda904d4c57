# ============================================================================
# trim.py  offset trim search at 27 C, then held over temperature
# ============================================================================

import re

import numpy as np

from readout import NGSPICE_ERRORS, BenchError, command_inputs, figure, is_number, main_guard, run_ngspice

CODES       = 64
UNTRIMMED   = 32
SEARCH_TEMP = 27
HELD_TEMPS  = (0, 70)
SUBSTEPS    = 40       # sweep points from one code to the next
POINTS      = (CODES - 1) * SUBSTEPS + 1
CODE_SLACK  = 1e-6     # largest distance of a read point from its code

ROW    = re.compile(r"^trim_row (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
CHOICE = re.compile(r"^trim_choice (\S+)\s*$", re.M)
SWEPT  = re.compile(r"^trim_points (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# the core in reset with its bias, trim DAC and shifters, the trim code pins
# left to the deck; the model bench reads its offsets from the same circuit
CIRCUIT = """\
.include "{header}"
.include "{netlist}"

* supplies and bias
vdd     vdd     0       {vdd}
vss     vss     0       0
ibias   vdd     ibias   5u
rbias   vdd     ibias   100meg
xbias   vdd vss ibias vbp vbpc vbn vbnc kerint_bias

* reference and sensor returned to its own 1.6 V
vref    refsrc  0       1.6
rref    refsrc  ref     1k
vreturn return  0       1.6
rsensor sum     return  1g
csensor sum     return  10p

* S1 closed, S2 open and Crange parked through the level shifters, so that sh_b sits at the
* shifters' own high level below vdd
vddd    vddd     0        {vddd}
vreset  resetsrc 0        {vddd}
rreset  resetsrc reset_on 10k
vshunt  shuntsrc 0        0
rshunt  shuntsrc shunt_on 10k
xshreset vdd vddd vss reset_on reset_hv sw_b kerint_lvlshift_rest_high
xshshunt vdd vddd vss shunt_on shunt_hv sh_b kerint_lvlshift_rest_low
rrange  range10  vss      10k
xshrange vdd vddd vss range10 park_b range_b kerint_lvlshift_rest_low

* the follower gate draws no DC current, so out is left without it
xcore   vdd vss sum ref out sw_b sh_b range_b park_b foldp foldn vbp vbpc vbn vbnc kerint_core
xtrim   vdd vss t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc kerint_trimdac
{code_pins}
"""

DECK = "* trim search of the kerint core in reset\n" + CIRCUIT + """\
.control
set num_threads=1
* a failed operating point must stop the run rather than fall back to a transient
optran 1 1 1 0 10u 0
option temp={search_temp}
* Every code in one DC sweep of vcode: between two codes the bit levels move
* linearly, so that each point starts from the last solution. Separate
* operating points took about 1,400 Newton iterations each, from scratch.
dc vcode 0 {last} {step}
let offset_uv = (v(out) - v(ref)) * 1e6
let points = length(offset_uv)
echo "trim_points $&points"
let best = 1e9
let chosen = -1
let code = 0
while code < {codes}
  let index = code * {substeps}
  let offset = offset_uv[index]
  let level = v(codev)[index]
  echo "trim_row {search_temp} $&code $curplot $&offset $&level"
  if abs(offset) < best
    let best = abs(offset)
    let chosen = code
  end
  let code = code + 1
end
echo "trim_choice $&chosen"
* a variable, since the vectors of the sweep's plot vanish with the next analysis
set chosen = $&chosen
alter vcode dc = $chosen
{held}
.endc
.end
"""


def bit(k, code):
    """Level 0 or 1 of bit k of an integer-valued expression code."""
    return f"(floor(({code}) / {2**k}) - 2 * floor(({code}) / {2**(k + 1)}))"


def deck(header, netlist, vdd, vddd):
    # the bench's own code source; each bit reaches its pin through 1 kOhm
    below = "floor(v(codev))"
    pins = ["vcode   codev   0       0"]
    for k in range(6):
        level = f"{bit(k, below)} + ({bit(k, below + ' + 1')} - {bit(k, below)}) * (v(codev) - {below})"
        pins += [f"bt{k}     tsrc{k}   0       v = {vdd} * ({level})",
                 f"rt{k}     tsrc{k}   t{k}      1k"]
    held = "\n".join(f"option temp={temp}\nop\nlet offset_uv = (v(out) - v(ref)) * 1e6\nlet level = v(codev)\n"
                     f'echo "trim_row {temp} $chosen $curplot $&offset_uv $&level"' for temp in HELD_TEMPS)
    return DECK.format(header=header, netlist=netlist, vdd=vdd, vddd=vddd, code_pins="\n".join(pins),
                       held=held, search_temp=SEARCH_TEMP, codes=CODES, last=CODES - 1,
                       step=1 / SUBSTEPS, substeps=SUBSTEPS)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_log(text):
    """Offsets at 27 C by code, the chosen code and its offsets when held."""
    errors = [match.group(0).strip() for match in NGSPICE_ERRORS.finditer(text)]
    if errors:
        raise BenchError(f"ngspice reported '{errors[0]}'")
    swept = SWEPT.findall(text)
    if len(swept) != 1 or not is_number(swept[0]) or float(swept[0]) != POINTS:
        raise BenchError(f"the code sweep gave {', '.join(swept) or 'no'} points, not {POINTS}")
    rows = []
    for temp, code, plot, offset, level in ROW.findall(text):
        try:
            rows.append((float(temp), int(code), plot, float(offset) * 1e-6, float(level)))
        except ValueError:
            raise BenchError(f"garbled result row: {temp} {code} {plot} {offset} {level}") from None
    for temp, code, _, _, level in rows:
        if abs(level - code) > CODE_SLACK:
            raise BenchError(f"the row of code {code} at {temp:g} C was read at code {level:g}")

    search, held = rows[:CODES], rows[CODES:]
    if [(temp, code) for temp, code, _, _, _ in search] != [(SEARCH_TEMP, code) for code in range(CODES)]:
        raise BenchError(f"the search did not give each of the {CODES} codes once at {SEARCH_TEMP} C")
    # one sweep for the search, then one operating point for each held temperature
    plots = [search[0][2]] + [plot for _, _, plot, _, _ in held]
    if any(plot != search[0][2] for _, _, plot, _, _ in search) or len(set(plots)) != len(plots):
        raise BenchError("two results come from the same analysis, so an operating point failed")
    choices = CHOICE.findall(text)
    if len(choices) != 1 or not choices[0].isdigit():
        raise BenchError("the deck reported no chosen code")
    chosen = int(choices[0])
    if [(temp, code) for temp, code, _, _, _ in held] != [(temp, chosen) for temp in HELD_TEMPS]:
        raise BenchError(f"code {chosen} was not held at {' and '.join(map(str, HELD_TEMPS))} C")

    offsets = np.array([offset for _, _, _, offset, _ in search])
    # the deck compares full-precision offsets, the log holds them to 0.01 uV
    if abs(offsets[chosen]) > np.min(np.abs(offsets)) + 1e-11:
        raise BenchError(f"the deck held code {chosen}, which is not the code of least offset")
    return offsets, chosen, {temp: offset for temp, _, _, offset, _ in held}


def choose_code(offsets):
    """The code of least |offset|, the lower code on a tie."""
    return int(np.argmin(np.abs(offsets)))


def figures(offsets, chosen, held):
    steps = np.diff(offsets)
    mean_step = (offsets[-1] - offsets[0]) / (CODES - 1)
    over_temperature = [abs(offsets[chosen])] + [abs(value) for value in held.values()]
    # code 32 carries no net trim current, so its offset is the untrimmed one
    return {
        "offset_untrimmed_mv": offsets[UNTRIMMED] * 1e3,
        "code_step_mv":        mean_step * 1e3,
        "code_dnl_lsb":        np.max(np.abs(steps / mean_step - 1)),
        "offset_code32_mv":    offsets[UNTRIMMED] * 1e3,
        "offset_27c_mv":       abs(offsets[chosen]) * 1e3,
        "offset_temp_mv":      max(over_temperature) * 1e3,
        "code":                chosen,
        "code_margin":         min(chosen, CODES - 1 - chosen),
    }


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv):
    folder, header, netlist, vdd, vddd = command_inputs("trim")

    text = run_ngspice(folder, "trim", deck(header, netlist, vdd, vddd))
    offsets, chosen, held = read_log(text)
    for name, value in figures(offsets, chosen, held).items():
        figure(name, value)


if __name__ == "__main__":
    main_guard(main)
