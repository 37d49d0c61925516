"""`make block`: platform, ORFS on our site, sign-off, simulations, stock-kit comparison,
build/block/result.json and reports/block.md. A failed stage prints one line naming
the stage and the log to read, and exits 1."""
import argparse
import hashlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from . import antenna, checks, design, lvsnet, orfs, platform, signoff, sim, sta
from .platform import BUILD, PLATFORM, PLATFORM_DIR, ROOT

WORK = BUILD / "block"
OURS = WORK / "ours"
STOCK = WORK / "stock"
RESULT = WORK / "result.json"
CLOCK_NS = 4.0            # the stated clock (250 MHz, the labs' clock): at 2.0 ns the slow
                          # corner fails setup through tspc15_x1 (D-fall setup 1.8 ns at slow)
IO_FRACTION = 0.25        # input/output delay, fraction of the period: at 0.2 an input
                          # straight into lrff_x1 missed hold at slow by 3 ps (measured)
CORE_UTILIZATION = 40
PLACE_DENSITY = 0.6


class Failed(RuntimeError):
    pass


def sdc(top: str) -> str:
    return (f"current_design {top}\nset clk_period {CLOCK_NS}\n"
            "create_clock -name core_clock -period $clk_period [get_ports clk]\n"
            f"set_input_delay [expr $clk_period * {IO_FRACTION}] -clock core_clock [all_inputs -no_clocks]\n"
            f"set_output_delay [expr $clk_period * {IO_FRACTION}] -clock core_clock [all_outputs]\n")


def write_config(work: Path, platform_name: str, verilog: list, platform_dir: Path | None) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    (work / "constraint.sdc").write_text(sdc(design.TOP))
    lines = [f"export DESIGN_NAME = {design.TOP}", f"export DESIGN_NICKNAME = {design.TOP}",
             f"export PLATFORM = {platform_name}"]
    if platform_dir:
        lines.append(f"export PLATFORM_DIR = {platform_dir}")
    lines += [f"export VERILOG_FILES = {' '.join(map(str, verilog))}",
              f"export SDC_FILE = {work / 'constraint.sdc'}",
              f"export CORE_UTILIZATION = {CORE_UTILIZATION}", f"export PLACE_DENSITY = {PLACE_DENSITY}",
              "export USE_FILL = 1", ""]
    cfg = work / "config.mk"
    cfg.write_text("\n".join(lines))
    return cfg


def stage(name: str, times: dict, fn, *args):
    t0 = time.time()
    print(f"[block] {name} ...", flush=True)
    try:
        out = fn(*args)
    except (orfs.StageFailed, antenna.CheckFailed, RuntimeError, FileNotFoundError, ValueError, KeyError) as e:
        raise Failed(f"block: stage {name} failed: {e}") from e
    times[name] = round(time.time() - t0, 1)
    return out



def route_metrics(work: Path, platform_name: str) -> dict:
    d = orfs.design_dirs(work, platform_name)
    rep = json.loads((d["logs"] / "6_report.json").read_text())
    route = json.loads((d["logs"] / "5_2_route.json").read_text())
    return {"core_area_um2": rep["finish__design__core__area"],
            "die_area_um2": rep["finish__design__die__area"],
            "cell_area_um2": rep["finish__design__instance__area__stdcell"],
            "cells": rep["finish__design__instance__count__stdcell"],
            "utilisation": rep["finish__design__instance__utilization"],
            "setup_ws_ns": rep.get("finish__timing__setup__ws"), "setup_tns_ns": rep.get("finish__timing__setup__tns"),
            "wirelength_um": route["detailedroute__route__wirelength"],
            "route_drc_errors": route["detailedroute__route__drc_errors"]}


def inputs_key(files: list) -> str:
    h = hashlib.sha256()
    for f in files:
        h.update(Path(f).read_bytes())
    h.update(str(platform.flow_home().resolve()).encode())
    return h.hexdigest()[:16]


def stock_run(times: dict) -> dict:
    """The same RTL (behavioural wrappers) through the stock ihp-sg13g2 platform; cached
    in build/block/stock while the RTL and the SDC do not change."""
    verilog = [design.CASE / "block.v", design.CASE / "wrappers_rtl.v"]
    cfg = write_config(STOCK, "ihp-sg13g2", verilog, None)
    key = inputs_key(verilog + [STOCK / "constraint.sdc", cfg])
    cache = STOCK / "stock.json"
    if cache.exists():
        old = json.loads(cache.read_text())
        if old.get("key") == key:
            print("[block] stock ihp-sg13g2 run cached (same RTL and SDC)", flush=True)
            return old
    t = stage("stock ORFS", times, orfs.run, cfg, STOCK)
    d = orfs.design_dirs(STOCK, "ihp-sg13g2")
    m = route_metrics(STOCK, "ihp-sg13g2")
    counts = checks.cell_counts((d["results"] / "6_final.def").read_text())
    res = {"key": key, "metrics": m, "stage_seconds": {k: round(v, 1) for k, v in t.items()},
           "logic_cells": {k: v for k, v in counts.items() if "fill" not in k and "decap" not in k}}
    cache.write_text(json.dumps(res, indent=1))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--no-stock", action="store_true", help="skip the stock ihp-sg13g2 comparison")
    ap.add_argument("--no-report", action="store_true", help="do not write reports/block.md")
    a = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    times, res = {}, {"clock_ns": CLOCK_NS, "io_fraction": IO_FRACTION, "ok": False}
    t_all = time.time()
    try:
        stale = design.stale()
        if stale:
            missing = [n for n in design.row_cells() if f"lf_{n} " not in (design.CASE / "block.v").read_text()]
            raise Failed(f"block: stage design failed: tests/cases/block/{', '.join(stale)} differ from REGISTRY"
                         + (f" (cells not in the block: {', '.join(missing)})" if missing else "")
                         + ": run `.venv/bin/python -m lessonfab.flow.design` and commit")
        stage("platform", times, platform.generate)
        cfg = write_config(OURS, PLATFORM, [design.CASE / "block.v", design.CASE / "wrappers_lf.v"], PLATFORM_DIR)
        stage_times = stage("ORFS", times, orfs.run, cfg, OURS)
        del times["ORFS"]
        times.update({f"ORFS {k}": round(v, 1) for k, v in stage_times.items()})
        d = orfs.design_dirs(OURS, PLATFORM)
        r = d["results"]
        res["route"] = route_metrics(OURS, PLATFORM)
        def_text = (r / "6_final.def").read_text()
        res["cells_by_master"] = checks.cell_counts(def_text)
        gap, ends, tap_ok = checks.tap_ok(def_text)
        res["taps"] = {"max_gap_um": gap / 1000, "rows_end_with_taps": ends, "limit_um": platform.T.TAP_PITCH / 1000,
                       "ok": tap_ok}
        ant = stage("check_antennas", times, antenna.run, PLATFORM_DIR / "lef" / "sg13g2_tech.lef",
                    PLATFORM_DIR / "lef" / "lessonfab.lef", r / "6_final.def", OURS / "signoff" / "antenna")
        diode_cells = platform.cells_of("antenna")
        ant.update(cells=diode_cells, diodes=sum(res["cells_by_master"].get(n, 0) for n in diode_cells))
        res["antenna"] = ant
        netlist = (r / "6_final.v").read_text()
        res["missing_row_cells"] = checks.missing_row_cells(netlist)
        sign = OURS / "signoff"
        sign.mkdir(exist_ok=True)
        cdl = stage("write_cdl", times, signoff.write_cdl, r / "6_final.odb", PLATFORM_DIR / "cdl" / "lessonfab.cdl",
                    sign / "block.cdl", sign / "write_cdl.log")
        flat = lvsnet.write(cdl, PLATFORM_DIR / "cdl" / "lessonfab.cdl", design.TOP, sign / "block_flat.cdl")
        drc = stage("DRC", times, signoff.drc, r / "6_final.gds", design.TOP, sign / "drc", orfs.num_cores())
        res["drc"] = {"errors": drc.errors, "by_rule": drc.by_rule, "log": str(sign / "drc" / "run_drc.log")}
        lvs = stage("LVS", times, signoff.lvs, r / "6_final.gds", flat, design.TOP, sign / "lvs")
        res["lvs"] = {"match": lvs.match, "detail": lvs.detail, "log": str(lvs.log)}
        res["sta"] = {}
        for corner in ("typ", "slow"):
            s = stage(f"STA {corner}", times, sta.run, platform.LIB / platform.CORNER_LIBS[corner], r / "6_final.v",
                      r / "6_final.sdc", r / "6_final.spef", design.TOP, sign / f"sta_{corner}.log")
            s["c2q_ns"] = {k: [min(v), max(v), len(v)] for k, v in s.pop("c2q").items()}
            res["sta"][corner] = s
        res["sim"] = {"rtl": stage("sim RTL", times, sim.rtl, OURS / "sim"),
                      "gate": stage("sim routed netlist", times, sim.gate, r / "6_final.v", OURS / "sim")}
        if not a.no_stock:
            res["stock"] = stock_run(times)
        res["ok"] = verdicts(res) == []
    except Failed as e:
        res["failed"] = str(e)
        print(str(e), file=sys.stderr)
    times["total"] = round(time.time() - t_all, 1)
    res["stage_seconds"] = times
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(res, indent=1))
    if "failed" in res:
        return 1
    if not a.no_report:
        from . import report
        report.write(res)
    bad = verdicts(res)
    for b in bad:
        print(f"block: {b}", file=sys.stderr)
    print(f"[block] {'PASS' if not bad else 'FAIL'}: wrote {RESULT.relative_to(ROOT)}"
          + ("" if a.no_report else " and reports/block.md") + f" ({times['total']:.0f} s)")
    return 0 if not bad else 1


def verdicts(res: dict) -> list:
    """Each failed sign-off fact in one line with the log to read."""
    bad = []
    if res["drc"]["errors"]:
        bad.append(f"stage DRC: {res['drc']['errors']} errors {res['drc']['by_rule']}: read {res['drc']['log']}")
    if res["antenna"]["nets"] or res["antenna"]["pins"]:
        bad.append(f"stage check_antennas: {res['antenna']['nets']} net, {res['antenna']['pins']} pin violations: "
                   f"read {res['antenna']['report']}")
    if not res["lvs"]["match"]:
        bad.append(f"stage LVS: no match ({res['lvs']['detail']}): read {res['lvs']['log']}")
    for c, s in res["sta"].items():
        if s["setup_ws"] <= 0 or s["hold_ws"] < 0:
            bad.append(f"stage STA {c}: setup slack {s['setup_ws']} ns, hold {s['hold_ws']} ns at {CLOCK_NS} ns: read {OURS}/signoff/sta_{c}.log")
        if s["unmapped"] or s["unconstrained"] or s["errors"]:
            bad.append(f"stage STA {c}: {s['unmapped']} unmapped cells, {len(s['unconstrained'])} unconstrained lines: read {OURS}/signoff/sta_{c}.log")
    for k, v in res["sim"].items():
        if not v["ok"]:
            bad.append(f"stage sim {k}: {v['detail']}: read {v['log']}")
    if res["missing_row_cells"]:
        bad.append(f"stage ORFS: row cells missing from the routed netlist: {', '.join(res['missing_row_cells'])}")
    if not res["taps"]["ok"]:
        bad.append(f"stage ORFS tapcell: tap gap {res['taps']['max_gap_um']} um > {res['taps']['limit_um']} um or a row without end taps")
    if res["route"]["route_drc_errors"]:
        bad.append(f"stage ORFS route: {res['route']['route_drc_errors']} router DRC errors: read {OURS}/reports")
    return bad


if __name__ == "__main__":
    sys.exit(main())
