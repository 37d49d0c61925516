"""Input-slew monotonicity of the Liberty's NLDM tables (issue 15).

Every delay and transition table (cell_rise, cell_fall, rise_transition, fall_transition
of every timing group: combinational, three-state enable, clock, clear) runs over the
input slew (index_1). A value that falls with a slower input edge by more than the
bench's noise is a suspect: the benches' time step (ngspice places a fast output edge
between a few time points and the 20-80 % measure interpolates between them) produced
exactly such drops (issue 15: 1 fF columns of the flip-flop and latch benches, up to
10 %, gone at a 1 ps step; char/sequential.py LIGHT_TMAX).

NOISE (relative, per value): the largest difference measured between a production bench
and the same bench at a 1 ps largest step (the fine-step reference): tgff_x1's clock bench
(fast, 3 slews x 2 loads) 0.42 % at 0.0234 pF (10 ps step) and 0.16 % at 1 fF (LIGHT_TMAX
2 ps); nand2_x2 (fast, A, 3 slews, 1 fF) 0.34 %; xor2_x1 (typ, A, 3 slews x 2 loads) 0.51 %;
mux2_x1 (fast, S, 1 fF) 0.40 % at the 2 ps step combinational rows now take (2.2 % at the
former 4 ps: this test found it); sbtbuf_x2's enable arc (fast, 1 fF, 2.507 ns input slew,
20 ps step) 0.67 %, the largest (found by this test too: 0.0849659 ns in the table, 0.0855357
ns at 1 ps). NOISE = 0.7 %, above the largest; two neighbours each off by NOISE: a drop
beyond DROP = 2 x NOISE fails.

Some drops are the cell's own and the fine-step reference reproduces them (measured, issue
15): a gate whose switching threshold lies above VDD/2 (nand2_x2 A at fast: 0.684 V of
1.32 V, DC sweep) switches before its slow falling input reaches 50 %, so its 50 %-50 %
delay into 1 fF falls between 1.263 and 2.507 ns input slew (0.0508 -> 0.0365 ns, at 1 ps
step as at the production step); xor2_x1's X rise transition falls 4 % from 0.0186 to
0.174 ns at 1 fF (typ) at both steps. So a drop beyond DROP in a combinational or
three-state arc of a logic cell, or in a flip-flop's clock arc, is re-simulated with the fine-step reference (reference() below, the same
bench with a 1 ps largest step, those two slews and that load): it passes only when both
table values agree with the reference within NOISE, i.e. the table is what the cell does.
A drop in any other table (clear, latch: benches without that reference here) fails.
"""
import re
from pathlib import Path

NOISE = 0.007
DROP = 2 * NOISE
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REFERENCE_TYPES = ("combinational", "three_state_enable")
REFERENCE_TMAX = "1p"


def tables(text: str) -> list:
    """Every delay/transition table over input slew: dicts with cell, pin, related, type,
    when, table, index_1, index_2, rows."""
    out = []
    for cm in re.finditer(r"\n  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        for pm in re.finditer(r"\n    pin \((\w+)\) \{(.*?)\n    \}", cm.group(2), re.S):
            for tm in re.finditer(r"\n      timing \(\) \{(.*?)\n      \}", pm.group(2), re.S):
                body = tm.group(1)
                typ = re.search(r"timing_type : (\w+)", body).group(1)
                when = re.search(r'when : "([^"]*)"', body)
                rel = re.search(r'related_pin : "(\w+)"', body).group(1)
                for t in re.finditer(r"\n        (\w+) \((\w+)\) \{(.*?)\n        \}", body, re.S):
                    if t.group(1) not in TABLES:
                        continue
                    b = t.group(3)
                    idx = b if "index_1" in b else re.search(
                        rf"lu_table_template \({t.group(2)}\) \{{(.*?)\}}", text, re.S).group(1)
                    i1 = [float(x) for x in re.search(r'index_1 \("([^"]+)"\)', idx).group(1).split(",")]
                    m2 = re.search(r'index_2 \("([^"]+)"\)', idx)
                    rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', b.split("values", 1)[1])]
                    out.append({"cell": cm.group(1), "pin": pm.group(1), "related": rel, "type": typ,
                                "when": when.group(1) if when else None, "table": t.group(1), "index_1": i1,
                                "index_2": [float(x) for x in m2.group(1).split(",")] if m2 else [None],
                                "rows": rows})
    return out


def drops(text: str, drop: float = DROP) -> list:
    """Every value that falls with the next slower input slew by more than drop (relative):
    (table dict, i, j, value at slew i-1, value at slew i)."""
    out = []
    for t in tables(text):
        rows = t["rows"]
        for i in range(1, len(rows)):
            for j in range(len(rows[i])):
                a, b = rows[i - 1][j], rows[i][j]
                if b < a - drop * abs(a):
                    out.append((t, i, j, a, b))
    return out


def describe(d) -> str:
    t, i, j, a, b = d
    return (f"{t['cell']} {t['related']}->{t['pin']} {t['type']}{' when ' + t['when'] if t['when'] else ''} "
            f"{t['table']}: {a:.6g} -> {b:.6g} ns from slew {t['index_1'][i - 1]} to {t['index_1'][i]} ns "
            f"at load {t['index_2'][j]} pF ({(a - b) / a * 100:.1f} %)")


def reference(d, corner: str, build: Path, work: Path) -> tuple:
    """The two table values of a drop re-simulated by their own bench with a 1 ps largest
    step: (value at the faster slew, value at the slower one), ns."""
    from ..cells import REGISTRY
    from ..char import characterise as ch, tristate
    from ..char.arcs import arcs
    from ..char.corners import CORNERS
    t, i, j, _, _ = d
    cell = t["cell"]
    net = (build / "pex" / cell / f"{cell}_c.spice").resolve()
    slews, loads = (t["index_1"][i - 1], t["index_1"][i]), (t["index_2"][j],)
    from ..char import sequential as sq
    keep = ch.row_tmax, tristate.row_tmax, sq.TMAX, sq.LIGHT_TMAX, sq.LONG_TMAX
    ch.row_tmax = tristate.row_tmax = lambda s, loaded=False: REFERENCE_TMAX
    sq.TMAX = sq.LIGHT_TMAX = sq.LONG_TMAX = REFERENCE_TMAX
    try:
        log = []
        if t["type"] == "rising_edge":   # a flip-flop's clock bench
            r = sq.clock_bench(cell, net, corner, work, log, slews=slews, loads=loads)
            vals = [r[t["table"]][k][0] for k in (0, 1)]
        elif t["type"] == "three_state_enable":
            r = tristate.measure_tristate(cell, net, CORNERS[corner], work, log, slews=slews, loads=loads)["enable"]
            vals = [r[t["table"]][k][0] for k in (0, 1)]
        else:
            mine = [a for a in arcs(REGISTRY[cell]) if a.pin == t["related"] and a.out == t["pin"]
                    and (t["when"] is None or a.when == t["when"])]
            res = [ch.measure_arc(cell, net, CORNERS[corner], a, work / f"arc{n}", log, slews=slews, loads=loads)
                   for n, a in enumerate(mine)]
            vals = [max(r[t["table"]][k][0] for r in res) for k in (0, 1)]   # unconditional: the worse sense
    finally:
        ch.row_tmax, tristate.row_tmax, sq.TMAX, sq.LIGHT_TMAX, sq.LONG_TMAX = keep
    return tuple(vals)


def has_reference(t: dict) -> bool:
    """Tables of a logic cell's arcs (char/characterise.py, char/tristate.py) and of a
    flip-flop's clock arc (char/sequential.py clock_bench) have the fine-step reference; a
    latch's and the clear arc's do not."""
    from ..cells import REGISTRY
    kind = REGISTRY[t["cell"]].kind
    return (t["type"] in REFERENCE_TYPES and kind == "logic") or (t["type"] == "rising_edge" and kind == "seq")


def check(text: str, corner: str, build: Path, work: Path, select=None) -> list:
    """Messages for every drop beyond DROP that is not the cell's own (see the module's doc);
    select(table) -> bool limits it to some tables."""
    bad = []
    for n, d in enumerate(x for x in drops(text) if select is None or select(x[0])):
        t, _, _, a, b = d
        if not has_reference(t):
            bad.append(describe(d) + ": no fine-step reference for this bench")
            continue
        ra, rb = reference(d, corner, build, work / f"d{n}")
        if abs(ra - a) > NOISE * ra or abs(rb - b) > NOISE * rb:
            bad.append(describe(d) + f": the 1 ps reference gives {ra:.6g} -> {rb:.6g} ns")
    return bad
