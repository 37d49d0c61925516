"""The student's generator runs inside bubblewrap (bwrap, Debian package bubblewrap,
installed by `make setup`): the whole file system read-only except its own output
folder and a private /tmp, no network, its own PID namespace, session and process
group, memory, CPU-time and file-size limits. When the generator ends (or its time
runs out and bwrap is killed) the PID namespace ends and every process it started
goes with it, detached ones included."""
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..verify.tools import MissingTool

TMP_MB = 64     # the private /tmp


def bwrap() -> str:
    p = shutil.which("bwrap")
    if not p:
        raise MissingTool("bubblewrap (bwrap) not found: the grader runs student code only inside it; "
                          "install it with `apt-get install -y bubblewrap` (`make setup` does)")
    return p


@dataclass(frozen=True)
class Limits:
    seconds: int            # wall clock
    memory_mb: int          # address space
    file_mb: int            # largest file it may write
    cpu_s: int = 0          # CPU time (0: the wall-clock limit)


@dataclass
class Outcome:
    returncode: int
    stderr: str
    seconds: float
    timed_out: bool


def _rlimits(lim: Limits):
    def f():
        cpu = lim.cpu_s or lim.seconds
        for what, v in ((resource.RLIMIT_AS, lim.memory_mb << 20), (resource.RLIMIT_CPU, cpu),
                        (resource.RLIMIT_FSIZE, lim.file_mb << 20), (resource.RLIMIT_CORE, 0)):
            resource.setrlimit(what, (v, v))
    return f


def command(argv: list, out: Path) -> list:
    out = str(Path(out).resolve())
    return [bwrap(), "--ro-bind", "/", "/", "--dev", "/dev", "--proc", "/proc",
            "--size", str(TMP_MB << 20), "--tmpfs", "/tmp", "--bind", out, out,
            "--unshare-all", "--die-with-parent", "--new-session", "--chdir", out,
            "--setenv", "HOME", out, "--setenv", "PYTHONDONTWRITEBYTECODE", "1", "--", *argv]


def run(argv: list, out: Path, lim: Limits, env: dict, log: Path) -> Outcome:
    """argv inside the sandbox; stdout is dropped, stderr goes to log (outside the
    sandbox, capped by the file-size limit), its end is kept."""
    t0 = time.time()
    with open(log, "wb") as err:
        p = subprocess.Popen(command(argv, out), env=env, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                             stderr=err, start_new_session=True, preexec_fn=_rlimits(lim))
        try:
            p.wait(timeout=lim.seconds)
            timed_out = False
        except subprocess.TimeoutExpired:
            timed_out = True
        try:
            os.killpg(p.pid, signal.SIGKILL)   # bwrap's group: its PID namespace ends with it
        except ProcessLookupError:
            pass
        p.wait()
    with open(log, "rb") as f:
        f.seek(max(0, log.stat().st_size - 20000))
        tail = f.read().decode(errors="replace")
    return Outcome(p.returncode, tail, time.time() - t0, timed_out)


def python_argv(module: str, *args) -> list:
    return [sys.executable, "-m", module, *map(str, args)]
