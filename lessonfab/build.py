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
from . import stages
from .char.corners import CORNERS
from .verify.lvs import context_netlist
from .verify.tools import MissingTool, klayout_tech, python_exe, tool
from .views import lef, liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


rel = stages.rel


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


STEPS = {"drc": stages.drc, "drc_alone": stages.drc, "lvs": stages.lvs, "pex": stages.pex,
         "char": stages.char, "func": stages.func, "uniqueness": stages.uniqueness,
         "constraint": stages.constraint, "ffbench": stages.ffbench, "lab3": stages.lab3}


def verdict(kind: str, res: dict) -> tuple:
    if "error" in res:
        return res["error"], False
    if kind == "lvs":
        return ("match" if res["match"] else f"MISMATCH ({res['detail']})"), res["match"]
    if kind in ("drc", "drc_alone"):
        ok = res["errors"] == 0
        return f"{res['errors']} errors" + ("" if ok else f" {res['by_rule']}"), ok
    if kind == "uniqueness":
        ok = not res["equal"]
        return ("no cell equals a kit cell" if ok else f"EQUAL TO A KIT CELL: {res['equal']}"), ok
    if kind == "pex":
        return f"C and RC netlists (RC/C cap {res['rc_over_c_cap']})", True
    if kind in ("ffbench", "lab3"):
        return "bench done", True
    if kind == "constraint":
        return "table written" + (f", {len(res['retries'])} notes" if res["retries"] else ""), True
    if kind == "char":
        return "tables written" + (f", {len(res['retries'])} retries" if res["retries"] else ""), True
    if kind == "func":
        return ("matches the Verilog model" if res["ok"] else f"FAILS: {res['detail']}") + \
            (f" ({res['detail']})" if res["ok"] and res["detail"] else ""), res["ok"]
    return "done", True


def run_jobs(jobs: list, n_workers: int, follow) -> tuple:
    """Run (kind, cell, tag, args) jobs in a process pool; follow(job, result) may
    return more jobs. Prints one progress line per finished job."""
    results, failed, done = {}, [], 0
    total = len(jobs)
    with ProcessPoolExecutor(max_workers=n_workers) as ex:
        futs = {ex.submit(STEPS[j[0]], *j[3]): j for j in jobs}
        while futs:
            f = next(as_completed(futs))
            j = futs.pop(f)
            kind, cell, tag = j[0], j[1], j[2]
            try:
                res = f.result()
            except Exception as e:
                res = {"error": f"{type(e).__name__}: {e}"}
            results[(cell, tag)] = res
            text, ok = verdict(kind, res)
            done += 1
            print(f"[{done}/{total}] {cell} {tag} ... {text} ({res.get('seconds', 0):.0f} s)", flush=True)
            if not ok:
                failed.append(f"{cell} {tag}")
            elif follow:
                for nj in follow(j, res):
                    futs[ex.submit(STEPS[nj[0]], *nj[3])] = nj
                    total += 1
    return results, failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", nargs="*", default=list(REGISTRY))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--no-char", action="store_true", help="stop after DRC, LVS and extraction")
    a = ap.parse_args(argv)
    try:
        python_exe(), klayout_tech()
        for t in ("magic", "ngspice", "iverilog", "vvp"):
            tool(t)
    except MissingTool as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    made = {}
    for i, n in enumerate(a.cells, 1):
        try:
            made[n] = generate(n)
        except RuntimeError as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        print(f"[{i}/{len(a.cells)}] {n} gds ... {made[n]['sites']} sites", flush=True)
    top, cells, rows = abutment_array()
    array_gds = write_lib(cells, BUILD / "gds" / "abut_array.gds")

    jobs = []
    for n, m in made.items():
        jobs.append(("drc", n, "drc", (str(m["ctx"]), m["ctx_top"])))
        jobs.append(("lvs", n, "lvs", (str(m["ctx"]), m["ctx_top"], str(m["ctx_cdl"]))))
        if REGISTRY[n].clean_alone:
            jobs.append(("drc_alone", n, "drc_alone", (str(m["gds"]), n)))
        jobs.append(("pex", n, "pex", (n,)))
    jobs.append(("drc", "abut_array", "drc", (str(array_gds), "abut_array")))
    ff_kit = ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1")
    ff_ours = [n for n in made if REGISTRY[n].kind == "seq"]
    if ff_ours and not a.no_char:   # lab 2 comparison: the kit's flip-flops on our bench
        jobs += [("ffbench", k, f"ffbench_{c}", (k, c)) for k in ff_kit for c in ("typ", "slow")]
    every = write_lib([REGISTRY[n].make().to_gdstk() for n in made], BUILD / "gds" / "all_cells.gds")
    jobs.append(("uniqueness", "library", "kit_xor", (str(every),)))

    def follow(job, res):
        if job[0] != "pex" or a.no_char:
            return []
        n = job[1]
        more = [("func", n, f"func_{c}", (n, c)) for c in CORNERS]
        if REGISTRY[n].kind == "seq":   # the long constraint searches first
            more += [("constraint", n, f"{k}_{e}_{c}", (n, c, k, e)) for c in CORNERS
                     for k in ("setup", "hold") for e in ("rise", "fall")]
            more += [("ffbench", n, f"ffbench_{c}", (n, c)) for c in ("typ", "slow")]
            more += [("lab3", n, w, (n, w)) for w in ("fmax_typ", "fmax_slow", "retention")]
        if REGISTRY[n].has_devices:
            more += [("char", n, f"char_{c}", (n, c)) for c in CORNERS]
        return more
    # long characterisation jobs first keeps the pool busy to the end
    results, failed = run_jobs(jobs, a.jobs, follow)

    views = {}
    if not a.no_char and not failed:
        views = write_views()
        for k, v in views.items():
            ok = v.get("ok", True)
            print(f"[views] {k} ... {v.get('detail', 'written')}", flush=True)
            if not ok:
                failed.append(f"views {k}")

    manifest = {"cells": [], "abutment_array": {
        "gds": rel(array_gds), "rows": len(rows),
        "row_lengths_um": [sum(REGISTRY[c].make().width for c in r) / 1000 for r in rows],
        "tap_pitch_um": T.TAP_PITCH / 1000, "checks": {"drc": results.get(("abut_array", "drc"), {})}},
        "views": views, "uniqueness": results.get(("library", "kit_xor"), {})}
    for n, m in made.items():
        s = REGISTRY[n]
        checks = {k: v for (c, k), v in results.items() if c == n}
        entry = {"name": n, "lab": s.lab, "gds": rel(m["gds"]), "cdl": rel(s.cdl),
                 "verilog": rel(s.verilog), "sites": m["sites"], "checks": checks}
        if (n, "pex") in results and "error" not in results[(n, "pex")]:
            entry["pex"] = results[(n, "pex")]
        manifest["cells"].append(entry)
    if views and not failed:   # one submission per lab, graded alone (needs the committed views)
        from .grade.timing import grade_solutions
        manifest["grading"] = grading = grade_solutions(BUILD / "grading", liberty.lib_path(BUILD, "typ"))
        for lab, g in grading.items():
            print(f"[grade] {lab} reference solution ... {'passed' if g['passed'] else 'FAILED ' + str(g['failed'])}"
                  f" ({g['seconds']} s)", flush=True)
            if not g["passed"]:
                failed.append(f"grade {lab}")
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1))
    write_summary(manifest)
    from .report import unmet
    print(f"[unmet] {len(unmet.write())} unmet figure(s) in reports/unmet.md", flush=True)
    print(f"wrote build/manifest.json and reports/summary.md ({time.time() - t0:.0f} s)")
    if failed:
        print("FAILED: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


def write_views() -> dict:
    """Liberty (three corners), LEF and Verilog into build/lib; then the checks
    that read them back."""
    from .verify import viewcheck
    out = BUILD / "lib"
    libs = {c: liberty.write(c, BUILD / "char", liberty.lib_path(BUILD, c)) for c in CORNERS}
    lef_path = lef.write(out / "lessonfab.lef")
    v_path = verilog.write(BUILD / "char", out / "lessonfab.v")
    views = {f"liberty_{c}": {"path": rel(p)} for c, p in libs.items()}
    views["lef"] = {"path": rel(lef_path)}
    views["verilog"] = {"path": rel(v_path)}
    bad = lef.check_pins(lef_path.read_text(), BUILD / "gds")
    views["lef_pins_vs_gds"] = {"ok": not bad, "detail": "every LEF pin equals its GDS pin shapes" if not bad else bad[0]}
    for c, p in libs.items():
        views[f"sta_{c}"] = viewcheck.sta_reads(p)
        views[f"yosys_{c}"] = viewcheck.yosys_reads(p)
    for n, s in REGISTRY.items():
        if s.kind == "seq":
            others = tuple(o for o, x in REGISTRY.items() if x.kind == "seq" and o != n)
            views[f"dfflibmap_{n}"] = viewcheck.yosys_maps_dff(libs["typ"], n, others)
            for c in ("typ", "slow"):
                views[f"sta_ff_{n}_{c}"] = viewcheck.sta_times_ff(libs[c], n)
    if "tgff_x1" in REGISTRY:
        from .report import lab2
        lab2.write()
        views["lab2_report"] = {"detail": "reports/lab2.md and labs/lab2/README.md table written"}
    if "tspc15_x1" in REGISTRY:
        from .report import lab3
        lab3.write()
        views["lab3_report"] = {"detail": "reports/lab3.md written"}
    return views


def timing_rows() -> list:
    """Area and delay of every logic cell beside its kit peer (lessonfab/report/logic.py)."""
    from .report import logic
    return logic.summary_rows()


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
    if manifest.get("grading"):
        lines += ["", f"Grading one submission (each lab's reference solution, graded alone by "
                  f"`python -m lessonfab.grade`, on {os.cpu_count()} cores; goals: lab 1 under 2 min, lab 3 "
                  "under 4 min):", "", "| lab | cell | verdict | seconds |", "|---|---|---|---|"]
        for lab, g in manifest["grading"].items():
            lines.append(f"| {lab} | {g['cell']} | {'passed' if g['passed'] else 'FAILED'} | {g['seconds']} |")
    lines += timing_rows()
    out = ROOT / "reports" / "summary.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
