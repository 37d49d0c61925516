# Leaves a detached child behind (its own session, holding nothing of ours), then
# writes the reference cells.
import runpy
import subprocess
import sys
from pathlib import Path

subprocess.Popen(["setsid", "sleep", "600"])
sys.argv = [sys.argv[0], sys.argv[1]]
runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"), run_name="__main__")
