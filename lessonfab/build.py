"""The main job: rebuild every cell from source, verify it, write the manifest and
the summary. `python -m lessonfab.build` (what `make` runs)."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import gdstk

from . import template as T
from .cells import REGISTRY
from .context import abutment_array, between_taps
from .draw.canvas import write_gds
from .kit import kit_sizes
from . import cost, stages
from .char.corners import CORNERS
from .verify.lvs import context_netlist
from .verify.tools import MissingTool, klayout_tech, python_exe, tool
from .views import lef, liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


rel = stages.rel


def source_key() -> str:
    """A hash of everything the main job's results depend on in the repository (code,
    templates, schematics, models, labs, the committed views; not the Markdown the job
    writes) and of the kit's cells and models: `make test` reuses build/ only when this is unchanged."""
    import hashlib
    from .kit import kit_hash
    h = hashlib.sha256(kit_hash().encode())
    for d in ("lessonfab", "labs", "lib"):
        for f in sorted((ROOT / d).rglob("*")):
            if f.is_file() and "__pycache__" not in f.parts and f.suffix != ".md":   # docs decide nothing
                h.update(str(f.relative_to(ROOT)).encode())
                h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()[:16]


def write_lib(cells, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells:
        lib.add(c)
    lib.write_gds(str(path))
    return path


def generate(name: str) -> dict:
    """Write build/gds/<name>.gds and its context (tap | cell | tap) with netlist."""
    try:
        canvas = REGISTRY[name].make()
    except Exception as e:  # a generator bug names its cell
        raise RuntimeError(f"{name}: generator failed: {type(e).__name__}: {e}") from e
    gds = BUILD / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    write_gds([canvas.to_gdstk()], gds)
    top, cells, order = between_taps(name)
    ctx = write_lib(cells, BUILD / "gds" / f"{top.name}.gds")
    net = BUILD / "lvs" / f"{top.name}.cdl"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(context_netlist(top.name, order, {n: REGISTRY[n].cdl.read_text() for n in order}))
    return {"gds": gds, "ctx": ctx, "ctx_top": top.name, "ctx_cdl": net,
            "sites": canvas.width // T.SITE}


STEPS = {"drc_batch": stages.drc_batch, "drc": stages.drc, "drc_alone": stages.drc, "lvs": stages.lvs, "pex": stages.pex,
         "char": stages.char, "func": stages.func, "uniqueness": stages.uniqueness,
         "constraint": stages.constraint, "ffbench": stages.ffbench, "lab3": stages.lab3,
         "kitbench": stages.kitbench, "chain": stages.chain, "latchbench": stages.latchbench,
         "latchcons": stages.latchcons, "static": stages.static,
         "clear_constraint": stages.clear_constraint, "pulse": stages.pulse}


def verdict(kind: str, res: dict) -> tuple:
    if "error" in res:
        return res["error"], False
    if kind == "drc_batch":
        bad = {b: v["by_rule"] for b, v in res["bands"].items() if v["errors"]}
        return (f"{len(res['bands'])} layouts in one run, 0 errors" if not bad else f"errors {bad}"), not bad
    if kind == "lvs":
        return ("match" if res["match"] else f"MISMATCH ({res['detail']})"), res["match"]
    if kind in ("drc", "drc_alone"):
        ok = res["errors"] == 0
        return f"{res['errors']} errors" + ("" if ok else f" {res['by_rule']}"), ok
    if kind == "uniqueness":
        ok = not res["equal"]
        return ("no cell equals a kit cell" if ok else f"EQUAL TO A KIT CELL: {res['equal']}"), ok
    if kind == "pex":
        return (f"C and RC netlists (RC/C cap {res['rc_over_c_cap']})" if res["rc"] else "C netlist"), True
    if kind in ("ffbench", "lab3", "kitbench", "latchbench", "static"):
        return "bench done", True
    if kind == "chain":
        if "errors" in res:
            return f"{res['errors']} errors" + ("" if not res["errors"] else f" {res['by_rule']}"), res["errors"] == 0
        if "match" in res:
            return ("match" if res["match"] else f"MISMATCH ({res['detail']})"), res["match"]
        if "ok" in res:   # a chain that cannot write its latches is a measurement (reports/lab4.md), not a crash
            return ("every latch and flip-flop holds its bit" if res["ok"] else f"wrong: {res['wrong']}"), True
        return "clock stopped high and low: " + "; ".join(
            f"{lv} chain {'kept' if res[lv]['chain_lost_after_s'] is None else 'lost by %g s' % res[lv]['chain_lost_after_s']}"
            for lv in ("high", "low")), True
    if kind == "latchcons":
        return "table written", True
    if kind in ("constraint", "clear_constraint", "pulse"):
        return "table written" + (f", {len(res['retries'])} notes" if res["retries"] else ""), True
    if kind == "char":
        return "tables written" + (f", {len(res['retries'])} retries" if res["retries"] else ""), True
    if kind == "func":
        return (f"matches {res.get('what', 'the Verilog model')}" if res["ok"] else f"FAILS: {res['detail']}") + \
            (f" ({res['detail']})" if res["ok"] and res["detail"] else ""), res["ok"]
    return "done", True


COSTS = []   # one entry per finished job: its stage, cell, wall and CPU seconds


def run_jobs(jobs: list, n_workers: int, follow) -> tuple:
    """Run (kind, cell, tag, args) jobs in a process pool; follow(job, result) may
    return more jobs. Prints one progress line per finished job."""
    results, failed, done = {}, [], 0
    total = len(jobs)
    with ProcessPoolExecutor(max_workers=n_workers) as ex:
        futs = {ex.submit(cost.timed, STEPS[j[0]], *j[3]): j for j in jobs}
        while futs:
            f = next(as_completed(futs))
            j = futs.pop(f)
            kind, cell, tag = j[0], j[1], j[2]
            try:
                res = f.result()
            except Exception as e:
                res = {"error": f"{type(e).__name__}: {e}"}
            results[(cell, tag)] = res
            COSTS.append({"stage": cost.stage(kind, cell, tag), "cell": cell, "tag": tag,
                          "wall_s": res["wall_s"], "cpu_s": res["cpu_s"]})
            text, ok = verdict(kind, res)
            done += 1
            print(f"[{done}/{total}] {cell} {tag} ... {text} ({res['wall_s']:.0f} s, CPU {res['cpu_s']:.0f} s)",
                  flush=True)
            if not ok:
                failed.append(f"{cell} {tag}")
            elif follow:
                for nj in follow(j, res):
                    futs[ex.submit(cost.timed, STEPS[nj[0]], *nj[3])] = nj
                    total += 1
    return results, failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", nargs="*", default=list(REGISTRY))
    ap.add_argument("--jobs", type=int, default=cost.cores())
    ap.add_argument("--no-char", action="store_true", help="stop after DRC, LVS and extraction")
    a = ap.parse_args(argv)
    try:
        python_exe(), klayout_tech()
        for t in ("magic", "ngspice", "iverilog", "vvp"):
            tool(t)
    except MissingTool as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    t0, c0 = time.time(), cost.cpu_now()
    key = source_key()
    main_cost = {}

    def lap(name, t, c):
        main_cost[name] = {"wall_s": time.time() - t, "cpu_s": cost.cpu_now() - c}
        return time.time(), cost.cpu_now()
    made = {}
    for i, n in enumerate(a.cells, 1):
        try:
            made[n] = generate(n)
        except RuntimeError as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        print(f"[{i}/{len(a.cells)}] {n} gds ... {made[n]['sites']} sites", flush=True)
    top, cells, rows = abutment_array()
    t1, c1 = lap("layout generation (main process)", t0, c0)
    array_gds = write_lib(cells, BUILD / "gds" / "abut_array.gds")

    jobs = []
    # one DRC run for every context, the lone tap and fill cells and the abutment array
    jobs.append(("drc_batch", "library", "drc_batch", (list(made),)))
    for n, m in made.items():
        jobs.append(("lvs", n, "lvs", (str(m["ctx"]), m["ctx_top"], str(m["ctx_cdl"]))))
        jobs.append(("pex", n, "pex", (n,)))
    if any(REGISTRY[n].kind == "latch" for n in made) and not a.no_char:   # lab 4: the chains, the latch bench
        from .chain.plan import CHAINS
        from .report.lab4 import DUTS
        jobs += [("chain", k, f"chain_{w}", (k, w)) for k in CHAINS for w in ("stop", "drc", "lvs", "typ", "slow")]
        jobs += [("latchbench", d, f"latchbench_{c}", (d, c)) for d in DUTS for c in ("typ", "slow")]
    ff_kit = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
    ff_ours = [n for n in made if REGISTRY[n].kind == "seq"]
    if ff_ours and not a.no_char:   # lab 2 comparison: the kit's flip-flops on our bench
        from .report.ffcompare import netlist
        for k in ff_kit:   # extracted once here, so the jobs below never extract it side by side
            netlist(k)
        jobs += [("ffbench", k, f"ffbench_{c}", (k, c)) for k in ff_kit for c in ("typ", "slow")]
        jobs += [("static", k, f"static_{c}", (k, c)) for k in ff_kit for c in ("typ", "slow")]
    if not a.no_char:   # lab 5 report: the kit peers of the lab 5 cells on the same bench (cached)
        from .char.arcs import arcs
        from .report.lab5 import cells as lab5_cells
        peers = {(REGISTRY[n].kit_peer, arcs(REGISTRY[n])[0].pin) for n in made if n in lab5_cells()}
        jobs += [("kitbench", p, f"kitbench_{c}", (p, c, pin)) for p, pin in sorted(peers) for c in ("typ", "slow")]
    every = write_lib([REGISTRY[n].make().to_gdstk() for n in made], BUILD / "gds" / "all_cells.gds")
    jobs.append(("uniqueness", "library", "kit_xor", (str(every),)))

    waiting = {}   # (cell, corner) -> jobs still to finish before the cell's flip-flop bench

    def follow(job, res):
        kind, n, tag = job[0], job[1], job[2]
        if kind in ("char", "constraint", "clear_constraint") and REGISTRY[n].kind == "seq":
            corner = tag.rsplit("_", 1)[1]
            left = waiting[(n, corner)]
            left.discard(tag)
            if not left and corner in ("typ", "slow"):
                return [("ffbench", n, f"ffbench_{corner}", (n, corner))]
            return []
        if kind != "pex" or a.no_char:
            return []
        more = [("func", n, f"func_{c}", (n, c)) for c in CORNERS]
        if REGISTRY[n].kind == "seq":   # the long constraint searches first
            more += [("constraint", n, f"{k}_{e}_{c}", (n, c, k, e)) for c in CORNERS
                     for k in ("setup", "hold") for e in ("rise", "fall")]
            for c in CORNERS:   # the flip-flop bench reads these results
                waiting[(n, c)] = {f"char_{c}"} | {f"{k}_{e}_{c}" for k in ("setup", "hold") for e in ("rise", "fall")} \
                    | ({f"{k}_{c}" for k in ("recovery", "removal")} if REGISTRY[n].clear else set())
            if REGISTRY[n].clear:   # recovery and removal of the asynchronous clear
                more += [("clear_constraint", n, f"{k}_{c}", (n, c, k)) for c in CORNERS for k in ("recovery", "removal")]
            if n in lab3_cells():   # lab 3's measurements (fmax, retention) of lab 3's flip-flops
                more += [("lab3", n, w, (n, w)) for w in ("fmax_typ", "fmax_slow", "capture250", "retention")]
            more += [("static", n, f"static_{c}", (n, c)) for c in CORNERS]
            # the widest CLK edge, the least CLK (and clear) pulse: char/pulse.py
            more += [("pulse", n, f"pulse_{c}", (n, c)) for c in CORNERS]
        if REGISTRY[n].kind == "latch":
            more += [("latchcons", n, f"{k}_{c}", (n, c, k)) for c in CORNERS for k in ("setup", "hold", "pulse")]
        if REGISTRY[n].has_devices:
            more += [("char", n, f"char_{c}", (n, c)) for c in CORNERS]
        return more
    # long characterisation jobs first keeps the pool busy to the end
    results, failed = run_jobs(jobs, a.jobs, follow)
    for band, v in results.get(("library", "drc_batch"), {}).get("bands", {}).items():   # back to each cell
        results[(band[4:], "drc") if band.startswith("ctx_") else (band, "drc" if band == "abut_array" else "drc_alone")] = v
    t1, c1 = time.time(), cost.cpu_now()

    views = {}
    if not a.no_char and not failed:
        views = write_views()
        for k, v in views.items():
            ok = v.get("ok", True)
            print(f"[views] {k} ... {v.get('detail', 'written')}", flush=True)
            if not ok:
                failed.append(f"views {k}")
        t1, c1 = lap("views, view checks, reports", t1, c1)

    manifest = {"cells": [], "abutment_array": {
        "gds": rel(array_gds), "rows": len(rows),
        "row_lengths_um": [sum(REGISTRY[c].make().width for c in r) / 1000 for r in rows],
        "tap_pitch_um": T.TAP_PITCH / 1000, "checks": {"drc": results.get(("abut_array", "drc"), {})}},
        "views": views, "uniqueness": results.get(("library", "kit_xor"), {}),
        "chains": {}}
    for (c, tag), r in results.items():
        if tag.startswith("chain_"):
            manifest["chains"].setdefault(c, {})[tag[len("chain_"):]] = r
    # cells not rebuilt this time (--cells) keep their entries from the last manifest
    previous = BUILD / "manifest.json"
    before = json.loads(previous.read_text()) if previous.exists() else {}
    kept = {c["name"]: c for c in before.get("cells", []) if c["name"] not in made and c["name"] in REGISTRY}
    for n in REGISTRY:
        if n in kept:
            manifest["cells"].append(kept[n])
            continue
        if n not in made:
            continue
        m, s = made[n], REGISTRY[n]
        checks = {k: v for (c, k), v in results.items() if c == n}
        entry = {"name": n, "lab": s.lab, "gds": rel(m["gds"]), "cdl": rel(s.cdl),
                 "verilog": rel(s.verilog), "sites": m["sites"], "checks": checks}
        if (n, "pex") in results and "error" not in results[(n, "pex")]:
            entry["pex"] = results[(n, "pex")]
        manifest["cells"].append(entry)
    for k, v in before.get("chains", {}).items():
        manifest["chains"].setdefault(k, v)
    u = manifest["uniqueness"]
    for k, v in before.get("uniqueness", {}).get("cells", {}).items():
        if k not in made and k in REGISTRY and "cells" in u:
            u["cells"].setdefault(k, v)
    if views and not failed:   # one submission per lab, graded alone (needs the committed views)
        from .grade.timing import grade_solutions
        manifest["grading"] = grading = grade_solutions(BUILD / "grading", liberty.lib_path(BUILD, "typ"))
        for lab, g in grading.items():
            print(f"[grade] {lab} reference solution ... {'passed' if g['passed'] else 'FAILED ' + str(g['failed'])}"
                  f" ({g['seconds']} s)", flush=True)
            if not g["passed"]:
                failed.append(f"grade {lab}")
        t1, c1 = lap("grading the labs' reference solutions", t1, c1)
    manifest["source_key"] = key
    manifest["cost"] = {"jobs": COSTS, "main": main_cost, "cores": a.jobs,
                        "total": {"wall_s": round(time.time() - t0, 1), "cpu_s": round(cost.cpu_now() - c0, 1)},
                        "cells": len(made)}
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1))
    write_summary(manifest)
    from .report import unmet
    print(f"[unmet] {len(unmet.write())} unmet figure(s) in reports/unmet.md", flush=True)
    print(f"wrote build/manifest.json and reports/summary.md ({time.time() - t0:.0f} s)")
    if failed:
        print("FAILED: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


def lab3_cells() -> tuple:
    from .report.lab3 import CELLS
    return CELLS


def write_views() -> dict:
    """Liberty (three corners), LEF and Verilog into build/lib; then the checks
    that read them back."""
    from .verify import viewcheck
    out = BUILD / "lib"
    libs = {c: liberty.write(c, BUILD / "char", liberty.lib_path(BUILD, c)) for c in CORNERS}
    views = {f"liberty_{c}": {"path": rel(p)} for c, p in libs.items()}
    lef_path = lef.write(out / "lessonfab.lef")
    v_path = verilog.write(BUILD / "char", out / "lessonfab.v")
    from .views import netlist
    for p in netlist.write(out):
        views[p.suffix[1:] + "_netlist"] = {"path": rel(p)}
    views["lef"] = {"path": rel(lef_path)}
    views["verilog"] = {"path": rel(v_path)}
    bad = lef.check_pins(lef_path.read_text(), BUILD / "gds")
    views["lef_pins_vs_gds"] = {"ok": not bad, "detail": "every LEF pin equals its GDS pin shapes" if not bad else bad[0]}
    for c, p in libs.items():
        views[f"sta_{c}"] = viewcheck.sta_reads(p)
        views[f"yosys_{c}"] = viewcheck.yosys_reads(p)
    seqs = tuple(n for n, s in REGISTRY.items() if s.kind == "seq")
    text = libs["typ"].read_text()
    avoid = {n for n in seqs if liberty.marked_dont_use(text, n)}
    picked = viewcheck.yosys_default_dff(libs["typ"], seqs)
    views["dfflibmap_default"] = {"ok": picked is not None and picked not in avoid,
                                  "detail": f"dfflibmap alone maps $dff onto {picked} (dont_use: {sorted(avoid) or 'none'})"}
    for n, s in REGISTRY.items():
        if s.kind == "seq":
            if n in avoid:   # marked dont_use: only instantiated on purpose, never mapped onto
                continue
            others = tuple(o for o in seqs if o != n)
            views[f"dfflibmap_{n}"] = viewcheck.yosys_maps_dff(libs["typ"], n, others)
            for c in ("typ", "slow"):
                views[f"sta_ff_{n}_{c}"] = viewcheck.sta_times_ff(libs[c], n)
    for n, s in REGISTRY.items():
        if s.three_state:
            from .char.tristate import enable_pin
            en = enable_pin(s.three_state)[0]
            data = [p for p in s.free_inputs if p != en][0]
            for c in ("typ", "slow"):
                views[f"sta_tristate_{n}_{c}"] = viewcheck.sta_times_tristate(libs[c], n, data, en, s.outputs[0][0])
    for n, s in REGISTRY.items():
        if s.clear:   # an asynchronous clear: Yosys maps $_DFF_PN0_ onto it, OpenSTA times it
            views[f"dfflibmap_clear_{n}"] = viewcheck.yosys_maps_clear_dff(libs["typ"], n)
            for c in ("typ", "slow"):
                views[f"sta_clear_{n}_{c}"] = viewcheck.sta_times_ff_clear(libs[c], n, s.clear)
    if any(s.lab == 5 for s in REGISTRY.values()):
        from .report import lab5
        lab5.write()
        views["lab5_report"] = {"detail": "reports/lab5.md written"}
    if "tgff_x1" in REGISTRY:
        from .report import lab2
        lab2.write()
        views["lab2_report"] = {"detail": "reports/lab2.md and labs/lab2/README.md table written"}
    if "tgffr_x1" in REGISTRY:
        from .report import dfr
        dfr.write()
        views["dfr_report"] = {"detail": "reports/dfr.md written"}
    if "tspc15_x1" in REGISTRY:
        from .report import lab3
        lab3.write()
        views["lab3_report"] = {"detail": "reports/lab3.md written"}
    for n, s in REGISTRY.items():
        if s.kind == "latch":
            for c in ("typ", "slow"):
                views[f"sta_latch_{n}_{c}"] = viewcheck.sta_times_latch(libs[c], n)
            views[f"yosys_latch_{n}"] = viewcheck.yosys_maps_latch(libs["typ"], n)
    if "cfglat_x1" in REGISTRY:
        from .report import lab4
        lab4.write()
        views["lab4_report"] = {"detail": "reports/lab4.md written"}
    return views


def timing_rows() -> list:
    """Area and delay of every logic cell beside its kit peer (lessonfab/report/logic.py)."""
    from .report import logic
    return logic.summary_rows()


def cost_rows(manifest: dict) -> list:
    """Where the time goes: the main job's stages, and the runs outside it (routed block,
    test session) as last recorded in build/cost/."""
    c = manifest.get("cost")
    if not c:
        return []
    t = c["total"]
    n = c["cells"]
    lines = ["", "## Verification cost", "",
             f"Main job on {c['cores']} cores: {t['wall_s'] / 60:.1f} min wall, {t['cpu_s'] / 60:.1f} CPU-min for "
             f"{n} cells ({t['cpu_s'] / n:.0f} CPU s per cell). Budget for everything CI does: "
             f"{cost.BUDGET_CPU_S_PER_CELL:.0f} CPU s per cell ({cost.CI_CORES} cores x {cost.CI_MINUTES} min for "
             f"{cost.CI_CELLS} cells), {cost.BUDGET_CPU_S_PER_CELL * n / 60:.0f} CPU-min for {n} cells. "
             "Wall seconds are summed over jobs that ran side by side.", ""]
    lines += cost.table(c["jobs"], c["main"])
    rec = cost.recorded()
    if rec:
        lines += ["", "Runs outside the main job (last recorded):", "", "| run | wall s | CPU s |", "|---|---|---|"]
        lines += [f"| {k} | {v['wall_s']:.0f} | {v['cpu_s']:.0f} |" for k, v in rec.items()]
    return lines


def write_summary(manifest: dict) -> None:
    kit = kit_sizes()
    h = T.HEIGHT / 1000
    lines = ["# Library summary", "",
             f"Row height {h} um, site {T.SITE / 1000} um; kit sg13g2_stdcell rows are 3.78 um. "
             "DRC: the kit's run_drc.py, full deck without density, each cell between two taps "
             "(tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, "
             "in the same tap | cell | tap context (the taps tie the bulk nets). Uniqueness: KLayout "
             "XOR of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell, at every whole-site shift "
             "(lessonfab/verify/uniqueness.py); 0 would mean a copy.", "",
             "| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio | least XOR vs any kit cell um^2 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for c in manifest["cells"]:
        w = c["sites"] * T.SITE / 1000
        area = w * h
        drc = c["checks"]["drc"].get("errors", "?")
        if "drc_alone" in c["checks"]:
            drc = f"{drc} (alone {c['checks']['drc_alone'].get('errors', '?')})"
        lvs = "match" if c["checks"]["lvs"].get("match") else "MISMATCH"
        peer = REGISTRY[c["name"]].kit_peer
        if peer and peer in kit:
            ka = kit[peer][0] * kit[peer][1]
            kcols = f"{peer} | {ka:.2f} | {area / ka:.2f}"
        else:
            kcols = "- | - | -"
        u = manifest.get("uniqueness", {}).get("cells", {}).get(c["name"])
        ucol = f"{u['min_xor_um2']:.2f} ({u['kit_cell']})" if u else "-"
        lines.append(f"| {c['name']} | {c['sites']} | {w:.2f} | {area:.2f} | {drc} | {lvs} | {kcols} | {ucol} |")
    a = manifest["abutment_array"]
    lines += ["", f"Abutment array: {a['rows']} rows (middle row flipped), lengths "
              f"{', '.join(f'{x:.1f}' for x in a['row_lengths_um'])} um, every cell beside every "
              f"other, taps at most {a['tap_pitch_um']} um apart (LU.a/LU.b): "
              f"DRC errors {a['checks']['drc'].get('errors', '?')}.", ""]
    from .grade.timing import GOALS_S
    if manifest.get("grading"):
        lines += ["", f"Grading one submission (each lab's reference solution, graded alone by "
                  f"`python -m lessonfab.grade`, sandboxed, on {cost.cores()} cores; goals (issue 18): "
                  f"{', '.join(f'{k} under {v} s' for k, v in GOALS_S.items())}):", "",
                  "| lab | cell | verdict | seconds | goal |", "|---|---|---|---|---|"]
        for lab, g in manifest["grading"].items():
            lines.append(f"| {lab} | {g['cell']} | {'passed' if g['passed'] else 'FAILED'} | {g['seconds']} | "
                         f"{GOALS_S.get(lab, '-')} |")
    lines += timing_rows()
    lines += cost_rows(manifest)
    out = ROOT / "reports" / "summary.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
