# ============================================================================
# run_flow.py  the sequencer through the stock flow, timed at two corners
# ============================================================================
# Usage: run_flow.py [RUN_FOLDER]. The folder defaults to $SIGNOFF_DIR.
# OpenROAD-flow-scripts runs from $FLOW_HOME with its work under
# RUN_FOLDER/orfs. OpenROAD then times 6_final.odb with the flow's own
# parasitics once per corner, with only that corner's Liberty loaded and a
# 5% derate. Prints violations, setup_slack_ns and hold_slack_ns, and exits
# 1 when any step fails.

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from readout import BenchError, figure, main_guard, run_folder  # noqa: E402

DESIGN   = "kerint_seq"
PLATFORM = "ihp-sg13g2"
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "kerint_seq.sdc"
CORES    = 2
TOOLS    = ("make", "yosys", "openroad", "klayout")

# the same views as CORNERS in config.mk
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# an unconstrained design reports a slack of 1e30
LARGEST_SLACK_NS = 1e3

ROUTE_COUNT    = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE     = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
REPORT_ENTRY   = re.compile(r"^\s*violation type:", re.M)
ANTENNA_COUNT  = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.M)
TIME_UNIT      = re.compile(r"^\s*time 1ns\s*$", re.M)
TIMING_LINE    = re.compile(r"^flow_timing (\S+) (.*)$", re.M)


# ----------------------------------------------------------------------------
# Timing session
# ----------------------------------------------------------------------------

TIMING = """\
# {corner} corner of the routed sequencer, only its own Liberty loaded
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}

# 5% on cells and nets, early and late, whatever the SDC holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

report_units
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "flow_timing corner {corner}"
puts "flow_timing setup_slack_ns [sta::worst_slack -max]"
puts "flow_timing hold_slack_ns [sta::worst_slack -min]"
"""


# ----------------------------------------------------------------------------
# Reading the flow's reports
# ----------------------------------------------------------------------------

def read_text(path):
    """A report's text; a missing report is an error."""
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None


def count(word, where):
    """A whole count from a report."""
    if not re.fullmatch(r"\d+", word):
        raise BenchError(f"{where}: '{word}' is not a count")
    return int(word)


def slack(word, where):
    """A slack in ns, finite and of a constrained path."""
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise BenchError(f"{where}: slack {word} is not that of a constrained path")
    return value


def route_violations(log, report):
    """DRC errors after the last detailed routing, as the log and report give them."""
    done = list(ROUTE_DONE.finditer(log))
    if not done:
        raise BenchError("the route log never completes detailed routing")
    counts = [match for match in ROUTE_COUNT.finditer(log) if match.start() < done[-1].start()]
    if not counts:
        raise BenchError("the route log gives no violation count for detailed routing")
    violations = count(counts[-1].group(1), "route log")
    listed = len(REPORT_ENTRY.findall(report))
    if listed != violations:
        raise BenchError(f"the route log counts {violations} DRC errors, the DRC report lists {listed}")
    return violations


def antenna_violations(log):
    """Nets that break the antenna rule at the check after detailed routing."""
    done = list(ROUTE_DONE.finditer(log))
    if not done:
        raise BenchError("the route log never completes detailed routing")
    counts = [match for match in ANTENNA_COUNT.finditer(log) if match.start() > done[-1].start()]
    if not counts:
        raise BenchError("the route log has no antenna check after detailed routing")
    return count(counts[-1].group(1), "route log")


def corner_slacks(text, corner):
    """Worst setup and hold slack of one timing session, in ns."""
    if not TIME_UNIT.search(text):
        raise BenchError(f"the {corner} timing log does not give its time unit as 1ns")
    values = {}
    for match in TIMING_LINE.finditer(text):
        name, value = match.group(1), match.group(2).strip()
        if name in values:
            raise BenchError(f"the {corner} timing log gives {name} twice")
        values[name] = value
    if values.get("corner") != corner:
        raise BenchError(f"the {corner} timing log is of corner '{values.get('corner')}'")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise BenchError(f"the {corner} timing log lacks {name}")
    where = f"{corner} timing log"
    return slack(values["setup_slack_ns"], where), slack(values["hold_slack_ns"], where)


def worst(slacks):
    """Least setup and least hold slack over the corners."""
    if set(slacks) != set(CORNERS):
        raise BenchError(f"slacks of corners {sorted(slacks)}, not {sorted(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def flow_folders(folder):
    """Logs, reports and results of the flow's run in folder."""
    work = Path(folder) / "orfs"
    return tuple(work / kind / PLATFORM / DESIGN / "base" for kind in ("logs", "reports", "results"))


def read_figures(folder):
    """violations, setup_slack_ns and hold_slack_ns of a finished run."""
    logs, reports, _ = flow_folders(folder)
    route_log  = read_text(logs / "5_2_route.log")
    drc_report = read_text(reports / "5_route_drc.rpt")
    read_text(reports / "drt_antennas.log")
    violations = route_violations(route_log, drc_report) + antenna_violations(route_log)
    slacks = {corner: corner_slacks(read_text(Path(folder) / f"timing_{corner}.log"), corner)
              for corner in CORNERS}
    setup, hold = worst(slacks)
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


# ----------------------------------------------------------------------------
# Running the flow and the timer
# ----------------------------------------------------------------------------

def tools():
    """Paths of the tools, and the kit and flow folders."""
    found = {}
    for tool in TOOLS:
        found[tool] = shutil.which(tool)
        if not found[tool]:
            raise BenchError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise BenchError(f"{name} is not set to a folder")
    return found


def run_flow(folder, found):
    """The stock flow, from a clean work folder; its wall and CPU seconds."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    command = [found["make"], "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               f"OPENROAD_EXE={found['openroad']}", f"YOSYS_EXE={found['yosys']}"]
    started, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise BenchError(f"the flow's make exited with {done.returncode}; see {folder / 'flow.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - started, cpu


def run_timing(folder, found):
    """One OpenROAD session per corner on the routed result."""
    _, _, results = flow_folders(folder)
    for corner, liberty in CORNERS.items():
        script = folder / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(corner=corner, sdc=SDC, odb=results / "6_final.odb",
                                        spef=results / "6_final.spef",
                                        liberty=Path(os.environ["PDK_ROOT"]) / LIBERTY / liberty))
        with open(folder / f"timing_{corner}.log", "w") as log:
            done = subprocess.run([found["openroad"], "-no_init", "-threads", "1", "-exit", str(script)],
                                  cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise BenchError(f"the {corner} timing session exited with {done.returncode}; "
                             f"see {folder / f'timing_{corner}.log'}")


def main(argv):
    folder = run_folder(argv).resolve()
    found = tools()
    wall, cpu = run_flow(folder, found)
    print(f"run_flow.py: the flow took {wall:.0f} s of wall time and {cpu:.0f} s of CPU", file=sys.stderr)
    run_timing(folder, found)
    for name, value in read_figures(folder).items():
        figure(name, value)


if __name__ == "__main__":
    main_guard(main)
