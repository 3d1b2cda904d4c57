# ============================================================================
# script_run.py  runs one measurement script on a folder
# ============================================================================

import subprocess
import sys


def run_script(script, folder):
    """Run a bench script and return its process and printed figures."""
    done = subprocess.run([sys.executable, script, folder], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures
