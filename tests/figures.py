# ============================================================================
# figures.py  Runs a measure script as the benches do and reads its figures
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(module, *args):
    """Exit status and the 'name = value' figures of python3 -m MODULE ARGS."""
    result = subprocess.run([sys.executable, "-m", module, *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in figures.items()}
