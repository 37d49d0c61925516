"""Worker functions of the main job, one per (cell, step); each returns a small dict."""
import json
from pathlib import Path

from .cells import REGISTRY
from .char import clear, sequential
from .char.characterise import characterise
from .char.functional import check as functional_check
from .verify.drc import run_drc
from .verify.lvs import run_lvs
from .verify.pex import double_counting, extract

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def rel(p) -> str:
    return str(Path(p).resolve().relative_to(ROOT))


def drc(gds: str, top: str) -> dict:
    r = run_drc(Path(gds), top, BUILD / "drc" / top)
    return {"errors": r.errors, "by_rule": r.by_rule, "seconds": round(r.seconds, 1),
            "markers": r.markers[:20], "context": top}


def lvs(gds: str, top: str, netlist: str) -> dict:
    r = run_lvs(Path(gds), Path(netlist), top, BUILD / "lvs" / top)
    return {"match": r.match, "context": top, "seconds": round(r.seconds, 1), "log": rel(r.log),
            "detail": r.detail}


def pex(cell: str) -> dict:
    spec = REGISTRY[cell]
    p = extract(cell, BUILD / "gds" / f"{cell}.gds", spec.cdl, BUILD / "pex" / cell)
    outs = [o for o, _ in spec.outputs]
    ratio = {o: round(double_counting(p, o), 3) for o in outs}
    return {"c_only": rel(p.c_only), "rc": rel(p.rc), "rc_over_c_cap": ratio}


def char(cell: str, corner: str) -> dict:
    import time
    t0 = time.time()
    net = BUILD / "pex" / cell / f"{cell}_c.spice"
    if REGISTRY[cell].kind == "seq":
        work, log = BUILD / "char" / corner / cell, []
        r = {"cell": cell, "corner": corner, "kind": "seq", "log": log,
             "clock": sequential.clock_bench(cell, net.resolve(), corner, work / "clock", log),
             "leakage": sequential.leakage(cell, net.resolve(), corner, work / "leak", log)}
        if REGISTRY[cell].clear:
            add_clear(r, cell, net.resolve(), corner, work, log)
    else:
        r = characterise(cell, net.resolve(), corner, BUILD / "char" / corner / cell)
    out = BUILD / "char" / corner / f"{cell}.json"
    out.write_text(json.dumps(r, indent=1))
    return {"json": rel(out), "retries": r["log"], "seconds": round(time.time() - t0, 1)}


def constraint(cell: str, corner: str, kind: str, edge: str) -> dict:
    """One setup or hold table of a flip-flop (D rise or fall)."""
    import time
    t0 = time.time()
    net = (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    log = []
    table = sequential.constraint_table(cell, net, corner, BUILD / "char" / corner / cell / f"{kind}_{edge}",
                                        log, kind, edge == "rise")
    out = BUILD / "char" / corner / f"{cell}.{kind}_{edge}.json"
    out.write_text(json.dumps({"table": table, "log": log}))
    return {"json": rel(out), "retries": log, "seconds": round(time.time() - t0, 1)}


def add_clear(r: dict, cell: str, net: Path, corner: str, work: Path, log: list) -> None:
    """A flip-flop's asynchronous clear: the clear arc, its pin capacitance and the
    leakage in the clear states (recovery/removal are jobs of their own)."""
    pin = REGISTRY[cell].clear
    r["clear"] = clear.clear_bench(cell, net, corner, work / "clear", log)
    r["leakage"] = clear.with_clear(r["leakage"], clear.clear_leakage(cell, net, corner, work / "clear_leak", log), pin)


def clear_constraint(cell: str, corner: str, kind: str) -> dict:
    """The recovery or removal table of a flip-flop's clear pin to CLK."""
    import time
    t0 = time.time()
    net = (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    log = []
    table = clear.constraint_tables(cell, net, corner, BUILD / "char" / corner / cell / kind, log, kind)
    out = BUILD / "char" / corner / f"{cell}.{kind}.json"
    out.write_text(json.dumps({"table": table, "log": log}))
    return {"json": rel(out), "retries": log, "seconds": round(time.time() - t0, 1)}


def func(cell: str, corner: str) -> dict:
    net = BUILD / "pex" / cell / f"{cell}_c.spice"
    r = functional_check(cell, net.resolve(), corner, BUILD / "func" / cell / corner)
    return {"ok": r.ok, "detail": r.detail, "spice": r.spice, "verilog": r.verilog}


def uniqueness(gds: str) -> dict:
    import time
    from .verify.kitxor import kit_xor
    t0 = time.time()
    r = kit_xor(Path(gds), BUILD / "uniqueness.json")
    return {"cells": r, "equal": sorted(n for n, v in r.items() if v["equal"]), "seconds": round(time.time() - t0, 1)}


def ffbench(dut: str, corner: str) -> dict:
    """One flip-flop at one corner on the comparison bench (lab 2 report)."""
    import time
    from .report.ffcompare import bench
    t0 = time.time()
    r = bench(dut, corner)
    out = BUILD / "ffcompare" / f"{dut}_{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(r, indent=1))
    return {"json": rel(out), "seconds": round(time.time() - t0, 1), "retries": r["log"]}


def lab3(cell: str, what: str) -> dict:
    """Lab 3 measurements of a flip-flop after extraction: 'fmax_<corner>' (highest clock
    it captures at) or 'retention' (the clock stopped 1 ms, high and low, at slow)."""
    import time
    from .char import capture
    t0 = time.time()
    net = (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    work = BUILD / "lab3" / cell / what
    if what.startswith("fmax_"):
        r = {"ghz": round(capture.fmax(cell, net, what[5:], work), 3)}
    else:
        r = {"cases": [dict(capture.clock_stop(cell, net, "slow", level, value, RETENTION_S, work / f"{level}{value}"),
                            clock=level, q=value) for level in (0, 1) for value in (0, 1)], "hold_s": RETENTION_S}
    out = BUILD / "lab3" / f"{cell}_{what}.json"
    out.write_text(json.dumps(r, indent=1))
    return {"json": rel(out), "seconds": round(time.time() - t0, 1)}


RETENTION_S = 1e-3
