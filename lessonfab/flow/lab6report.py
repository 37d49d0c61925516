"""reports/lab6.md: each lab 6 design, flow A (the kit's cells on the stock platform)
beside flow B (our library on our platform): area, cells by type, wire length, slack
and TNS at typ and slow, power with the simulated activity, run time per stage, and the
ratios B/A beside the published anchor (reported, not pass-marked). Where a ratio is
above our goal the report says where the area goes: area by cell class and by cell type
beside the kit's mapping.

Also a provider of reports/unmet.md (targets()): the goal for the ratios, read from the
full run's build/lab6/result.json ("not measured" until `make lab6` has run)."""
import json
import re
from pathlib import Path

from .platform import BUILD, ROOT

OUT = ROOT / "reports" / "lab6.md"
RESULT = BUILD / "lab6" / "result.json"
CASES = ROOT / "tests" / "cases" / "lab6"
SOURCE = "issue 16"
# the published anchor for the same kind of comparison, and our goal (issue 16)
ANCHOR = "ETH's EZ130 8-track library on SG13G2, 8x8 MVM block"
ANCHOR_AREA, ANCHOR_ENERGY = 0.65, 0.61
GOAL_AREA, GOAL_ENERGY = 0.65, 0.61

CLASSES = ("flip-flops", "latches", "multiplexers", "tri-state drivers", "inverters and buffers", "gates", "ties",
           "taps")


def cell_class(name: str) -> str:
    """The function class of a kit cell or of ours, for area by class."""
    n = re.sub(r"^sg13g2_", "", name)
    for pat, cls in ((r"^tap$", "taps"), (r"^(s?df|tgff|tspc|lrff)", "flip-flops"), (r"^(dl|cfglat)", "latches"),
                     (r"mux", "multiplexers"), (r"^(ebufn|einv|sbtbuf)", "tri-state drivers"),
                     (r"^(inv|buf|clkbuf|clkinv|dlygate)", "inverters and buffers"), (r"^tie", "ties")):
        if re.search(pat, n):
            return cls
    return "gates"


def _get(r, *keys):
    for k in keys:
        if r is None or not isinstance(r, dict) or k not in r:
            return None
        r = r[k]
    return r


def ratios(a: dict | None, b: dict | None) -> tuple:
    """(area B/A, energy B/A) of one design, None where not measured. Area: placed cells
    without fill and decap, our taps included. Energy: total power at the same clock over
    the same testbench run, so the ratio of energies is the ratio of powers."""
    area = energy = None
    ca, cb = _get(a, "route", "cell_area_um2"), _get(b, "route", "cell_area_um2")
    if ca and cb is not None:
        area = cb / ca
    pa, pb = _get(a, "power", "total_w"), _get(b, "power", "total_w")
    if pa and pb is not None and _get(a, "period_ns") == _get(b, "period_ns"):
        energy = pb / pa
    return area, energy


def _f(x, fmt="{:.2f}"):
    return "-" if x is None else fmt.format(x)


def rows(a: dict | None, b: dict | None) -> list:
    out = []

    def line(label, keys, fmt="{:.2f}", scale=1.0, ratio=True):
        va, vb = _get(a, *keys), _get(b, *keys)
        va = None if va is None else va * scale
        vb = None if vb is None else vb * scale
        r = f"{vb / va:.2f}" if ratio and va and vb is not None else "-"
        out.append(f"| {label} | {_f(va, fmt)} | {_f(vb, fmt)} | {r} |")
    line("synthesised cell area um^2", ("synth", "cell_area_um2"))
    line("placed logic cell area um^2 (no tap, fill, decap)", ("route", "logic_area_um2"))
    line("taps placed", ("route", "taps"), "{:.0f}", ratio=False)
    line("tap area um^2", ("route", "tap_area_um2"), ratio=False)
    line("**placed cell area um^2 (taps included, no fill, decap)**", ("route", "cell_area_um2"))
    line("core area um^2", ("route", "core_area_um2"))
    line("logic cells placed", ("route", "n_logic"), "{:.0f}")
    line("wire length um", ("route", "wirelength_um"), "{:.0f}")
    for c in ("typ", "slow"):
        line(f"worst setup slack ns ({c})", ("sta", c, "setup_ws"), "{:.3f}", ratio=False)
        line(f"setup TNS ns ({c})", ("sta", c, "setup_tns"), "{:.3f}", ratio=False)
        line(f"worst hold slack ns ({c})", ("sta", c, "hold_ws"), "{:.3f}", ratio=False)
        line(f"hold TNS ns ({c})", ("sta", c, "hold_tns"), "{:.3f}", ratio=False)
    line("unconstrained endpoints (typ)", ("sta", "typ", "n_unconstrained"), "{:.0f}", ratio=False)
    line("**power, total uW (typ)**", ("power", "total_w"), "{:.2f}", 1e6)
    line("energy per clock cycle pJ", ("power", "pj_per_cycle"), "{:.3f}")
    line("power, internal uW", ("power", "internal_w"), "{:.2f}", 1e6)
    line("power, switching uW", ("power", "switching_w"), "{:.2f}", 1e6)
    line("power, leakage uW", ("power", "leakage_w"), "{:.4f}", 1e6)
    for g in ("sequential", "combinational", "clock"):
        line(f"power, {g} group uW", ("power", "groups_w", g), "{:.2f}", 1e6)
    line("pins without VCD activity", ("power", "unannotated_pins"), "{:.0f}", ratio=False)
    return out


def _derive(r: dict | None, areas: dict) -> dict | None:
    """Figures the table shows that the result holds only in parts."""
    if r is None:
        return None
    r = json.loads(json.dumps(r))
    if "route" in r:
        r["route"]["n_logic"] = sum(r["route"]["logic_cells"].values())
    for s in r.get("sta", {}).values():
        s["n_unconstrained"] = len(s.get("unconstrained_endpoints", []))
    if "power" in r:
        r["power"]["pj_per_cycle"] = r["power"]["total_w"] * r["period_ns"] * 1e-9 * 1e12
    return r


def by_class(a: dict | None, b: dict | None, areas: dict) -> list:
    """Area by function class of the placed cells (taps included), flow A beside flow B,
    largest excess first."""
    def sums(r, flow):
        out = {c: [0, 0.0] for c in CLASSES}
        cells = dict(_get(r, "route", "logic_cells") or {})
        if _get(r, "route", "taps"):
            cells["tap"] = r["route"]["taps"]
        for m, n in cells.items():
            c = cell_class(m)
            out[c][0] += n
            out[c][1] += n * areas[flow].get(m, 0.0)
        return out
    sa, sb = sums(a, "A"), sums(b, "B")
    order = sorted(CLASSES, key=lambda c: -(sb[c][1] - sa[c][1]))
    lines = ["| class | flow A cells | flow A um^2 | flow B cells | flow B um^2 | B - A um^2 |",
             "|---|---|---|---|---|---|"]
    for c in order:
        if sa[c][0] or sb[c][0]:
            lines.append(f"| {c} | {sa[c][0]} | {sa[c][1]:.1f} | {sb[c][0]} | {sb[c][1]:.1f} | "
                         f"{sb[c][1] - sa[c][1]:+.1f} |")
    ta, tb = sum(v[1] for v in sa.values()), sum(v[1] for v in sb.values())
    lines.append(f"| total | {sum(v[0] for v in sa.values())} | {ta:.1f} | {sum(v[0] for v in sb.values())} | "
                 f"{tb:.1f} | {tb - ta:+.1f} |")
    return lines, [(c, sb[c][1] - sa[c][1]) for c in order]


def by_type(a: dict | None, b: dict | None, areas: dict) -> list:
    """Placed logic cells by type, each flow's own, largest area first; ours with their
    kit peer and the two areas' ratio."""
    from ..cells import REGISTRY

    def listing(r, flow):
        cells = dict(_get(r, "route", "logic_cells") or {})
        if _get(r, "route", "taps"):
            cells["tap"] = r["route"]["taps"]
        synth = _get(r, "synth", "cells") or {}
        return sorted(((m, synth.get(m, 0), n, n * areas[flow].get(m, 0.0)) for m, n in cells.items()),
                      key=lambda t: (-t[3], t[0]))
    la, lb = listing(a, "A"), listing(b, "B")
    lines = ["| flow A cell | synth | placed | um^2 | flow B cell | kit peer (area ratio) | synth | placed | um^2 |",
             "|---|---|---|---|---|---|---|---|---|"]
    for k in range(max(len(la), len(lb))):
        x = la[k] if k < len(la) else None
        y = lb[k] if k < len(lb) else None
        left = f"{x[0]} | {x[1]} | {x[2]} | {x[3]:.1f}" if x else " | | | "
        if y:
            peer = getattr(REGISTRY.get(y[0]), "kit_peer", None)
            pa = areas["A"].get(peer) if peer else None
            ratio = f"{peer} ({areas['B'][y[0]] / pa:.2f}x)" if pa else (peer or "-")
            right = f"{y[0]} | {ratio} | {y[1]} | {y[2]} | {y[3]:.1f}"
        else:
            right = " | | | | "
        lines.append(f"| {left} | {right} |")
    return lines


def stage_times(a: dict | None, b: dict | None) -> list:
    names = []
    for r in (a, b):
        for k in list((r or {}).get("stage_seconds", {})) + list((r or {}).get("seconds", {})):
            if k not in names:
                names.append(k)
    lines = ["| stage | flow A s | flow B s |", "|---|---|---|"]
    for k in names:
        va = _get(a, "stage_seconds", k) if _get(a, "stage_seconds", k) is not None else _get(a, "seconds", k)
        vb = _get(b, "stage_seconds", k) if _get(b, "stage_seconds", k) is not None else _get(b, "seconds", k)
        lines.append(f"| {'ORFS ' if k in ('synth', 'floorplan', 'place', 'cts', 'route', 'finish') else ''}{k} | "
                     f"{_f(va, '{:.1f}')} | {_f(vb, '{:.1f}')} |")
    lines.append(f"| total | {_f(_total(a), '{:.0f}')} | {_f(_total(b), '{:.0f}')} |")
    return lines


def _total(r):
    if not r:
        return None
    return sum(r.get("stage_seconds", {}).values()) + sum(r.get("seconds", {}).values())


def lib_areas() -> dict:
    from .lab6 import corner_lib, lib_cells
    return {f: lib_cells(corner_lib(f, "typ").read_text()) for f in ("A", "B")}


def verdict(x, goal) -> str:
    return "not measured" if x is None else ("met" if x <= goal else "above")


def write(results: dict, ci: bool = False, out: Path | None = None) -> Path:
    from .lab6 import non_static_flip_flops
    out = out or OUT
    areas = lib_areas()
    dyn = non_static_flip_flops()
    names = sorted({k.split("/")[0] for k in results if "/" in k})
    run = results.get("run", {})
    lines = ["# Lab 6: each design through the kit's cells (flow A) and ours (flow B)", "",
             "Generated by `make lab6` (lessonfab/flow/lab6.py, lab6report.py); do not edit. "
             "Flow A: Yosys and ORFS on the stock ihp-sg13g2 platform with sg13g2_stdcell alone. Flow B: Yosys "
             "(logic through abc on our typ Liberty, flip-flops through dfflibmap onto the static ones: "
             f"{' and '.join(dyn)} dont_use) and ORFS on our platform (site lf_core, 3.36 um rows, taps at the derived "
             "pitch) with our library alone; the tile's configuration and routing cells are instantiated through "
             "its wrappers (flow A: the kit's dlhq_1 + inv_1 per configuration bit, ebufn_2 for the switch box, "
             "multiplexers left to synthesis). Both flows get the same Verilog, the same SDC and the same "
             "testbench; every synthesised and every routed netlist runs that testbench in Icarus.", "",
             "- **Clock**: each design's stated period (below; the tile's clk and cfg_clk both at it), inputs and "
             "outputs constrained at a stated fraction of it; OpenSTA on the routed netlist with its SPEF, each "
             "flow's own Liberty at typ (1.20 V, 25 C) and slow (1.08 V, 125 C). Reported, not pass-marked.",
             "- **Power and activity**: OpenSTA `report_power` at typ on the routed netlist and its SPEF, switching "
             "activity read from the VCD of that netlist's own testbench run (no default activity: the pins left "
             "without VCD activity are counted in the table). Both flows run the same testbench for the same "
             "time at the same clock, so energy B/A equals power B/A.",
             "- **Area**: the placed standard cells without fill and decap, our taps included: our cells are "
             "tapless and a tap holds the well and substrate ties each kit cell carries inside. The core is sized "
             "by the same CORE_UTILIZATION in both flows.", ""]
    if not ci and out != OUT:
        lines += ["**A run of chosen designs** (`make lab6 DESIGNS=...`); the reference run of every design is "
                  "reports/lab6.md.", ""]
    if ci:
        lines += ["**This is CI's share** (`python -m lessonfab.flow.lab6 --ci`, tests/test_lab6.py): flow B of "
                  "the tile with sign-off and both syntheses of gcd. `make lab6` runs both flows of every design "
                  "to the end and writes reports/lab6.md.", ""]
    summary = ["## B/A beside the anchor", "",
               "| design | clock ns | synthesised area B/A | **placed area B/A** (taps included) | **energy B/A** | "
               "goal (<= {:.2f}x area, <= {:.2f}x energy) |".format(GOAL_AREA, GOAL_ENERGY), "|---|---|---|---|---|---|"]

    def x(v):
        return "-" if v is None else f"{v:.2f}x"
    for n in names:
        a, b = results.get(f"{n}/A"), results.get(f"{n}/B")
        ar, er = ratios(a, b)
        sa, sb = _get(a, "synth", "cell_area_um2"), _get(b, "synth", "cell_area_um2")
        period = (a or b or results[f"{n}/rtl"])["period_ns"]
        summary.append(f"| {n} | {period} | {x(sb / sa if sa and sb is not None else None)} | {x(ar)} | {x(er)} | "
                       f"area {verdict(ar, GOAL_AREA)}, energy {verdict(er, GOAL_ENERGY)} |")
    summary += [f"| anchor: {ANCHOR} (published) | - | - | {ANCHOR_AREA:.2f}x | {ANCHOR_ENERGY:.2f}x | - |", "",
                "A ratio above the goal is a row of reports/unmet.md (lessonfab/flow/lab6report.py targets()).", ""]
    lines += summary
    for n in names:
        a, b = results.get(f"{n}/A"), results.get(f"{n}/B")
        da, db = _derive(a, areas), _derive(b, areas)
        period = (a or b or results[f"{n}/rtl"])["period_ns"]
        io = (a or b or {}).get("io_fraction")
        lines += [f"## {n}: clock {period} ns" + (f", input and output delay {io:g} x period" if io else ""), "",
                  "| quantity | flow A (kit) | flow B (ours) | B/A |", "|---|---|---|---|"] + rows(da, db) + [""]
        sims = [f"RTL: {results[f'{n}/rtl']['sim']['detail']}"] if f"{n}/rtl" in results else []
        for tag, r in (("A", a), ("B", b)):
            for k, label in (("synth", "synthesised"), ("route", "routed")):
                if r and k in r:
                    sims.append(f"flow {tag} {label}: {r[k]['sim']['detail']}")
        if b and "drc" in b:
            sims.append(f"flow B sign-off: kit DRC (full deck, no density) {b['drc']['errors']} errors, kit LVS "
                        f"{'match' if b['lvs']['match'] else 'MISMATCH'}")
        for tag, r in (("A", a), ("B", b)):
            if _get(r, "route", "route_drc_errors") is not None:
                sims.append(f"flow {tag} router DRC errors: {r['route']['route_drc_errors']}")
        lines += ["Testbench and sign-off: " + "; ".join(sims) + ".", ""]
        unc = _get(db, "sta", "typ", "unconstrained_endpoints") or _get(da, "sta", "typ", "unconstrained_endpoints")
        if unc:
            lines += [f"Unconstrained endpoints ({len(unc)}, e.g. {unc[0]}): the configuration latches' D, written "
                      "by cfg_we with cfg_clk stopped (a static configuration write, checked by the testbench, not "
                      "timed by the SDC)." if all(".lat" in u for u in unc) else
                      f"Unconstrained endpoints: {', '.join(unc[:6])}", ""]
        if a and b and "route" in a and "route" in b:
            ar, er = ratios(a, b)
            cls, diff = by_class(a, b, areas)
            lines += ["Area by cell class (placed, taps included), largest excess of flow B first:", ""] + cls + [""]
            if ar is not None and ar > GOAL_AREA:
                top = [f"{c} ({d:+.0f} um^2)" for c, d in diff if d > 0][:3]
                lines += [f"Area B/A {ar:.2f}x is above the goal {GOAL_AREA:.2f}x; most of the excess: "
                          + (", ".join(top) if top else "none by class") + ". Each cell of ours beside its kit "
                          "peer is in the table below (area ratio of the two cells).", ""]
            if er is not None and er > GOAL_ENERGY:
                ga, gb = _get(a, "power", "groups_w") or {}, _get(b, "power", "groups_w") or {}
                parts = [f"{g} {gb.get(g, 0) * 1e6:.1f} vs {ga.get(g, 0) * 1e6:.1f} uW" for g in
                         ("sequential", "combinational", "clock")]
                lines += [f"Energy B/A {er:.2f}x is above the goal {GOAL_ENERGY:.2f}x; by group (B vs A): "
                          + ", ".join(parts) + ".", ""]
        lines += ["Placed cells by type (synth: in the synthesised netlist; placed: after repair, CTS and ties):",
                  ""] + by_type(a, b, areas) + [""]
        lines += ["Run time per stage (wall, s):", ""] + stage_times(a, b) + [""]
    if run:
        lines += [f"Whole run: {run['wall_s'] / 60:.1f} min wall, {run['cpu_s'] / 60:.1f} CPU-min, ORFS and DRC on "
                  f"{run['cores']} cores of a shared machine; verdict {'PASS' if run['ok'] else 'FAIL'}"
                  + ("" if run["ok"] else ": " + "; ".join(run["failed"])) + ".", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def targets() -> list:
    """Issue 16's goal for each design of tests/cases/lab6: area and energy of flow B over
    flow A, from the full run (build/lab6/result.json)."""
    from ..report.unmet import Target
    names = sorted(p.name for p in CASES.iterdir() if (p / "design.json").exists())
    res = json.loads(RESULT.read_text()) if RESULT.exists() else {}
    out = []
    for n in names:
        a, b = res.get(f"{n}/A"), res.get(f"{n}/B")
        ar, er = ratios(a, b)
        why = "not measured (make lab6)" if not res else "not measured"
        out.append(Target(f"lab 6 {n}: placed cell area, our library (flow B) / the kit's (flow A)",
                          f"<= {GOAL_AREA:.2f}x (EZ130: {ANCHOR_AREA:.2f}x)",
                          why if ar is None else f"{ar:.2f}x ({b['route']['cell_area_um2']:.0f} vs "
                                                 f"{a['route']['cell_area_um2']:.0f} um^2)",
                          "-", ar is not None and ar <= GOAL_AREA, SOURCE))
        out.append(Target(f"lab 6 {n}: energy over the testbench, flow B / flow A (clock "
                          f"{_get(a, 'period_ns') or _get(b, 'period_ns') or '?'} ns, VCD activity)",
                          f"<= {GOAL_ENERGY:.2f}x (EZ130: {ANCHOR_ENERGY:.2f}x)",
                          why if er is None else f"{er:.2f}x ({b['power']['total_w'] * 1e6:.0f} vs "
                                                 f"{a['power']['total_w'] * 1e6:.0f} uW)",
                          "typ", er is not None and er <= GOAL_ENERGY, SOURCE))
    return out
