# ============================================================================
# measure_cli.py  runs a measurement script as a bench post would
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_measure(module, directory, environment=None):
    """Run `python3 -m module` on a run folder; return exit code and figures."""
    env = {**os.environ, "SIGNOFF_DIR": str(directory), **(environment or {})}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures
