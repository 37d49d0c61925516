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
from .verify.drc import run_drc
from .verify.lvs import context_netlist, run_lvs
from .verify.tools import MissingTool, klayout_tech, python_exe

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def rel(p: Path) -> str:
    return str(Path(p).resolve().relative_to(ROOT))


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


def job(kind: str, name: str, gds: str, top: str, extra: str = ""):
    """One verification step, run in a worker."""
    if kind == "drc" or kind == "drc_alone":
        r = run_drc(Path(gds), top, BUILD / "drc" / top)
        return {"errors": r.errors, "by_rule": r.by_rule, "seconds": round(r.seconds, 1),
                "markers": r.markers[:20]}
    r = run_lvs(Path(gds), Path(extra), top, BUILD / "lvs" / top)
    return {"match": r.match, "context": top, "seconds": round(r.seconds, 1),
            "log": rel(r.log), "detail": r.detail}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", nargs="*", default=list(REGISTRY))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    try:
        python_exe(), klayout_tech()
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
        jobs.append(("drc", n, str(m["ctx"]), m["ctx_top"], ""))
        jobs.append(("lvs", n, str(m["ctx"]), m["ctx_top"], str(m["ctx_cdl"])))
        if REGISTRY[n].clean_alone:
            jobs.append(("drc_alone", n, str(m["gds"]), n, ""))
    jobs.append(("drc", "abut_array", str(array_gds), "abut_array", ""))

    results, failed = {}, []
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(job, *j): j for j in jobs}
        for k, f in enumerate(as_completed(futs), 1):
            kind, n = futs[f][0], futs[f][1]
            try:
                res = f.result()
            except Exception as e:
                res = {"error": f"{type(e).__name__}: {e}"}
            results[(n, kind)] = res
            if "error" in res:
                verdict, ok = res["error"], False
            elif kind == "lvs":
                ok = res["match"]
                verdict = "match" if ok else f"MISMATCH ({res['detail']})"
            else:
                ok = res["errors"] == 0
                verdict = f"{res['errors']} errors" + ("" if ok else f" {res['by_rule']}")
            print(f"[{k}/{len(jobs)}] {n} {kind} ... {verdict} ({res.get('seconds', 0):.0f} s)", flush=True)
            if not ok:
                failed.append(f"{n} {kind}")

    manifest = {"cells": [], "abutment_array": {
        "gds": rel(array_gds), "rows": len(rows),
        "row_lengths_um": [sum(REGISTRY[c].make().width for c in r) / 1000 for r in rows],
        "tap_pitch_um": T.TAP_PITCH / 1000, "checks": {"drc": results[("abut_array", "drc")]}}}
    for n, m in made.items():
        s = REGISTRY[n]
        checks = {"drc": results[(n, "drc")], "lvs": results[(n, "lvs")]}
        checks["drc"]["context"] = m["ctx_top"]
        if (n, "drc_alone") in results:
            checks["drc_alone"] = results[(n, "drc_alone")]
        manifest["cells"].append({"name": n, "lab": s.lab, "gds": rel(m["gds"]), "cdl": rel(s.cdl),
                                  "verilog": rel(s.verilog), "sites": m["sites"], "checks": checks})
    (BUILD / "manifest.json").write_text(json.dumps(manifest, indent=1))
    write_summary(manifest)
    print(f"wrote build/manifest.json and reports/summary.md ({time.time() - t0:.0f} s)")
    if failed:
        print("FAILED: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


def write_summary(manifest: dict) -> None:
    kit = kit_sizes()
    h = T.HEIGHT / 1000
    lines = ["# Library summary", "",
             f"Row height {h} um, site {T.SITE / 1000} um; kit sg13g2_stdcell rows are 3.78 um. "
             "DRC: the kit's run_drc.py, full deck without density, each cell between two taps "
             "(tap and fill also alone). LVS: the kit's run_lvs.py against the hand-written CDL, "
             "in the same tap | cell | tap context (the taps tie the bulk nets).", "",
             "| cell | sites | width um | area um^2 | DRC errors | LVS | kit peer | kit area um^2 | area ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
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
        lines.append(f"| {c['name']} | {c['sites']} | {w:.2f} | {area:.2f} | {drc} | {lvs} | {kcols} |")
    a = manifest["abutment_array"]
    lines += ["", f"Abutment array: {a['rows']} rows (middle row flipped), lengths "
              f"{', '.join(f'{x:.1f}' for x in a['row_lengths_um'])} um, every cell beside every "
              f"other, taps at most {a['tap_pitch_um']} um apart (LU.a/LU.b): "
              f"DRC errors {a['checks']['drc'].get('errors', '?')}.", ""]
    out = ROOT / "reports" / "summary.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
