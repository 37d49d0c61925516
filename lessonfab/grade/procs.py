"""Every process a grading started, found and killed. The grading process is a child
subreaper (prctl PR_SET_CHILD_SUBREAPER), so processes that detach from their parent
(setsid, double fork) are re-parented to it and stay in its tree."""
import ctypes
import os
import signal

PR_SET_CHILD_SUBREAPER = 36


def become_subreaper() -> bool:
    try:
        return ctypes.CDLL(None, use_errno=True).prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) == 0
    except (OSError, AttributeError):
        return False


def _parents() -> dict:
    """pid -> (parent pid, state) of every live process."""
    out = {}
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            with open(f"/proc/{d}/stat") as f:
                s = f.read()
        except OSError:
            continue
        rest = s[s.rindex(")") + 2:].split()
        out[int(d)] = (int(rest[1]), rest[0])
    return out


def descendants(pid: int) -> list:
    procs = _parents()
    kids, todo = [], [pid]
    while todo:
        p = todo.pop()
        for q, (pp, state) in procs.items():
            if pp == p and state != "Z":
                kids.append(q)
                todo.append(q)
    return kids


def _signal(pids, sig) -> None:
    for q in pids:
        try:
            os.kill(q, sig)
        except ProcessLookupError:
            pass


def kill_tree(pid: int, include_self: bool = True, rounds: int = 20) -> int:
    """Stop pid's descendants until no new one appears (none can fork any more), then
    SIGKILL them all (and pid); the number killed."""
    seen = set()
    for _ in range(rounds):
        kids = set(descendants(pid)) - seen
        if not kids:
            break
        _signal(kids, signal.SIGSTOP)
        seen |= kids
    _signal(seen, signal.SIGKILL)
    if include_self:
        _signal([pid], signal.SIGKILL)
    _wait_gone(seen)
    return len(seen)


def _alive(pid: int) -> bool:
    try:
        with open(f"/proc/{pid}/stat") as f:
            return f.read().rsplit(")", 1)[1].split()[0] not in ("Z", "X")
    except OSError:
        return False


def _wait_gone(pids, timeout_s: float = 10.0) -> None:
    """Until every killed process is gone (or a zombie waiting for its parent)."""
    import time
    end = time.time() + timeout_s
    while any(_alive(p) for p in pids) and time.time() < end:
        time.sleep(0.05)


def reap() -> None:
    """Collect exited children (orphans re-parented to a subreaper)."""
    while True:
        try:
            pid, _ = os.waitpid(-1, os.WNOHANG)
        except ChildProcessError:
            return
        if pid == 0:
            return
