"""Run a tool in its own session with a time and a memory limit; on timeout every
process of that session is killed (a tool's children included), never left running."""
import os
import resource
import signal
import subprocess
import time
from dataclasses import dataclass


@dataclass
class Ran:
    returncode: int          # negative: killed by that signal
    output: str              # stdout and stderr together
    seconds: float
    timed_out: bool = False

    @property
    def how(self) -> str:
        """The way it ended, in words, for a message."""
        if self.timed_out:
            return f"killed after its time limit ({self.seconds:.0f} s)"
        if self.returncode < 0:
            return f"killed by signal {signal.Signals(-self.returncode).name}"
        return f"exit status {self.returncode}"


def _limits(memory_mb: int | None):
    def f():
        if memory_mb:
            resource.setrlimit(resource.RLIMIT_AS, (memory_mb << 20, memory_mb << 20))
    return f


def kill_group(pid: int) -> None:
    try:
        os.killpg(pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def run_limited(cmd, timeout_s: float, memory_mb: int | None = None, cwd=None, env=None) -> Ran:
    t0 = time.time()
    p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         errors="replace", start_new_session=True, preexec_fn=_limits(memory_mb))
    try:
        out, _ = p.communicate(timeout=timeout_s)
        timed_out = False
    except subprocess.TimeoutExpired:
        kill_group(p.pid)
        out, _ = p.communicate()
        timed_out = True
    kill_group(p.pid)   # a tool's detached helpers in its session go with it
    return Ran(p.returncode, out or "", time.time() - t0, timed_out)
