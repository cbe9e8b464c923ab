# Run a measure script as the benches do

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_measure(module, *args):
    """Run python3 -m measure.MODULE and parse its 'name = value' lines into .figures."""
    completed = subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                               cwd=ROOT, capture_output=True, text=True)
    completed.figures = {}
    for line in completed.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            completed.figures[name.strip()] = float(value)
    print(completed.stdout + completed.stderr)
    return completed
