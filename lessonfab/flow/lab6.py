"""`make lab6`: each design of tests/cases/lab6/ (a folder with design.json) synthesised
and routed twice, side by side.

Flow A: ORFS on the stock ihp-sg13g2 platform, the kit's sg13g2_stdcell alone (the
design's behavioural wrappers for anything that is a configuration or routing cell in
ours). Flow B: ORFS on our platform (build/platform/lessonfab: our site, our taps at the
derived pitch, our Liberty; the dynamic flip-flops are dont_use there), the design's
wrappers instantiating our cells; its merged GDS signed off with the kit's DRC and LVS.
Every netlist (RTL, each synthesised one, each routed one) runs the design's own
testbench in Icarus; OpenSTA times the routed netlists with their SPEF at typ and slow and
reports power with the activity of the routed netlist's own simulation (VCD).

design.json: top, verilog (paths, ${FLOW_HOME} allowed), rtl_wrappers / kit_wrappers /
lf_wrappers (the same modules: behavioural for the RTL simulation, from the kit's cells
for flow A (default: the behavioural ones), from ours for flow B), testbench and its top,
clock port, extra_clocks, period_ns, io_fraction (input/output delay; a testbench with a
parameter IO_FRACTION gets it), core_utilization, place_density, dont_use ({"A": [...],
"B": [...]}, added to each platform's own).
A course drops a folder in and runs `make lab6 DESIGNS=name`: a run of chosen designs
writes build/lab6/lab6_<names>.md and result_<names>.json; only the run of every design
writes reports/lab6.md and build/lab6/result.json (the figures reports/unmet.md reads).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import checks, lvsnet, orfs, platform, signoff, sta
from .platform import BUILD, PLATFORM, PLATFORM_DIR, ROOT, flow_home

CASES = ROOT / "tests" / "cases" / "lab6"
WORK = BUILD / "lab6"
CI_WORK = WORK / "ci"        # CI's share runs apart: the full run's results stay
KIT_CELLS = "sg13g2_stdcell"
SIM_LIMIT_S = 600            # one testbench run (gate level: seconds here); past it, no verdict


class Failed(RuntimeError):
    pass


@dataclass
class Design:
    name: str
    folder: Path
    top: str
    verilog: list
    testbench: Path
    tb_top: str
    clock: str
    period_ns: float
    rtl_wrappers: list = field(default_factory=list)
    lf_wrappers: list = field(default_factory=list)
    kit_wrappers: list = field(default_factory=list)
    extra_clocks: list = field(default_factory=list)
    core_utilization: float = 30
    place_density: float = 0.6
    io_fraction: float = 0.2
    dont_use: dict = field(default_factory=dict)     # {"A": [cells], "B": [cells]}: a lab's experiment


def _path(folder: Path, p: str) -> Path:
    p = p.replace("${FLOW_HOME}", str(flow_home()))
    q = Path(p)
    return q if q.is_absolute() else folder / q


def load(folder: Path) -> Design:
    """A design folder; a missing or malformed design.json, or a file it names that does
    not exist, is one line naming the file and what is wrong."""
    f = folder / "design.json"
    try:
        d = json.loads(f.read_text())
    except FileNotFoundError:
        raise Failed(f"{f}: missing (a lab 6 design folder needs design.json)")
    except json.JSONDecodeError as e:
        raise Failed(f"{f}: not valid JSON ({e})")
    need = ("top", "verilog", "testbench", "tb_top", "clock", "period_ns")
    missing = [k for k in need if k not in d]
    if missing:
        raise Failed(f"{f}: missing keys {', '.join(missing)}")
    des = Design(folder.name, folder, d["top"], [_path(folder, p) for p in d["verilog"]],
                 _path(folder, d["testbench"]), d["tb_top"], d["clock"], float(d["period_ns"]),
                 [_path(folder, p) for p in d.get("rtl_wrappers", [])],
                 [_path(folder, p) for p in d.get("lf_wrappers", [])],
                 [_path(folder, p) for p in d.get("kit_wrappers", d.get("rtl_wrappers", []))],
                 list(d.get("extra_clocks", [])),
                 float(d.get("core_utilization", 30)), float(d.get("place_density", 0.6)),
                 float(d.get("io_fraction", 0.2)), dict(d.get("dont_use", {})))
    if set(des.dont_use) - {"A", "B"}:
        raise Failed(f"{f}: dont_use takes the flows A and B only, not {', '.join(set(des.dont_use) - {'A', 'B'})}")
    for p in des.verilog + [des.testbench] + des.rtl_wrappers + des.lf_wrappers + des.kit_wrappers:
        if not p.exists():
            raise Failed(f"{f}: names {p}, which does not exist")
    return des


def designs(names=None) -> list:
    found = sorted(p for p in CASES.iterdir() if (p / "design.json").exists())
    if names:
        by = {p.name: p for p in found}
        bad = [n for n in names if n not in by]
        if bad:
            raise Failed(f"no design folder {', '.join(bad)} in {CASES} (have {', '.join(by)})")
        found = [by[n] for n in names]
    return [load(p) for p in found]


# --- the two flows ------------------------------------------------------------------

FLOWS = {"A": "ihp-sg13g2", "B": PLATFORM}


def sdc(d: Design) -> str:
    extra = "".join(f"create_clock -name {c} -period $clk_period [get_ports {c}]\n" for c in d.extra_clocks)
    return (f"current_design {d.top}\nset clk_period {d.period_ns}\n"
            f"create_clock -name core_clock -period $clk_period [get_ports {d.clock}]\n{extra}"
            f"set_input_delay [expr $clk_period * {d.io_fraction}] -clock core_clock [all_inputs -no_clocks]\n"
            f"set_output_delay [expr $clk_period * {d.io_fraction}] -clock core_clock [all_outputs]\n")


def non_static_flip_flops(lib: Path | None = None) -> list:
    """Flip-flops flow B must not map onto: dont_use in our typ Liberty (they lose a
    state, measured: tspc15_x1) or held to their own clock limits (lrff_x1's CLK slew),
    which a synthesised design's clock tree is not held to. dfflibmap would otherwise take
    the smallest."""
    from ..cells import REGISTRY
    text = (lib or platform.LIB / platform.CORNER_LIBS["typ"]).read_text()
    out = []
    for n, s in REGISTRY.items():
        if s.kind != "seq":
            continue
        body = re.search(rf"\n  cell \({n}\) \{{(.*?)\n    pin", text, re.S)
        if s.max_clk_slew_ns is not None or (body and "dont_use : true" in body.group(1)):
            out.append(n)
    return out


def config(d: Design, flow: str, work: Path) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    (work / "constraint.sdc").write_text(sdc(d))
    verilog = d.verilog + (d.kit_wrappers if flow == "A" else d.lf_wrappers)
    lines = [f"export DESIGN_NAME = {d.top}", f"export DESIGN_NICKNAME = {d.name}",
             f"export PLATFORM = {FLOWS[flow]}"]
    # both platforms add their own dont_use cells to this list (+=)
    dont_use = (non_static_flip_flops() if flow == "B" else []) + list(d.dont_use.get(flow, []))
    if flow == "B":
        lines.append(f"export PLATFORM_DIR = {PLATFORM_DIR}")
    if dont_use:
        lines.append(f"export DONT_USE_CELLS = {' '.join(dont_use)}")
    lines += [f"export VERILOG_FILES = {' '.join(map(str, verilog))}", f"export SDC_FILE = {work / 'constraint.sdc'}",
              f"export CORE_UTILIZATION = {d.core_utilization}", f"export PLACE_DENSITY = {d.place_density}",
              "export USE_FILL = 1", ""]
    cfg = work / "config.mk"
    cfg.write_text("\n".join(lines))
    return cfg


def synth_stats(dirs: dict) -> dict:
    """Cell area and instances by master from the synthesised netlist's report."""
    rep = dirs["reports"] / "synth_stat.txt"
    text = rep.read_text() if rep.exists() else ""
    area = re.search(r"Chip area for (?:top )?module .*?:\s*([\d.]+)", text)
    return {"synth_area_um2": float(area.group(1)) if area else None}


def masters(netlist: str, known: set) -> dict:
    """Instances by master in a flat Verilog netlist (only masters in known)."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+(?:\\\S+|\w+)\s*\(", netlist, re.M):
        if m.group(1) in known:
            out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


def lib_cells(lib_text: str) -> dict:
    """{cell: area} of a Liberty text."""
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r'cell\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?area\s*:\s*([\d.]+)', lib_text)}


def corner_lib(flow: str, corner: str) -> Path:
    if flow == "B":
        return platform.LIB / platform.CORNER_LIBS[corner]
    from ..kit import KIT_LIB
    return flow_home() / "platforms" / "ihp-sg13g2" / "lib" / KIT_LIB[corner]


def models(flow: str) -> list:
    if flow == "B":
        return [platform.LIB / "lessonfab.v"]
    from ..verify.tools import pdk
    v = pdk() / "libs.ref" / KIT_CELLS / "verilog"
    return [v / "sg13g2_stdcell.v", v / "sg13g2_udp.v"]


def simulate(d: Design, sources: list, work: Path, name: str, gate: bool, vcd: Path | None = None) -> dict:
    """The design's testbench on these sources; PASS/FAILED read from its last verdict line."""
    work.mkdir(parents=True, exist_ok=True)
    vvp, log = work / f"{name}.vvp", work / f"{name}.log"
    defs = [f"-P{d.tb_top}.PERIOD={d.period_ns}"] + (["-DGATE"] if gate else []) + \
           ([f'-DVCD="{vcd}"'] if vcd else [])
    if re.search(r"parameter\s+IO_FRACTION\b", d.testbench.read_text()):
        defs.append(f"-P{d.tb_top}.IO_FRACTION={d.io_fraction}")   # the SDC's input/output delay
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), *defs, "-s", d.tb_top,
                        str(d.testbench), *map(str, sources)], capture_output=True, text=True)
    if p.returncode != 0:
        log.write_text(p.stdout + p.stderr)
        return {"ok": False, "detail": f"iverilog failed: read {log}", "log": str(log)}
    try:
        q = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=SIM_LIMIT_S)
    except subprocess.TimeoutExpired:
        log.write_text(p.stdout + p.stderr + f"\nvvp stopped after {SIM_LIMIT_S} s\n")
        return {"ok": False, "detail": f"no verdict within {SIM_LIMIT_S} s: read {log}", "log": str(log)}
    log.write_text(p.stdout + p.stderr + q.stdout + q.stderr)
    last = [l for l in q.stdout.splitlines() if l.startswith(("PASS", "FAILED"))]
    ok = bool(last) and last[-1].startswith("PASS")
    return {"ok": ok, "detail": last[-1] if last else f"no verdict: read {log}", "log": str(log)}


def power(lib: Path, netlist: Path, sdc_file: Path, spef: Path, vcd: Path, top: str, scope: str, log: Path) -> dict:
    """OpenSTA report_power with the routed netlist's simulated activity (W), and how
    many pins the VCD left unannotated (they would take OpenSTA's default activity)."""
    tcl = log.with_suffix(".tcl")
    tcl.write_text(f"read_liberty {lib}\nread_verilog {netlist}\nlink_design {top}\nread_sdc {sdc_file}\n"
                   f"read_spef {spef}\nset_propagated_clock [all_clocks]\nread_vcd -scope {scope} {vcd}\n"
                   "report_activity_annotation\nreport_power -digits 6\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True, timeout=900)
    log.write_text(p.stdout + p.stderr)
    m = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", p.stdout, re.M)
    if p.returncode != 0 or not m:
        raise RuntimeError(f"OpenSTA report_power failed: read {log}")
    internal, switching, leakage, total = (float(x) for x in m.groups())
    groups = {g.lower(): float(t) for g, t in
              re.findall(r"^(Sequential|Combinational|Clock)\s+\S+\s+\S+\s+\S+\s+([-\d.eE+]+)", p.stdout, re.M)}
    ann = re.search(r"^vcd\s+(\d+)", p.stdout, re.M)
    un = re.search(r"^unannotated\s+(\d+)", p.stdout, re.M)
    return {"internal_w": internal, "switching_w": switching, "leakage_w": leakage, "total_w": total,
            "groups_w": groups, "annotated_pins": int(ann.group(1)) if ann else None,
            "unannotated_pins": int(un.group(1)) if un else None}


def timed(times: dict, name: str, fn, *args, tag: str = ""):
    """Run one stage, print it, record its wall time under name."""
    t0 = time.time()
    print(f"[lab6] {tag}{name} ...", flush=True)
    try:
        out = fn(*args)
    except (orfs.StageFailed, RuntimeError, FileNotFoundError, ValueError, KeyError) as e:
        raise Failed(f"lab6: {tag}{name} failed: {e}") from e
    times[name] = round(time.time() - t0, 1)
    return out


def placed(def_text: str, areas: dict) -> dict:
    """Placed cells of the routed DEF: {master: count} of the logic (no tap, fill, decap),
    taps, and the standard-cell area without fill and decap (taps included: our cells are
    tapless, the kit's carry their ties inside)."""
    counts = checks.cell_counts(def_text)
    logic = {m: n for m, n in counts.items() if not re.search(r"fill|decap|^tap$", m)}
    taps = {m: n for m, n in counts.items() if re.fullmatch(r"tap", m)}
    out = {"logic_cells": logic, "logic_area_um2": round(sum(areas[m] * n for m, n in logic.items()), 2),
           "taps": sum(taps.values()), "tap_area_um2": round(sum(areas[m] * n for m, n in taps.items()), 2)}
    out["cell_area_um2"] = round(out["logic_area_um2"] + out["tap_area_um2"], 2)
    return out


def run_flow(d: Design, flow: str, full: bool, root: Path = WORK) -> dict:
    """One design through one flow: synthesis only (full=False) or to a routed, timed
    and simulated netlist; flow B with sign-off (the kit's DRC and LVS)."""
    work = root / d.name / flow
    cfg = config(d, flow, work)
    dirs = orfs.design_dirs(work, FLOWS[flow], d.name)
    tag = f"{d.name} flow {flow} "
    times, res = {}, {"flow": flow, "design": d.name, "period_ns": d.period_ns, "io_fraction": d.io_fraction,
                      "full": full}
    stages = orfs.STAGES if full else ("synth",)
    res["stage_seconds"] = {k: round(v, 1) for k, v in
                            timed(times, f"ORFS {'/'.join(stages)}", orfs.run, cfg, work, stages, tag=tag).items()}
    del times[f"ORFS {'/'.join(stages)}"]
    lib_typ = corner_lib(flow, "typ")
    areas = lib_cells(lib_typ.read_text())
    synth_v = dirs["results"] / "1_2_yosys.v"
    res["synth"] = {"cells": masters(synth_v.read_text(), set(areas))}
    res["synth"]["cell_area_um2"] = round(sum(areas[m] * n for m, n in res["synth"]["cells"].items()), 2)
    res["synth"]["sim"] = timed(times, "sim synthesised", simulate, d, [synth_v] + models(flow), work / "sim",
                                "sim_synth", True, tag=tag)
    if full:
        r = dirs["results"]
        rep = json.loads((dirs["logs"] / "6_report.json").read_text())
        route = json.loads((dirs["logs"] / "5_2_route.json").read_text())
        final_v = r / "6_final.v"
        res["route"] = {"core_area_um2": rep["finish__design__core__area"],
                        "utilisation": rep.get("finish__design__instance__utilization"),
                        **placed((r / "6_final.def").read_text(), areas),
                        "wirelength_um": route["detailedroute__route__wirelength"],
                        "route_drc_errors": route["detailedroute__route__drc_errors"]}
        vcd = work / "sim" / "routed.vcd"
        res["route"]["sim"] = timed(times, "sim routed", simulate, d, [final_v] + models(flow), work / "sim",
                                    "sim_routed", True, vcd, tag=tag)
        res["sta"] = {}
        for corner in ("typ", "slow"):
            s = timed(times, f"STA {corner}", sta.run, corner_lib(flow, corner), final_v, r / "6_final.sdc",
                      r / "6_final.spef", d.top, work / f"sta_{corner}.log", tag=tag)
            res["sta"][corner] = {k: s[k] for k in ("setup_ws", "hold_ws", "setup_tns", "hold_tns", "unmapped",
                                                    "errors")}
            res["sta"][corner]["unconstrained_endpoints"] = [u for u in s["unconstrained"]
                                                             if not u.startswith("Warning")]
        if res["route"]["sim"]["ok"]:
            res["power"] = timed(times, "power", power, lib_typ, final_v, r / "6_final.sdc", r / "6_final.spef",
                                 vcd, d.top, f"{d.tb_top}/dut", work / "power.log", tag=tag)
        if flow == "B":
            sign = work / "signoff"
            sign.mkdir(exist_ok=True)
            cdl = timed(times, "write_cdl", signoff.write_cdl, r / "6_final.odb",
                        PLATFORM_DIR / "cdl" / "lessonfab.cdl", sign / f"{d.top}.cdl", sign / "write_cdl.log", tag=tag)
            flat = lvsnet.write(cdl, PLATFORM_DIR / "cdl" / "lessonfab.cdl", d.top, sign / f"{d.top}_flat.cdl")
            drc = timed(times, "DRC", signoff.drc, r / "6_final.gds", d.top, sign / "drc", orfs.num_cores(), tag=tag)
            res["drc"] = {"errors": drc.errors, "by_rule": drc.by_rule, "log": str(sign / "drc" / "run_drc.log")}
            lvs = timed(times, "LVS", signoff.lvs, r / "6_final.gds", flat, d.top, sign / "lvs", tag=tag)
            res["lvs"] = {"match": lvs.match, "detail": lvs.detail, "log": str(lvs.log)}
    res["seconds"] = times
    return res


def verdicts(res: dict) -> list:
    """Every failed fact of one flow run, one line each."""
    bad = []
    tag = f"{res['design']} flow {res['flow']}"
    for k in ("synth", "route"):
        if k in res and not res[k]["sim"]["ok"]:
            bad.append(f"{tag}: the {k} netlist fails its testbench ({res[k]['sim']['detail']}): read {res[k]['sim']['log']}")
    if "drc" in res and res["drc"]["errors"]:
        bad.append(f"{tag}: kit DRC {res['drc']['errors']} errors {res['drc']['by_rule']}: read {res['drc']['log']}")
    if "lvs" in res and not res["lvs"]["match"]:
        bad.append(f"{tag}: kit LVS does not match ({res['lvs']['detail']}): read {res['lvs']['log']}")
    if "route" in res and res["route"]["route_drc_errors"]:
        bad.append(f"{tag}: {res['route']['route_drc_errors']} router DRC errors")
    for c, s in res.get("sta", {}).items():
        if s["unmapped"] or s["errors"]:
            bad.append(f"{tag}: OpenSTA at {c}: {s['unmapped']} unmapped cells, errors {s['errors'][:2]}")
    if "route" in res and res["route"]["sim"]["ok"] and "power" not in res:
        bad.append(f"{tag}: no power figure")
    return bad


def cpu_seconds() -> float:
    """CPU time of this process and its finished children (user + system)."""
    import resource
    return sum(getattr(resource.getrusage(w), f) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for f in ("ru_utime", "ru_stime"))


def ci_share(d: Design, flow: str) -> bool | None:
    """CI's share (issue 16): None = not run, False = synthesis and its simulation, True =
    the whole flow. Flow B of the tile to sign-off; both syntheses of every other design."""
    if d.name == "tile":
        return True if flow == "B" else None
    return False


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--designs", nargs="*", help="design folders in tests/cases/lab6 (default: all)")
    ap.add_argument("--ci", action="store_true",
                    help="CI's share, in build/lab6/ci: flow B of the tile with sign-off, and both syntheses "
                         "of gcd; its report is build/lab6/ci/lab6.md (reports/lab6.md is the full run's)")
    ap.add_argument("--no-report", action="store_true")
    a = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    root = CI_WORK if a.ci else WORK
    # the full run's figures (reports/lab6.md, build/lab6/result.json) are replaced only by a full run
    suffix = "" if a.ci or not a.designs else "_" + "_".join(a.designs)
    results, bad = {}, []
    t0, c0 = time.time(), cpu_seconds()
    try:
        ds = designs(a.designs)
        timed({}, "platform", platform.generate)
        for d in ds:
            rtl = timed({}, "sim RTL", simulate, d, d.verilog + d.rtl_wrappers, root / d.name / "rtl", "sim_rtl",
                        False, tag=f"{d.name} ")
            results[f"{d.name}/rtl"] = {"design": d.name, "flow": "rtl", "period_ns": d.period_ns, "sim": rtl}
            if not rtl["ok"]:
                bad.append(f"{d.name}: the RTL fails its testbench ({rtl['detail']}): read {rtl['log']}")
            for flow in ("A", "B"):
                full = ci_share(d, flow) if a.ci else True
                if full is None:
                    continue
                r = run_flow(d, flow, full, root)
                results[f"{d.name}/{flow}"] = r
                bad += verdicts(r)
                (root / d.name / flow / "result.json").write_text(json.dumps(r, indent=1))
    except Failed as e:
        print(str(e), file=sys.stderr)
        return 1
    results["run"] = {"wall_s": round(time.time() - t0, 1), "cpu_s": round(cpu_seconds() - c0, 1),
                      "cores": orfs.num_cores(), "ci": a.ci, "ok": not bad, "failed": bad}
    (root / f"result{suffix}.json").write_text(json.dumps(results, indent=1))
    from ..cost import record
    if a.ci or not suffix:
        record("lab6_ci" if a.ci else "lab6", results["run"]["wall_s"], results["run"]["cpu_s"])
    if not a.no_report:
        from . import lab6report
        out = lab6report.write(results, ci=a.ci, out=root / f"lab6{suffix}.md" if a.ci or suffix else None)
        print(f"[lab6] wrote {out}")
    for b in bad:
        print(f"lab6: {b}", file=sys.stderr)
    print(f"[lab6] {'PASS' if not bad else 'FAIL'}: {sum(1 for k in results if k[-2:] in ('/A', '/B'))} flow runs in {results['run']['wall_s']:.0f} s "
          f"wall, {results['run']['cpu_s']:.0f} s CPU")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
