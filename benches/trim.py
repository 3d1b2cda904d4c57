# ============================================================================
# trim.py  offset trim search at 27 C, then held over temperature
# ============================================================================

import re

import numpy as np

from readout import NGSPICE_ERRORS, BenchError, command_inputs, figure, main_guard, run_ngspice

CODES       = 64
UNTRIMMED   = 32
SEARCH_TEMP = 27
HELD_TEMPS  = (0, 70)

ROW    = re.compile(r"^trim_row (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
CHOICE = re.compile(r"^trim_choice (\S+)\s*$", re.M)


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
let best = 1
let chosen = -1
let code = 0
while code < {codes}
{set_code}
  op
  let offset = v(out) - v(ref)
  let offset_uv = offset * 1e6
  echo "trim_row {search_temp} $&code $curplot $&offset_uv"
  if abs(offset) < best
    let best = abs(offset)
    let chosen = code
  end
  let code = code + 1
end
echo "trim_choice $&chosen"
let code = chosen
{set_code}
{held}
.endc
.end
"""


def deck(header, netlist, vdd, vddd):
    pins = "\n".join(f"vt{k}     tsrc{k}   0       0\nrt{k}     tsrc{k}   t{k}      1k" for k in range(6))
    bits = "\n".join(f"  let level = (floor(code / {2**k}) - 2 * floor(code / {2**(k + 1)})) * {vdd}\n"
                     f"  alter vt{k} dc = $&level" for k in range(6))
    held = "\n".join(f"option temp={temp}\nop\nlet offset_uv = (v(out) - v(ref)) * 1e6\n"
                     f'echo "trim_row {temp} $&code $curplot $&offset_uv"' for temp in HELD_TEMPS)
    return DECK.format(header=header, netlist=netlist, vdd=vdd, vddd=vddd, code_pins=pins, set_code=bits,
                       held=held, search_temp=SEARCH_TEMP, codes=CODES)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_log(text):
    """Offsets at 27 C by code, the chosen code and its offsets when held."""
    errors = [match.group(0).strip() for match in NGSPICE_ERRORS.finditer(text)]
    if errors:
        raise BenchError(f"ngspice reported '{errors[0]}'")
    rows = []
    for temp, code, plot, offset in ROW.findall(text):
        try:
            rows.append((float(temp), int(code), plot, float(offset) * 1e-6))
        except ValueError:
            raise BenchError(f"garbled result row: {temp} {code} {plot} {offset}") from None
    plots = [plot for _, _, plot, _ in rows]
    if len(set(plots)) != len(plots):
        raise BenchError("two results come from the same analysis, so an operating point failed")

    search, held = rows[:CODES], rows[CODES:]
    if [(temp, code) for temp, code, _, _ in search] != [(SEARCH_TEMP, code) for code in range(CODES)]:
        raise BenchError(f"the search did not give each of the {CODES} codes once at {SEARCH_TEMP} C")
    choices = CHOICE.findall(text)
    if len(choices) != 1 or not choices[0].isdigit():
        raise BenchError("the deck reported no chosen code")
    chosen = int(choices[0])
    if [(temp, code) for temp, code, _, _ in held] != [(temp, chosen) for temp in HELD_TEMPS]:
        raise BenchError(f"code {chosen} was not held at {' and '.join(map(str, HELD_TEMPS))} C")

    offsets = np.array([offset for _, _, _, offset in search])
    # the deck compares full-precision offsets, the log holds them to 0.01 uV
    if abs(offsets[chosen]) > np.min(np.abs(offsets)) + 1e-11:
        raise BenchError(f"the deck held code {chosen}, which is not the code of least offset")
    return offsets, chosen, {temp: offset for temp, _, _, offset in held}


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
