# Writes the reference cells, then works on (sleeps) for 40 s: inside the generator's
# own 60 s limit, past an overall limit of 20 s, so the overall limit must stop it
# whatever the machine's speed.
import runpy
import sys
import time
from pathlib import Path

sys.argv = [sys.argv[0], sys.argv[1]]
runpy.run_path(str(Path(__file__).resolve().parents[3] / "labs" / "lab1" / "solution.py"), run_name="__main__")
time.sleep(40)
