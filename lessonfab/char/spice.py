"""Run ngspice on a deck with the kit's models; read .meas results.

A run that hits "Timestep too small" (the PSP models at PWL corners) is retried
with every edge shifted by a few picoseconds; after the last try it is an error,
never a number.
"""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from ..verify.tools import pdk, tool
from .corners import Corner

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
SHIFTS_PS = (0, 3, 7, 13)  # retry grid shifts


class SpiceError(RuntimeError):
    pass


def models(corner: Corner) -> str:
    lib = pdk() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {lib} {corner.lib}"


def spiceinit(d: Path) -> Path:
    """The kit's .spiceinit beside a deck (it loads the PSP models), with OpenMP held to
    one thread: ngspice evaluates the OSDI models on two threads by default, which costs
    about a quarter more CPU for these small circuits (measured: 0.70 -> 0.54 CPU s per
    flip-flop constraint run) while the main job already runs one ngspice per core."""
    text = (pdk() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    out = d / ".spiceinit"
    out.write_text(text + "\n* lesson-fabric: one OpenMP thread per ngspice (see char/spice.py)\nset num_threads=1\n")
    return out


def run_deck(deck: str, workdir: Path | None = None, timeout: int = 600) -> str:
    d = Path(workdir or tempfile.mkdtemp(prefix="lf_spice_"))
    d.mkdir(parents=True, exist_ok=True)
    spiceinit(d)
    (d / "deck.sp").write_text(deck)
    # one thread per ngspice, and no spinning at OpenMP barriers: the main job runs one
    # ngspice per core already (measured here: 8 runs side by side 10 s each without
    # these, 2 s with them)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk().parent), OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="PASSIVE")
    p = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                       timeout=timeout, env=env)
    out = p.stdout + p.stderr
    (d / "ngspice.log").write_text(out)
    if "Timestep too small" in out or "timestep too small" in out:
        raise SpiceError(f"timestep too small (see {d}/ngspice.log)")
    if p.returncode != 0 or "Error" in out and "Error on line" in out:
        raise SpiceError(f"ngspice failed (exit {p.returncode}); see {d}/ngspice.log")
    return out


class Session:
    """One ngspice process (pipe mode) kept over many transients of one circuit: a
    constraint search runs the same flip-flop a dozen times with only its sources' PWL
    moved, and ngspice's start (models, OSDI) was a third of each such run (measured:
    0.19 of 0.64 CPU s per tgff_x1 setup probe; a table of them 55 -> 33 CPU s). Only for
    small decks: a row of five loaded cells ran slower in a session than in batch runs
    (xor2_x1's arcs 85 -> 96 CPU s), so the arc benches stay batch runs. A deck is accepted when everything but
    its PWL sources, .meas and .tran lines equals the loaded circuit; its sources are
    altered, its .tran and .meas run as commands; the output is what a batch run prints
    for them (same numbers, checked in tests/test_spice.py). Anything else restarts the
    session with the new circuit."""

    TIMEOUT_S = 600

    def __init__(self):
        self.proc, self.header, self.sources, self.n, self.dir = None, None, {}, 0, None

    @staticmethod
    def split(deck: str):
        """(circuit lines, {source: PWL text}, tran line, meas lines) or None when the deck
        needs a batch run (a .control block)."""
        header, sources, tran, meas = [], {}, None, []
        for line in deck.splitlines():
            low = line.strip().lower()
            if low.startswith(".control"):
                return None
            m = re.match(r"^(V\w+)\s+\S+\s+\S+\s+PWL\((.*)\)\s*$", line, re.I)
            if m:
                sources[m.group(1).lower()] = m.group(2)
                header.append(line.split("PWL(")[0])
            elif low.startswith(".meas"):
                meas.append(line.strip()[1:])
            elif low.startswith(".tran"):
                tran = line.strip()[1:]
            elif low != ".end" and not low.startswith("*"):   # comments (a title naming the probe) decide nothing
                header.append(line)
        return (header, sources, tran, meas) if tran else None

    def _start(self, deck: str, header: list, sources: dict):
        self.close()
        self.dir = Path(tempfile.mkdtemp(prefix="lf_ngspice_"))
        spiceinit(self.dir)
        body = [l for l in deck.splitlines() if not l.strip().lower().startswith((".meas", ".tran", ".end"))]
        (self.dir / "circuit.sp").write_text("\n".join(body) + "\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk().parent), OMP_NUM_THREADS="1",
                   OMP_WAIT_POLICY="PASSIVE")
        self.proc = subprocess.Popen([tool("ngspice"), "-p", "circuit.sp"], cwd=self.dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        out = self._cmd("")
        if "rror" in out:
            raise SpiceError(f"ngspice could not load the circuit: {out.strip()[-300:]}")
        self.header, self.sources = header, dict(sources)

    def _cmd(self, text: str) -> str:
        import selectors
        import time
        self.n += 1
        marker = f"@@lf{self.n}@@"
        try:
            self.proc.stdin.write(f"{text}\necho {marker}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise SpiceError(f"the ngspice session ended ({e})") from e
        # read the raw pipe: a buffered reader may hold the marker while select() waits on the fd
        fd, buf, end = self.proc.stdout.fileno(), b"", time.time() + self.TIMEOUT_S
        sel = selectors.DefaultSelector()
        sel.register(fd, selectors.EVENT_READ)
        try:
            while True:
                lines = buf.decode(errors="replace").splitlines()
                for i, line in enumerate(lines):
                    if line.rstrip().endswith(marker) and "echo" not in line:   # not the echoed command
                        return "\n".join(lines[:i]) + "\n"
                if not sel.select(timeout=max(0.0, end - time.time())):
                    self.close()
                    raise SpiceError(f"the ngspice session gave no answer within {self.TIMEOUT_S} s")
                chunk = os.read(fd, 65536)
                if not chunk:
                    self.close()
                    raise SpiceError("the ngspice session ended:\n" + "\n".join(lines[-20:]))
                buf += chunk
        finally:
            sel.close()

    def run(self, deck: str, workdir: Path) -> str:
        """ngspice's output for deck, as run_deck returns it (raises SpiceError alike)."""
        parts = self.split(deck)
        if parts is None:
            return run_deck(deck, workdir)
        header, sources, tran, meas = parts
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "deck.sp").write_text(deck)
        try:
            if self.proc is None or self.proc.poll() is not None or header != self.header \
                    or sources.keys() != self.sources.keys():
                self._start(deck, header, sources)
            cmds = [f"alter @{k}[pwl] = [ {v} ]" for k, v in sources.items() if self.sources.get(k) != v]
            self.sources.update(sources)
            out = self._cmd("\n".join(cmds + [tran] + meas + ["destroy all"]))
        except SpiceError as e:   # the session itself failed: this deck in a batch run of its own
            self.close()
            (workdir / "session_error.txt").write_text(str(e))
            return run_deck(deck, workdir)
        (workdir / "ngspice.log").write_text(f"(ngspice session in {self.dir})\n" + out)
        if "imestep too small" in out:
            raise SpiceError(f"timestep too small (see {workdir}/ngspice.log)")
        # a measure that finds nothing is a missing value, as in a batch run; any other error is not
        if [l for l in out.splitlines() if l.strip().startswith("Error") and "measure" not in l]:
            raise SpiceError(f"ngspice failed in its session; see {workdir}/ngspice.log")
        return out

    def close(self):
        if self.proc is not None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except Exception:
                self.proc.kill()
                self.proc.wait()
            self.proc = None
        if self.dir is not None:
            shutil.rmtree(self.dir, ignore_errors=True)
            self.dir = None


_SESSION = []   # the session run_with_retry uses inside `with session():` (one per worker process)


class session:
    """Within this block, decks of one circuit run in one ngspice process (Session)."""

    def __enter__(self):
        _SESSION.append(Session())
        return _SESSION[-1]

    def __exit__(self, *exc):
        _SESSION.pop().close()
        return False


def measures(out: str) -> dict:
    """name -> value from ngspice's .meas output lines ("name = value ...")."""
    vals = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)", out, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^(\w+)\s*=\s*failed", out, re.M):
        vals[m.group(1).lower()] = None
    return vals


def render(template: str, **kw) -> str:
    return TEMPLATES.get_template(template).render(**kw)


def run_with_retry(make_deck, workdir: Path, log: list | None = None) -> dict:
    """make_deck(shift_ps) -> deck text. Returns measures; retries on timestep failure."""
    last = None
    for shift in SHIFTS_PS:
        try:
            deck = make_deck(shift)
            out = _SESSION[-1].run(deck, workdir) if _SESSION else run_deck(deck, workdir)
            if shift and log is not None:
                log.append(f"{workdir.name}: converged after shifting edges by {shift} ps")
            return measures(out)
        except SpiceError as e:
            last = e
            if "timestep" not in str(e):
                raise
            if log is not None:
                log.append(f"{workdir.name}: {e}; retrying shifted")
    raise SpiceError(f"{workdir}: no convergence after shifts {SHIFTS_PS} ps: {last}")


def cdl_as_spice(cdl: str) -> str:
    """A CDL schematic as an ngspice netlist: the kit's MOS models are subcircuits."""
    out = []
    for line in cdl.splitlines():
        f = line.split()
        if f and f[0][:1].upper() == "M" and len(f) > 5 and f[5].startswith("sg13_"):
            line = "X" + line
        out.append(line.replace(".ENDS", ".ends"))
    return "\n".join(out) + "\n"
