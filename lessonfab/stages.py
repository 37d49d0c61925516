"""Worker functions of the main job, one per (cell, step); each returns a small dict."""
import json
from pathlib import Path

from .cells import REGISTRY
from .char import clear, sequential
from .char.characterise import characterise
from .char.corners import CORNERS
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


def drc_batch(names: list) -> dict:
    """DRC of every cell between taps, of tap and fill cells alone, and of the abutment
    array, in one run of the full deck (verify/drcbatch.py); per band as drc() gives it."""
    from .context import abutment_array, between_taps
    from .verify.drcbatch import run_batch
    bands, extra = [], []
    for n in names:
        top, cells, _ = between_taps(n)
        bands.append((f"ctx_{n}", top))
        extra += cells
        if REGISTRY[n].clean_alone:
            alone = REGISTRY[n].make().to_gdstk()
            bands.append((n, alone))
    top, cells, _ = abutment_array()
    bands.append(("abut_array", top))
    extra += cells
    r = run_batch(bands, extra, BUILD / "gds" / "drc_batch.gds", BUILD / "drc" / "batch")
    out = {name: {"errors": sum(v.values()), "by_rule": v, "markers": r.markers[name][:20], "context": name,
                  "batch": "build/drc/batch"} for name, v in r.by_band.items()}
    if r.stray:
        raise RuntimeError(f"DRC markers outside every band: {r.stray[:5]}")
    return {"bands": out, "seconds": round(r.seconds, 1)}


def lvs(gds: str, top: str, netlist: str) -> dict:
    r = run_lvs(Path(gds), Path(netlist), top, BUILD / "lvs" / top)
    return {"match": r.match, "context": top, "seconds": round(r.seconds, 1), "log": rel(r.log),
            "detail": r.detail}


def pex(cell: str) -> dict:
    spec = REGISTRY[cell]
    # the antenna diode: C only. Magic 8.3.629's extresist dies on the dantenna device
    # (SIGSEGV, exit 139, measured); the cell has no wire worth a resistance anyway
    modes = ("c",) if spec.kind == "antenna" else ("c", "rc")
    p = extract(cell, BUILD / "gds" / f"{cell}.gds", spec.cdl, BUILD / "pex" / cell, modes)
    outs = [o for o, _ in spec.outputs]
    ratio = {o: round(double_counting(p, o), 3) for o in outs}
    return {"c_only": rel(p.c_only), "rc": rel(p.rc) if p.rc else None, "rc_over_c_cap": ratio}


def char(cell: str, corner: str) -> dict:
    import time
    t0 = time.time()
    net = BUILD / "pex" / cell / f"{cell}_c.spice"
    if REGISTRY[cell].kind == "latch":
        from .char import latch
        r = latch.characterise(cell, net.resolve(), corner, BUILD / "char" / corner / cell)
    elif REGISTRY[cell].kind == "seq":
        work, log = BUILD / "char" / corner / cell, []
        # leakage per state comes from the static-current bench (stage static, char/static.py)
        r = {"cell": cell, "corner": corner, "kind": "seq", "log": log,
             "clock": sequential.clock_bench(cell, net.resolve(), corner, work / "clock", log)}
        if REGISTRY[cell].clear:   # the clear arc and the leakage in the clear states
            add_clear(r, cell, net.resolve(), corner, work, log)
    elif REGISTRY[cell].kind == "antenna":   # its benches include the kit's diode models themselves
        from .char import antenna
        work, log = BUILD / "char" / corner / cell, []
        # a diode has no arc; its pin is a junction capacitor (char/antenna.py says why)
        r = {"cell": cell, "corner": corner, "arcs": [], "log": log,
             "leakage": antenna.leakage(cell, net.resolve(), corner, work / "leak", log),
             "pin_caps": antenna.pin_cap(cell, net.resolve(), corner, work / "pincap", log)}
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
    leakage in the clear states (recovery/removal are jobs of their own; the other
    states' static current is the static bench's, stage static)."""
    r["clear"] = clear.clear_bench(cell, net, corner, work / "clear", log)
    r["clear_leakage"] = clear.clear_leakage(cell, net, corner, work / "clear_leak", log)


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
    return {"ok": r.ok, "detail": r.detail, "spice": r.spice, "verilog": r.verilog,
            "what": "the Verilog model" if REGISTRY[cell].has_function else "its device check"}


def static(cell: str, corner: str) -> dict:
    """The static-current bench (char/static.py) of one flip-flop at one corner: ours after
    extraction, or a kit flip-flop extracted from the kit's GDS (the same bench for both)."""
    import time
    from .char import static as st
    from .report.ffcompare import netlist
    t0 = time.time()
    log = []
    rows = st.flip_flop(cell, netlist(cell), corner, BUILD / "static" / cell / corner, log, probe=True)
    seconds = round(time.time() - t0, 1)
    out = st.json_path(BUILD, cell, corner)
    out.write_text(json.dumps({"cell": cell, "corner": corner, "rows": rows, "seconds": seconds, "log": log}, indent=1))
    return {"json": rel(out), "seconds": seconds, "retries": log}


def uniqueness(gds: str) -> dict:
    import time
    from .verify.kitxor import kit_xor
    t0 = time.time()
    r = kit_xor(Path(gds), BUILD / "uniqueness.json")
    return {"cells": r, "equal": sorted(n for n, v in r.items() if v["equal"]), "seconds": round(time.time() - t0, 1)}


def ffbench(dut: str, corner: str) -> dict:
    """One flip-flop at one corner on the comparison bench (lab 2 report). The kit's
    cells are measured once per kit and bench version (kit.kit_hash): a result under the
    same key is reused. Ours are read from their characterisation (run it first)."""
    import time
    from .report.ffcompare import bench, bench_sources, from_char
    t0 = time.time()
    out = BUILD / "ffcompare" / f"{dut}_{corner}.json"
    key = None
    if dut not in REGISTRY:
        from .kit import kit_hash
        key = kit_hash(*bench_sources())
        if out.exists() and json.loads(out.read_text()).get("kit_key") == key:
            return {"json": rel(out), "seconds": 0.0, "retries": [], "cached": key}
    r = bench(dut, corner) if key else from_char(dut, corner)
    if key:
        r["kit_key"] = key
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(r, indent=1))
    return {"json": rel(out), "seconds": round(time.time() - t0, 1), "retries": r["log"]}


def lab3(cell: str, what: str) -> dict:
    """Lab 3 measurements of a flip-flop after extraction: 'fmax_<corner>' (highest clock
    it captures at), 'capture250' (the capture pattern at 250 MHz at typ, slow and fast)
    or 'retention' (the clock stopped 1 ms, high and low, at slow)."""
    import time
    from .char import capture
    t0 = time.time()
    net = (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    work = BUILD / "lab3" / cell / what
    if what.startswith("fmax_"):
        r = {"ghz": round(capture.fmax(cell, net, what[5:], work), 3)}
    elif what == "capture250":
        r = {c: [list(e) for e in capture.capture(cell, net, c, CAPTURE_PERIOD_NS, work / c)] for c in CORNERS}
    else:
        r = {"cases": [dict(capture.clock_stop(cell, net, "slow", level, value, RETENTION_S, work / f"{level}{value}"),
                            clock=level, q=value) for level in (0, 1) for value in (0, 1)], "hold_s": RETENTION_S}
    out = BUILD / "lab3" / f"{cell}_{what}.json"
    out.write_text(json.dumps(r, indent=1))
    return {"json": rel(out), "seconds": round(time.time() - t0, 1)}


RETENTION_S = 1e-3


def kitbench(peer: str, corner: str, pin: str) -> dict:
    """A kit cell on the lab 5 bench at one corner (cached per kit version)."""
    import time
    from .report.lab5 import measure_kit
    t0 = time.time()
    r = measure_kit(peer, corner, pin)
    return {"seconds": round(time.time() - t0, 1), "retries": r.get("log", [])}


def chain(kind: str, what: str) -> dict:
    """A configuration-chain block (lab 4): 'drc', 'lvs', 'typ' / 'slow' (load, write and
    read back after extraction) or 'stop' (the clock stopped 1 ms high and 1 ms low at slow).
    Each job draws the block again (deterministic, a second) in its own folder."""
    import time
    from .chain import layout, netlist, sim
    from .chain.plan import CHAINS
    from .flow import signoff
    t0 = time.time()
    ch = CHAINS[kind]
    d = BUILD / "chain" / kind / what
    if what in ("drc", "lvs"):
        gds = layout.write(ch, d / f"{ch.name}.gds")
        _, flat = netlist.write(ch, d)
        if what == "drc":
            r = run_drc(gds, ch.name, d / "run")
            res = {"errors": r.errors, "by_rule": r.by_rule, "markers": r.markers[:20]}
        else:
            r = signoff.lvs(gds, flat, ch.name, d / "run")
            res = {"match": r.match, "detail": r.detail, "log": rel(r.log)}
    else:
        gds = layout.write(ch, d / f"{ch.name}_flat.gds", flat=True)
        hier, _ = netlist.write(ch, d)
        net = sim.netlist(ch, gds, hier, d / "pex").resolve()
        res = sim.clock_stop(ch, net, d / "sim") if what == "stop" else sim.load_and_write(ch, net, what, d / "sim")
    res.update(chain=ch.name, ff=ch.ff, seconds=round(time.time() - t0, 1))
    out = BUILD / "chain" / f"{kind}_{what}.json"
    out.write_text(json.dumps(res, indent=1))
    return res


def latchbench(dut: str, corner: str) -> dict:
    """One latch (ours or the kit's) on the lab 4 comparison bench (report/lab4.py)."""
    from .report.lab4 import bench
    return bench(dut, corner)


def latchcons(cell: str, corner: str, kind: str) -> dict:
    """One kind of constraint table of a latch (setup, hold or pulse) at one corner."""
    import time
    from .char import latch
    t0 = time.time()
    net = (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    log = []
    r = latch.constraints(cell, net, corner, BUILD / "char" / corner / cell / kind, log, kinds=(kind,))
    out = BUILD / "char" / corner / f"{cell}.{kind}.json"
    out.write_text(json.dumps({**r, "log": log}))
    return {"json": rel(out), "retries": log, "seconds": round(time.time() - t0, 1)}


CAPTURE_PERIOD_NS = 4.0     # 250 MHz


def pulse(cell: str, corner: str) -> dict:
    """A flip-flop's clock limits at one corner (char/pulse.py): the widest CLK edge it
    captures with, its least CLK high and low pulse (and clear pulse); where the widest
    edge lies beyond the characterised CLK slews, the clock-to-Q tables' row at that slew
    (the clock bench, one more row) so the Liberty's tables reach its max_transition."""
    import time
    from .char import pulse as pl
    t0 = time.time()
    net = (BUILD / "pex" / cell / f"{cell}_c.spice").resolve()
    work, log = BUILD / "char" / corner / cell / "pulse", []
    r = pl.measure(cell, net, corner, work, log, clear_pin=REGISTRY[cell].clear)
    bound = r["max_clk_slew"]["bound"]
    if bound > max(sequential.clk_slews(cell)):
        r["extra_row"] = sequential.clock_bench(cell, net, corner, work / "clock_row", log, slews=[round(bound, 4)])
    r["log"] = log
    out = BUILD / "char" / corner / f"{cell}.pulse.json"
    out.write_text(json.dumps(r, indent=1))
    return {"json": rel(out), "retries": log, "seconds": round(time.time() - t0, 1)}
