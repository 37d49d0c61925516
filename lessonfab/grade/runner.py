"""Runs a student's generator, inside the sandbox: python -m lessonfab.grade.runner GEN OUTDIR.
After the generator, the rule table as the generator left it is written to
OUTDIR/rules_seen.json, so the grader can see a table edited at run time. A generator
that leaves processes running fails (the sandbox's PID namespace kills them as it ends)."""
import json
import os
import runpy
import sys
from pathlib import Path


def leftovers() -> list:
    """Other processes in this PID namespace (pid 1 is the sandbox's init)."""
    me, out = os.getpid(), []
    for d in os.listdir("/proc"):
        if d.isdigit() and int(d) not in (1, me):
            try:
                cmd = Path(f"/proc/{d}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
                state = Path(f"/proc/{d}/stat").read_text().rsplit(")", 1)[1].split()[0]
            except OSError:
                continue
            if state != "Z":
                out.append(cmd or f"pid {d}")
    return out


def main():
    gen, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    sys.argv = [str(gen), str(out)]
    runpy.run_path(str(gen), run_name="__main__")
    from lessonfab import rules
    (out / "rules_seen.json").write_text(json.dumps({k: r.value for k, r in rules.RULES.items()}))
    init = Path("/proc/1/cmdline").read_bytes().split(b"\0")[0]
    left = leftovers() if os.getpid() != 1 and init.endswith(b"bwrap") else []   # only inside the sandbox
    if left:
        print(f"LeftProcesses: the generator left {len(left)} processes running ({'; '.join(left[:3])}); "
              "they were killed", file=sys.stderr)
        sys.exit(3)


if __name__ == "__main__":
    main()
