# ============================================================================
# test_wiring.py  tests of the top-level wire capacitance script
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "wiring.py"

# the table of nets, typed again in its order
TABLE = ["iin", "out", "aout", "vbp", "vbpc", "vbn", "vbnc", "foldp", "foldn", "sw_b", "sh_b", "range_b", "park_b"]
PAIR  = ["--net", "first=xcore/sum", "--net", "second=xfollow/out"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(*arguments, env=None):
    """Run the script; return its process, figures and comment lines."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env)
    figures, comments = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            comments.append(line)
        else:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures, comments


def run_ext(ext, estimates, *options):
    return run("--ext", ext, estimates, *options)


def failed(done, figures, words):
    return done.returncode == 2 and words in done.stderr and not figures


def edited(tmp_path, case, old, new):
    """A copy of a case with one text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def pair_estimates(tmp_path, first, second):
    path = tmp_path / "estimates.spice"
    path.write_text(f"xwfirst first vss cparasitic c={first}\nxwsecond second vss cparasitic c={second}\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# wiring_macro.ext has a capacitance scale of 2 aF. Its out net is two strap
# nodes (10000 and 4000) joined through xcore/out and xfollow/in, with merge
# corrections -600 and -300, a coupling of 1500 to vss, a coupling of 200 to
# sw_b, and a coupling of 700 between its own two nodes: 14800 x 2 aF.
# Counting the inner coupling gives 31.0 fF (32.4 once per end), dropping the
# merge corrections 31.4, ignoring the scale 14.8. aout is joined through an
# equiv line, vbp carries a subcap line, and iin couples to vref from the top
# and from the leaf.

WIRES = {"iin": 19.5, "out": 29.6, "aout": 18.8, "vbp": 20.0, "vbpc": 15.6, "vbn": 10.0, "vbnc": 9.0,
         "foldp": 8.0, "foldn": 9.0, "sw_b": 32.2, "sh_b": 20.0, "range_b": 24.0, "park_b": 22.0}
ESTIMATES = {"iin": 30, "out": 60, "aout": 50, "vbp": 60, "vbpc": 40, "vbn": 30, "vbnc": 30,
             "foldp": 20, "foldn": 20, "sw_b": 30, "sh_b": 30, "range_b": 30, "park_b": 30}


def macro():
    return run_ext(CASES / "wiring_macro.ext", CASES / "wiring_estimates.spice")


def test_macro_known_answers():
    done, figures, comments = macro()
    assert done.returncode == 0, done.stderr
    for net in TABLE:
        assert figures[f"wire_{net}_ff"] == pytest.approx(WIRES[net], abs=1e-4), net
        assert figures[f"estimate_{net}_ff"] == pytest.approx(ESTIMATES[net], abs=1e-4), net
        assert figures[f"wire_ratio_{net}"] == pytest.approx(WIRES[net] / ESTIMATES[net], rel=1e-5), net


def test_lines_follow_the_table():
    done, figures, comments = macro()
    names = [name for net in TABLE for name in (f"wire_{net}_ff", f"estimate_{net}_ff", f"wire_ratio_{net}")]
    assert list(figures) == names + ["wiring_ratio_max"]


def test_ratio_above_one_is_measured():
    # sw_b: 32.2 fF against 30 fF
    done, figures, comments = macro()
    assert done.returncode == 0
    assert figures["wiring_ratio_max"] == pytest.approx(32.2 / 30, rel=1e-5)
    assert comments[-1] == "# largest ratio on net sw_b"


def test_pair_known_answers(tmp_path):
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", CASES / "wiring_estimates_pair.spice", *PAIR)
    assert done.returncode == 0, done.stderr
    assert figures["wire_first_ff"] == pytest.approx(12.0, abs=1e-4)
    assert figures["wire_second_ff"] == pytest.approx(16.0, abs=1e-4)
    assert figures["wiring_ratio_max"] == pytest.approx(1.2, rel=1e-5)


# Wires of 12 and 16 fF. The first order puts the worst ratio on the larger
# wire and the larger estimate, the second on the smaller wire and the
# smaller estimate.
@pytest.mark.parametrize("first, second, ratio, worst", [("10f", "12f", 16 / 12, "second"),
                                                         ("8f", "16f", 12 / 8, "first")])
def test_worst_ratio_in_both_orders(tmp_path, first, second, ratio, worst):
    estimates = pair_estimates(tmp_path, first, second)
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", estimates, *PAIR)
    assert done.returncode == 0, done.stderr
    assert figures["wiring_ratio_max"] == pytest.approx(ratio, rel=1e-5)
    assert comments[-1] == f"# largest ratio on net {worst}"


def leaf_named_case(tmp_path, leaf_text):
    """wiring_pair.ext with sum reached through a device terminal of xcore."""
    top = edited(tmp_path, "wiring_pair.ext", 'merge "xcore/sum"', 'merge "xcore/xs1a/G"')
    if leaf_text is not None:
        (tmp_path / "kerint_core.ext").write_text(leaf_text)
    return top


def test_leaf_node_named_by_a_device_terminal_is_joined(tmp_path):
    top = leaf_named_case(tmp_path, 'merge "xs1b/G" "sum"\nmerge "xs1a/G" "xs1b/G"\n')
    done, figures, comments = run_ext(top, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert done.returncode == 0, done.stderr
    assert figures["wire_first_ff"] == pytest.approx(12.0, abs=1e-4)


def test_leaf_node_without_the_leaf_file_fails(tmp_path):
    top = leaf_named_case(tmp_path, None)
    done, figures, comments = run_ext(top, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "terminal xcore/sum is absent")


def test_garbled_leaf_file_fails(tmp_path):
    top = leaf_named_case(tmp_path, 'merge "xs1a/G"\n')
    done, figures, comments = run_ext(top, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "kerint_core.ext")


def test_estimates_of_one_net_add_up(tmp_path):
    estimates = tmp_path / "estimates.spice"
    estimates.write_text("xwfirst first vss cparasitic c=4f\nxwmore first vref cparasitic\n+ c=0.006p\n"
                         "xwsecond second vss cparasitic c=20fF $ a comment\n")
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", estimates, *PAIR)
    assert figures["estimate_first_ff"] == pytest.approx(10.0) and figures["estimate_second_ff"] == pytest.approx(20.0)


def test_continued_line_is_joined(tmp_path):
    ext = edited(tmp_path, "wiring_pair.ext", 'merge "xcore/sum" "m3_100_100#" -500',
                 'merge "xcore/sum" \\\n"m3_100_100#" -500')
    done, figures, comments = run_ext(ext, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert figures["wire_first_ff"] == pytest.approx(12.0, abs=1e-4)


# ----------------------------------------------------------------------------
# Inputs that cannot be measured
# ----------------------------------------------------------------------------

def test_missing_net_fails():
    done, figures, comments = run_ext(CASES / "wiring_missing_net.ext", CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "terminal xfollow/out is absent")


def test_terminal_of_an_absent_instance_fails():
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", CASES / "wiring_estimates_pair.spice",
                                      "--net", "first=xcore/sum", "--net", "second=xbias/vbp")
    assert failed(done, figures, "no instance xbias")


def test_default_table_on_a_pair_fails():
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", CASES / "wiring_estimates.spice")
    assert failed(done, figures, "is absent")


def test_garbled_line_fails():
    done, figures, comments = run_ext(CASES / "wiring_garbled.ext", CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "'1O00' is not a number")


def test_missing_scale_fails():
    done, figures, comments = run_ext(CASES / "wiring_no_scale.ext", CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "no scale line")


def test_garbled_estimate_fails():
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", CASES / "wiring_estimates_garbled.spice", *PAIR)
    assert failed(done, figures, "c=2Of is not a number")


@pytest.mark.parametrize("old, new, words", [
    ('cap "m3_900_100#" "vss" 1000', 'rnode "m3_900_100#" 0 1000 0 0 m3', "'rnode' lines are not read"),
    ('cap "m3_900_100#" "vss" 1000', 'adjust "m3_900_100#" 1000 0', "'adjust' lines are not read"),
    ('cap "m3_900_100#" "vss" 1000', 'capacitor "m3_900_100#" "vss" 1000', "'capacitor' lines are not read"),
    ('cap "m3_900_100#" "vss" 1000', 'cap "m3_900_100#" "vss"', "cap line with 3 fields"),
    ('cap "m3_900_100#" "vss" 1000', 'cap "m3_900_100#" "vss" nan', "'nan' is not a number"),
    ('node "m3_100_100#" 4 12500', 'node "m3_100_100#" 4 12,500', "'12,500' is not a number"),
    ('merge "xcore/sum" "m3_100_100#" -500', 'merge "xcore/sum" "m3_100_100#" -5e', "'-5e' is not a number"),
    ('scale 1000 1 0.5', 'scale 1000 1 0.5\nscale 1000 2 0.5', "a second scale line"),
    ('scale 1000 1 0.5', 'scale 1000 0 0.5', "is not positive"),
    ('node "vss" 9', 'node "m3_100_100#" 9', "defined twice"),
    ('merge "xfollow/out" "m3_900_100#"', 'merge "xfollow/out" "m3_900_100#', "unclosed quote"),
    ('merge "xcore/sub!" "sub!"', 'merge "xcore/sub!" "sub!" \\', "past the end"),
    ('cap "m3_900_100#" "vss" 1000', 'device csubckt cap_cmim 0 0 1 1 c=1 "m3_900_100#" "vss"', "its capacitance"),
    ('merge "xcore/sub!" "sub!"', 'merge "xcore/sub!" "sub!"\nmerge "xcore/sum" "xfollow/out"', "are one node"),
])
def test_bad_ext_line_fails(tmp_path, old, new, words):
    ext = edited(tmp_path, "wiring_pair.ext", old, new)
    done, figures, comments = run_ext(ext, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, words), done.stderr


@pytest.mark.parametrize("old, new, words", [
    ("c=20f", "c=0f", "positive c="),
    ("c=20f", "c=-20f", "positive c="),
    ("c=20f", "", "positive c="),
    ("c=20f", "c=20f m=2", "'m=2' is not read"),
    ("xwsecond  second", "xwsecond  third", "net third has an estimate but is not measured"),
    ("xwsecond  second  vss  cparasitic  c=20f", "", "no estimate for second"),
    ("xwsecond  second  vss  cparasitic  c=20f", "c1 second vss 20f", "not a cparasitic wire load"),
    ("xwsecond  second  vss  cparasitic  c=20f", ".param cw=20f", "not a cparasitic wire load"),
])
def test_bad_estimates_fail(tmp_path, old, new, words):
    estimates = edited(tmp_path, "wiring_estimates_pair.spice", old, new)
    done, figures, comments = run_ext(CASES / "wiring_pair.ext", estimates, *PAIR)
    assert failed(done, figures, words), done.stderr


@pytest.mark.parametrize("arguments, words", [
    (["--ext", "absent.ext", CASES / "wiring_estimates_pair.spice", *PAIR], "absent.ext is missing"),
    (["--ext", CASES / "wiring_pair.ext", "absent.spice", *PAIR], "absent.spice is missing"),
    (["absent.gds", CASES / "wiring_estimates_pair.spice", *PAIR], "absent.gds is missing"),
    (["--ext", CASES / "wiring_pair.ext", "case.gds", CASES / "wiring_estimates_pair.spice"], "give GDS ESTIMATES"),
    ([CASES / "wiring_estimates_pair.spice"], "give GDS ESTIMATES"),
    (["--ext", CASES / "wiring_pair.ext", CASES / "wiring_estimates_pair.spice", "--net", "first"],
     "is not NAME=INSTANCE/TERMINAL"),
    (["--ext", CASES / "wiring_pair.ext", CASES / "wiring_estimates_pair.spice", *PAIR, "--net", "first=xcore/out"],
     "names first twice"),
])
def test_bad_command_line_fails(arguments, words):
    done, figures, comments = run(*arguments)
    assert failed(done, figures, words), done.stderr


# ----------------------------------------------------------------------------
# Extraction by Magic
# ----------------------------------------------------------------------------
# A top cell kerint joins the Metal2 pads of two leaves, xcore (sum) and
# xfollow (out), with a Metal3 strap of 199 x 3 um through a Via2 at each
# end. Magic, the kit and its startup file are required: a missing one fails.

MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Metal3 to substrate from the kit's ihp-sg13g2-extract.tech, nominal
# variant, which sets the default style ngspice()
METAL3_AREA      = 11.994  # aF/um2, defaultareacap allm3 metal3
METAL3_PERIMETER = 31.352  # aF/um, defaultperimeter allm3 metal3
METAL3_SIDEWALL  = 37.679  # aF/um, defaultsidewall allm3 metal3, over the space plus offset
SIDEWALL_OFFSET  = -0.045  # um

STRAP     = (0.5, 0.5, 199.5, 3.5)     # um
NEIGHBOUR = (0.5, 4.0, 199.5, 5.0)     # um, a vss strap 0.5 um away
TOLERANCE = 1.25                       # extracted over hand estimate, either way

DRAW_SCRIPT = """\
snap internal
load kerint_core
box 0um 0um 4um 4um
paint metal2
label sum FreeSans 0.5um 0 0 0 c metal2
save kerint_core
load kerint_follower
box 0um 0um 4um 4um
paint metal2
label out FreeSans 0.5um 0 0 0 c metal2
save kerint_follower
load {top}
box 0um 0um 0um 0um
getcell kerint_core
identify xcore
box 196um 0um 196um 0um
getcell kerint_follower
identify xfollow
box 1um 1um 3um 3um
paint via2
box 197um 1um 199um 3um
paint via2
box {strap[0]}um {strap[1]}um {strap[2]}um {strap[3]}um
paint metal3
{neighbour}
save {top}
gds write case.gds
quit -noprompt
"""

NEIGHBOUR_SCRIPT = """\
box {box[0]}um {box[1]}um {box[2]}um {box[3]}um
paint metal3
label vss FreeSans 0.5um 0 0 0 c metal3
"""


def magic_command():
    magic = shutil.which("magic")
    assert magic is not None, "magic is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / MAGICRC
    assert rcfile.is_file(), f"{rcfile} is missing"
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def draw(folder, neighbour=False, top="kerint"):
    """Write the two-leaf layout as folder/case.gds with Magic."""
    extra = NEIGHBOUR_SCRIPT.format(box=NEIGHBOUR) if neighbour else ""
    (folder / "draw.tcl").write_text(DRAW_SCRIPT.format(top=top, strap=STRAP, neighbour=extra))
    done = subprocess.run(magic_command() + ["draw.tcl"], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    gds = folder / "case.gds"
    assert done.returncode == 0 and gds.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return gds


def strap_estimate(neighbour):
    """Hand estimate of the strap in fF; a neighbour takes one side's fringe."""
    x0, y0, x1, y1 = STRAP
    length, width = x1 - x0, y1 - y0
    if not neighbour:
        return (length * width * METAL3_AREA + 2 * (length + width) * METAL3_PERIMETER) / 1000
    space = NEIGHBOUR[1] - y1
    return (length * width * METAL3_AREA + (length + 2 * width) * METAL3_PERIMETER
            + length * METAL3_SIDEWALL / (space + SIDEWALL_OFFSET)) / 1000


@pytest.mark.parametrize("neighbour", [False, True], ids=["alone", "beside_vss"])
def test_extracted_strap_matches_the_hand_estimate(tmp_path, neighbour):
    magic_command()
    gds = draw(tmp_path, neighbour)
    estimates = tmp_path / "estimates.spice"
    estimates.write_text("xwsum sum vss cparasitic c=40f\n")
    done, figures, comments = run(gds, estimates, "--net", "sum=xcore/sum")
    assert done.returncode == 0, done.stderr
    assert "style ngspice()" in comments[0]
    wire, hand = figures["wire_sum_ff"], strap_estimate(neighbour)
    assert hand / TOLERANCE < wire < hand * TOLERANCE, (wire, hand)
    assert figures["wire_ratio_sum"] == pytest.approx(wire / 40, rel=1e-5)


def test_gds_without_the_top_cell_fails(tmp_path):
    gds = draw(tmp_path, top="other")
    done, figures, comments = run(gds, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "holds no cell kerint"), done.stderr


def test_garbled_gds_fails(tmp_path):
    magic_command()
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a GDS stream\n" * 20)
    done, figures, comments = run(gds, CASES / "wiring_estimates_pair.spice", *PAIR)
    assert failed(done, figures, "Magic exited with 3"), done.stderr


def test_missing_magic_fails(tmp_path):
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"\0" * 64)
    environment = dict(os.environ, PATH=str(tmp_path))
    done, figures, comments = run(gds, CASES / "wiring_estimates_pair.spice", *PAIR, env=environment)
    assert failed(done, figures, "magic is not on the PATH")


def test_missing_kit_fails(tmp_path):
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"\0" * 64)
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done, figures, comments = run(gds, CASES / "wiring_estimates_pair.spice", *PAIR, env=environment)
    assert failed(done, figures, "PDK_ROOT is not set")
