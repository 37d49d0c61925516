"""Static current of sequential cells, each state reached as operation reaches it.

A flip-flop's (CLK, D, Q) state, or a latch's (EN, D, Q) state, is not a DC point: a
node left floating keeps whatever the last edges left on it. So every state is reached
by a capture sequence: the opposite value is stored first, D moves to the value a few
ns (D_LEAD) before the capturing edge, D then moves to its final value a few ns after
(while CLK is high, or after it falls: both variants for the clock-low states), and
the cell is held. The supply current is averaged over a window ending HOLDS after the
last edge (1 us and 100 us). Holding D at its final value from t = 0 instead lets a
floating node start at its DC level and under-reports a TSPC master 100x (recipes.md).

One ngspice run per cell and corner: every state and variant is its own instance with
its own VDD source (current in nA from that pin) and its own input sources (power in
pW from all of them, so current flowing out of D or CLK is counted too). Q (and QN) is
read at every hold point: a state that was not kept is reported, never averaged. With
probe=True every internal node is read too, and those between 0.2 V and VDD - 0.2 V
(the usual culprits) are named in each row.

Entry points: flip_flop() for the registry's flip-flops (spec.seq = (clock, data,
output)); latch() for a level-sensitive latch (transparent while its enable is 1).
"""
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .corners import CORNERS
from .edges import waveform
from .spice import cdl_as_spice, models, render, run_with_retry

HOLDS = (1e-6, 100e-6)   # s after the last edge
WINDOW = 0.1             # average over the last 10 % before each hold point
D_LEAD = 2e-9            # D settles this long before the capturing edge
PHASE = 4e-9             # time between successive events of a sequence
SLEW = 0.05e-9           # 20-80 % of every edge
LOAD = 5e-15             # on every output
MID = 0.2                # a node further than this (V) from both rails is "mid-rail"
KEEP = 0.1               # an output within 10 % of VDD of its value holds its state
INACTIVE_HIGH = ("RESET_B", "SET_B")   # the kit cells' asynchronous controls, held off


@dataclass(frozen=True)
class Seq:
    """What the bench needs to know of a cell: its clock (or enable), data and
    outputs (QN optional), flip-flop (rising edge) or latch (transparent while 1),
    and any other input held at a level."""
    cell: str
    clock: str
    data: str
    q: str
    qn: str | None = None
    latch: bool = False
    ties: tuple = ()          # ((pin, 0 | 1), ...)


@dataclass
class _Inst:
    k: int
    state: tuple              # (clock, data, q) final levels
    variant: str
    nodes: dict
    sources: list             # [(name, node, pwl, level at the holds)]
    loads: list               # output nodes
    meas: list = field(default_factory=list)


def _ports(netlist_text: str, cell: str) -> list:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.I | re.M)
    if not m:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return m.group(1).split()


def internal_nodes(netlist_text: str, cell: str) -> list:
    """Nodes of the subcircuit's devices that are not ports (the probe candidates)."""
    ports = set(_ports(netlist_text, cell))
    inside, out = False, []
    for line in netlist_text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = f[1] == cell
            continue
        if f[0].lower() == ".ends":
            inside = False
            continue
        if inside and f[0][0] in "MmXx" and len(f) > 5:
            for n in f[1:5]:
                if n not in ports and n not in out:
                    out.append(n)
    return out


def _sequence(seq: Seq, state: tuple, variant: str, v: float):
    """Edges of the clock and data sources reaching state = (c, d, q); returns
    (clock pwl, data pwl, time of the last edge)."""
    c, d, q = state
    t = PHASE
    clk, dat = [], []
    if not seq.latch:
        # edge 1 stores !q (D = !q from t = 0); D -> q D_LEAD before edge 2, which stores q
        clk += [(t, SLEW, v), (t + PHASE, SLEW, 0.0)]
        e2 = t + 2.5 * PHASE
        dat.append((e2 - D_LEAD, SLEW, q * v))
        clk.append((e2, SLEW, v))
        last = e2
        if c == 1:
            if d != q:
                dat.append((e2 + PHASE / 2, SLEW, d * v))
                last = e2 + PHASE / 2
        else:
            fall = e2 + PHASE
            clk.append((fall, SLEW, 0.0))
            last = fall
            if d != q:
                td = fall - PHASE / 2 if variant == "d_high" else fall + PHASE / 2
                dat.append((td, SLEW, d * v))
                last = max(last, td)
        return waveform(clk, 0.0, 12), waveform(dat, (1 - q) * v, 12), last
    # latch: transparent with D = !q, D -> q while transparent, then (c = 0) the enable
    # falls D_LEAD after D moved and D goes to its final value after
    clk.append((t, SLEW, v))
    td = t + PHASE
    dat.append((td, SLEW, q * v))
    last = td
    if c == 0:
        fall = td + D_LEAD
        clk.append((fall, SLEW, 0.0))
        last = fall
        if d != q:
            dat.append((fall + PHASE / 2, SLEW, d * v))
            last = fall + PHASE / 2
    return waveform(clk, 0.0, 12), waveform(dat, (1 - q) * v, 12), last


def states(seq: Seq) -> list:
    """[(state, variant)]: every (clock, data, q) the cell can hold, with the clock-low
    states of a flip-flop reached twice (D moving while CLK is still high, or after it
    fell); a transparent latch only holds q = d."""
    out = []
    for q in (0, 1):
        for c in (0, 1):
            for d in (0, 1):
                if seq.latch and c == 1 and d != q:
                    continue
                if not seq.latch and c == 0 and d != q:
                    out += [((c, d, q), "d_high"), ((c, d, q), "d_low")]
                else:
                    out.append(((c, d, q), "-"))
    return out


def _netlist_line(path: Path) -> str:
    text = Path(path).read_text()
    return cdl_as_spice(text) if Path(path).suffix == ".cdl" else f".include {Path(path).resolve()}"


def run(seq: Seq, netlist: Path, corner_name: str, work: Path, log: list | None = None,
        probe: bool = False, holds: tuple = HOLDS) -> list:
    """One row per (state, variant): the VDD pin's current (nA) and the power of all
    sources (pW) at each hold, whether Q (and QN) kept their values, and with probe the
    internal nodes sitting mid-rail at the last hold."""
    corner = CORNERS[corner_name]
    v = corner.vdd
    text = Path(netlist).read_text()
    ports = _ports(text, seq.cell)
    inner = internal_nodes(text, seq.cell) if probe else []
    ties = dict(seq.ties)
    for p in ports:
        if p in INACTIVE_HIGH:
            ties.setdefault(p, 1)
    insts = []
    for k, (state, variant) in enumerate(states(seq)):
        nodes = {p: f"x{k}_{p}" for p in ports}
        nodes.update({"VDD": f"vdd{k}", "VSS": "vss", seq.clock: f"c{k}", seq.data: f"d{k}", seq.q: f"q{k}"})
        if seq.qn:
            nodes[seq.qn] = f"qn{k}"
        clk, dat, last = _sequence(seq, state, variant, v)
        c, d, q = state
        # (name, node, value, level at the hold points in V): input power is level x current
        sources = [(f"C{k}", f"c{k}", f"PWL({clk})", c * v), (f"D{k}", f"d{k}", f"PWL({dat})", d * v)]
        sources += [(f"T{k}_{p}", nodes[p], f"{lvl * v}", lvl * v) for p, lvl in ties.items() if p in nodes]
        inst = _Inst(k, state, variant, nodes, sources, [nodes[seq.q]] + ([nodes[seq.qn]] if seq.qn else []))
        for h, hold in enumerate(holds):
            t1 = last + hold
            t0 = t1 - WINDOW * hold
            inst.meas.append(f"i{h}_{k} avg i(VDD{k}) from={t0:.6e} to={t1:.6e}")
            for s, _, _, _ in sources:
                inst.meas.append(f"p{h}_{k}_{s.lower()} avg i(V{s}) from={t0:.6e} to={t1:.6e}")
            inst.meas.append(f"q{h}_{k} find v(q{k}) at={t1:.6e}")
            if seq.qn:
                inst.meas.append(f"qn{h}_{k} find v(qn{k}) at={t1:.6e}")
        for j, n in enumerate(inner):
            inst.meas.append(f"n{j}_{k} find v(xdut{k}.{n.lower()}) at={last + holds[-1]:.6e}")
        inst.last = last
        insts.append(inst)
    tstop = max(i.last for i in insts) + max(holds)
    deck = render("static.sp.j2", cell=seq.cell, corner=corner, models=models(corner), netlist=_netlist_line(netlist),
                  ports=ports, insts=insts, load=LOAD, tstop=f"{tstop:.6e}", tmax=f"{min(holds) * WINDOW / 4:.3e}")
    m = run_with_retry(lambda shift: deck, Path(work), log)
    rows = []
    for inst in insts:
        c, d, q = inst.state
        k = inst.k
        row = {"state": {seq.clock: c, seq.data: d, seq.q: q}, "variant": inst.variant,
               "when": " & ".join(n if b else f"!{n}" for n, b in ((seq.clock, c), (seq.data, d), (seq.q, q))),
               "holds_s": list(holds), "current_na": [], "power_pw": [], "kept": []}
        for h in range(len(holds)):
            i = m.get(f"i{h}_{k}")
            if i is None:
                raise RuntimeError(f"{seq.cell} {corner_name} static current {row['when']}: measure failed; "
                                   f"see {work}/ngspice.log")
            row["current_na"].append(-i * 1e9)
            inputs = sum(-(m.get(f"p{h}_{k}_{s.lower()}") or 0.0) * lvl for s, _, _, lvl in inst.sources)
            row["power_pw"].append((inputs - i * v) * 1e12)
            qv, qnv = m.get(f"q{h}_{k}"), m.get(f"qn{h}_{k}") if seq.qn else None
            ok = qv is not None and abs(qv - q * v) <= KEEP * v
            if seq.qn:
                ok = ok and qnv is not None and abs(qnv - (1 - q) * v) <= KEEP * v
            row["kept"].append(ok)
        if inner:
            row["mid_rail"] = {n: round(m[f"n{j}_{k}"], 3) for j, n in enumerate(inner)
                               if m.get(f"n{j}_{k}") is not None and MID < m[f"n{j}_{k}"] < v - MID}
        rows.append(row)
    return rows


def flip_flop(cell: str, netlist: Path, corner_name: str, work: Path, log: list | None = None,
              probe: bool = False, holds: tuple = HOLDS) -> list:
    """A registry flip-flop (spec.seq) or a kit flip-flop (ports CLK, D, Q)."""
    from ..cells import REGISTRY
    clk, d, q = REGISTRY[cell].seq if cell in REGISTRY else ("CLK", "D", "Q")
    return run(Seq(cell, clk, d, q), netlist, corner_name, work, log, probe, holds)


def latch(cell: str, netlist: Path, corner_name: str, work: Path, enable: str = "WE", data: str = "D",
          q: str = "Q", qn: str | None = "QN", log: list | None = None, probe: bool = False,
          holds: tuple = HOLDS, ties: tuple = ()) -> list:
    """A latch transparent while enable = 1 (e.g. cfglat_x1: WE, D, Q, QN)."""
    return run(Seq(cell, enable, data, q, qn, latch=True, ties=ties), netlist, corner_name, work, log,
               probe, holds)


def json_path(build: Path, cell: str, corner: str) -> Path:
    """Where the main job keeps one cell's bench at one corner (stage static)."""
    d = Path(build) / "static"
    d.mkdir(parents=True, exist_ok=True)
    return d / f"{cell}_{corner}.json"


def load(build: Path, cell: str, corner: str) -> list:
    """The rows the main job measured (FileNotFoundError naming the file if it did not)."""
    return json.loads((Path(build) / "static" / f"{cell}_{corner}.json").read_text())["rows"]


def worst(rows: list) -> dict:
    """Per state ("when"), the worst of its variants and holds: {when: (nA, pW, kept)}."""
    out = {}
    for r in rows:
        na, pw, kept = max(r["current_na"]), max(r["power_pw"]), all(r["kept"])
        a = out.get(r["when"])
        out[r["when"]] = (na, pw, kept) if a is None else (max(a[0], na), max(a[1], pw), a[2] and kept)
    return out


def liberty_states(rows: list) -> list:
    """leakage_power per state for the Liberty: power (pW) at the longest hold, the worst
    variant; [{"when", "power_pw", "current_na", "kept"}]."""
    out = {}
    for r in rows:
        cur = {"when": r["when"], "power_pw": r["power_pw"][-1], "current_na": r["current_na"][-1],
               "kept": all(r["kept"])}
        a = out.get(r["when"])
        if a is None or cur["power_pw"] > a["power_pw"]:
            cur["kept"] = cur["kept"] and (a is None or a["kept"])
            out[r["when"]] = cur
        else:
            a["kept"] = a["kept"] and cur["kept"]
    return list(out.values())
