"""reports/montecarlo.md from build/montecarlo/ (written by `make montecarlo`), with the
histograms as PNG under build/montecarlo/hist/ (not committed; linked by path), and
targets(): issue 17's figures for reports/unmet.md."""
import json
from pathlib import Path

from ..char import mcstats
from ..char.corners import CORNERS
from ..char.mcbench import CAPTURE_BITS, RETENTION_S
from ..char.mcrun import SECTIONS
from ..views.verilog import REF_LOAD, REF_SLEW
from .png import histogram

ROOT = Path(__file__).resolve().parent.parent.parent
MC = ROOT / "build" / "montecarlo"
OUT = ROOT / "reports" / "montecarlo.md"
HIST = MC / "hist"
ISSUE = "issue 17"
# the cells issue 17 names (the cfgmux cells "when they exist")
ISSUE_CELLS = ("tgff_x1", "tspc15_x1", "lrff_x1", "cfglat_x1")
ISSUE_CELLS_WHEN_THEY_EXIST = ("cfgmux2_x1", "cfgmux4_x1")
WALL_GOAL_S = 15 * 60       # the default run on 8 cores
GOAL_CORES = 8
SIGMA_VT_TOLERANCE = 0.10

SEQ_BENCH = f"CLK and D slew {REF_SLEW} ns (20-80 %, S-shaped edge)"
FIGURES = {   # key: (label, unit, conditions)
    "clk_to_q_rise": ("clock-to-Q rise", "ns", f"{SEQ_BENCH}, Q load {REF_LOAD} pF, D settled"),
    "clk_to_q_fall": ("clock-to-Q fall", "ns", f"{SEQ_BENCH}, Q load {REF_LOAD} pF, D settled"),
    "d_to_q_rise": ("D -> Q rise (open)", "ns", f"D slew {REF_SLEW} ns, Q and QN load {REF_LOAD} pF"),
    "d_to_q_fall": ("D -> Q fall (open)", "ns", f"D slew {REF_SLEW} ns, Q and QN load {REF_LOAD} pF"),
    "setup_rise": ("setup, D rise", "ns", f"{SEQ_BENCH}, load 5 fF, clock-to-Q pushed out 10 %"),
    "setup_fall": ("setup, D fall", "ns", f"{SEQ_BENCH}, load 5 fF, clock-to-Q pushed out 10 %"),
}
# configured multiplexers (char/mcmux.py): one configuration per data input selected
MUX_INPUTS = ("A0", "A1", "A2", "A3")
MUX_BENCH = (f"data slew {REF_SLEW} ns (20-80 %, S-shaped edge), X load {REF_LOAD} pF, the selects (DC) and the "
             "other data inputs at the characterised side state")
for _p in MUX_INPUTS:
    for _e in ("rise", "fall"):
        FIGURES[f"{_p.lower()}_to_x_{_e}"] = (f"{_p} -> X {_e} ({_p} selected)", "ns", MUX_BENCH)
CHECKS = {
    "capture_250": f"captures a {CAPTURE_BITS}-bit pattern at 250 MHz",
    "capture_fmax": f"captures a {CAPTURE_BITS}-bit pattern at the highest characterised clock",
    "kept_clk0_q0": "keeps Q = 0, CLK stopped low 1 ms",
    "kept_clk0_q1": "keeps Q = 1, CLK stopped low 1 ms",
    "kept_clk1_q0": "keeps Q = 0, CLK stopped high 1 ms",
    "kept_clk1_q1": "keeps Q = 1, CLK stopped high 1 ms",
    "kept_en0_q0": "keeps Q = 0, enable closed 1 ms",
    "kept_en0_q1": "keeps Q = 1, enable closed 1 ms",
}
for _p in MUX_INPUTS:
    CHECKS[f"x_follows_{_p.lower()}_250"] = (
        f"X follows {_p} (selected; the other data inputs opposite) at 250 MHz: within 10 % of its rail 2 ns "
        "after each data edge and at the end of each bit")
MUX_ALL = "X follows the selected input at 250 MHz in every configuration"
MUX_ALL_KEY = "x_follows_all_250"
# the damaged copies tests/test_montecarlo.py runs at the CI size (build/montecarlo/ci_damage.json)
CI_DAMAGE = ("keeper too strong to be written (tspc15_x1)", "keeper too strong to be written (cfglat_x1)",
             "keeper left floating (lrff_x1)", "transmission-gate device missing (cfgmux2_x1)")
MUX_FIGURES = {f"{p.lower()}_to_x_{e}" for p in MUX_INPUTS for e in ("rise", "fall")}
LATCH_CHECKS = {"capture_250": f"writes a {CAPTURE_BITS}-bit pattern at 250 MHz (write-ability: the keeper "
                               "loses to the write path)"}


def load(cell: str, corner: str) -> dict | None:
    f = MC / f"{cell}_{corner}.json"
    return json.loads(f.read_text()) if f.exists() else None


def results() -> list:
    from ..char.montecarlo import cells
    return [r for c in cells() for k in SECTIONS if (r := load(c, k))]


def fmt(x, unit="ns") -> str:
    return "-" if x is None else f"{x:.4f}"


def figure_table(r: dict) -> list:
    rows = ["| figure | nominal | mean | sigma | mean + 3 sigma | worst | measured | histogram |",
            "|---|---|---|---|---|---|---|---|"]
    for key, (label, unit, _) in FIGURES.items():
        vals = [s.get(key) for s in r["samples"] if key in s]
        if not vals:
            continue
        sp = mcstats.spread(vals)
        nom = r["nominal"].get(key)
        if sp is None:
            rows.append(f"| {label} {unit} | {fmt(nom)} | - | - | - | - | {sum(v is not None for v in vals)} of "
                        f"{len(vals)} | - |")
            continue
        png = HIST / f"{r['cell']}_{r['corner']}_{key}.png"
        h = histogram(vals, png, nominal=nom)
        link = f"[png](../{png.relative_to(ROOT)}) {h['lo']:.4f}..{h['hi']:.4f}, {len(h['counts'])} bins"
        rows.append(f"| {label} {unit} | {fmt(nom)} | {sp['mean']:.4f} | {sp['sigma']:.4f} | {sp['mean_3sigma']:.4f} | "
                    f"{sp['worst']:.4f} | {sp['n']} of {len(vals)} | {link} |")
    return rows


def failures(r: dict) -> list:
    """(key, label, failing seeds, n) per pass/fail check and per figure not measured. A
    clock-stop state the cell holds only dynamically by design (mcff.DYNAMIC) is labelled
    so: its count is what the bench measured, not a failure of the cell."""
    from ..char.mcff import DYNAMIC
    out, latch = [], any("kept_en0_q0" in s for s in r["samples"])
    keys = [k for k in CHECKS if any(k in s for s in r["samples"])]
    for k in keys:
        seeds = [s["seed"] for s in r["samples"] if not s.get(k, False)]
        label = LATCH_CHECKS.get(k, CHECKS[k]) if latch else CHECKS[k]
        if k in DYNAMIC.get(r["cell"], ()):
            label += " (dynamic by design, labs/lab3/README.md: not a target)"
        if k == "capture_fmax":
            label += f" ({r['context'].get('fmax_ghz', '?')} GHz)" if r.get("context", {}).get("fmax_ghz") else ""
        out.append((k, label, seeds, len(r["samples"])))
    mux = mux_keys(r)
    if len(mux) > 1:         # a sample fails when any configuration fails
        out.append((MUX_ALL_KEY, MUX_ALL, [s["seed"] for s in r["samples"] if not all(s.get(k, False) for k in mux)],
                    len(r["samples"])))
    for key, (label, _, _) in FIGURES.items():
        vals = [s for s in r["samples"] if key in s]
        if vals:
            what = "X went 0, 1, 0" if key in MUX_FIGURES else "Q captured; setup: a bracket found"
            out.append((None, f"{label} measured ({what})", [s["seed"] for s in vals if s[key] is None], len(vals)))
    return out


def mux_keys(r: dict) -> list:
    """The configured multiplexer's pass/fail keys present in r (one per configuration)."""
    return [k for k in CHECKS if k.startswith("x_follows_") and any(k in s for s in r["samples"])]


def nominal(r: dict, key: str | None):
    """The nominal device's verdict on a check (None: not run)."""
    if key == MUX_ALL_KEY:
        vals = [r["nominal"].get(k) for k in mux_keys(r)]
        return None if None in vals else all(vals)
    return r["nominal"].get(key) if key else None


def failure_table(r: dict) -> list:
    rows = ["| check | failing samples (95 % confidence) | failing seeds (first 8) | nominal device |",
            "|---|---|---|---|"]
    for key, label, seeds, n in failures(r):
        nom = nominal(r, key)
        nom_t = "-" if key is None or nom is None else ("pass" if nom else "fail")
        rows.append(f"| {label} | {mcstats.rate_text(len(seeds), n)} | {', '.join(map(str, seeds[:8])) or '-'} | "
                    f"{nom_t} |")
    return rows


def convergence_table(r: dict) -> list:
    n = len(r["samples"])
    ns = mcstats.steps(n)
    rows = ["| estimate | " + " | ".join(f"N = {x}" for x in ns) + " |", "|---" * (len(ns) + 1) + "|"]
    for key, (label, unit, _) in FIGURES.items():
        if not any(key in s for s in r["samples"]):
            continue
        cells = []
        for x in ns:
            sp = mcstats.spread([s.get(key) for s in r["samples"][:x]])
            cells.append("-" if sp is None else f"{sp['mean']:.4f} / {sp['sigma']:.4f}")
        rows.append(f"| {label} mean / sigma {unit} | " + " | ".join(cells) + " |")
    for _, label, seeds, _ in failures(r):
        if not seeds:
            continue
        cells = [mcstats.rate_text(sum(1 for s in r["samples"][:x] if s["seed"] in seeds), x) for x in ns]
        rows.append(f"| {label}: failures | " + " | ".join(cells) + " |")
    return rows


def sigma_vt() -> dict | None:
    f = MC / "sigmavt.json"
    return json.loads(f.read_text()) if f.exists() else None


def write(path: Path = OUT) -> None:
    rs = results()
    lines = ["# Monte Carlo: mismatch on the storage cells and the configured multiplexers", "",
             "Generated by `make montecarlo` (`python -m lessonfab.char.montecarlo`, lessonfab/char/mcff.py, "
             "mclatch.py, mcmux.py) from build/montecarlo/. Extracted netlists (Magic C-only, build/pex/), the kit's "
             "mismatch sections of cornerMOSlv.lib read in place: typ = mos_tt_mismatch (1.20 V, 25 C), "
             "slow = mos_ss_mismatch (1.08 V, 125 C); the stock stat and mismatch sections do not combine, so "
             "process variation is not included here. 'nominal' is the same bench on the plain section "
             "(mos_tt, mos_ss). Sample i is drawn by ngspice's own `setseed <seed>; reset` with seed = first "
             "seed + i: `python -m lessonfab.char.montecarlo --cells CELL --corners CORNER --seeds SEED` repeats "
             "one sample alone. A failure count of 0 gives its one-sided 95 % upper bound (0 of 200: < 1.5 %), "
             "otherwise the exact (Clopper-Pearson) 95 % interval. Histograms: grey the samples, blue the mean, "
             "red the nominal device; the range and bins are given beside each link.", ""]
    sv = sigma_vt()
    lines += ["## sigma-Vt of a minimum device", ""]
    if sv:
        lines += ["Constant-current threshold (|Vgs| of a diode-connected device at 100 nA x W/L) of minimum "
                  "devices (W = Act.a, L = Gat.a), against the kit's formula "
                  "delvto_mm / sqrt(m l w 1e12) (lessonfab/char/sigmavt.py).", "",
                  "| device | W x L um | current nA | devices | sigma bench mV | formula mV | ratio | corner |",
                  "|---|---|---|---|---|---|---|---|"]
        for k, x in sv.items():
            lines.append(f"| sg13_lv_{k} | {x['w_um']:.2f} x {x['l_um']:.2f} | {x['i_na']:.1f} | {x['n']} | "
                         f"{x['sigma_mv']:.2f} | {x['formula_mv']:.2f} | {x['ratio']:.3f} | {x['corner']} |")
        lines.append("")
    else:
        lines += ["Not measured (build/montecarlo/sigmavt.json missing: run `make montecarlo`).", ""]
    if not rs:
        lines += ["No Monte Carlo results in build/montecarlo/: run `make montecarlo`.", ""]
    else:
        lines += ["## The run", ""]
        runs = {}            # the results of one invocation share its run record
        for r in rs:
            runs.setdefault(json.dumps(r["run"], sort_keys=True), []).append(r)
        for group in runs.values():
            run, r0 = group[0]["run"], group[0]
            lines += [f"{len(run['cells'])} cells ({', '.join(run['cells'])}) x {len(run['corners'])} corners, "
                      f"N = {r0['n']} samples each (seeds {r0['seed']}..{r0['seed'] + r0['n'] - 1}): "
                      f"{run['wall_s']:.0f} s wall with {run['jobs']} ngspice jobs, {run['cpu_s']:.0f} CPU s.", ""]
        lines += ["ngspice CPU seconds per bench (a multiplexer's benches summed over its configurations):", "",
                  "| cell | corner | " + " | ".join(sorted({b for r in rs for b in r.get('cpu_s', {})})) + " |",
                  "|---" * (2 + len({b for r in rs for b in r.get('cpu_s', {})})) + "|"]
        benches = sorted({b for r in rs for b in r.get("cpu_s", {})})
        for r in rs:
            lines.append(f"| {r['cell']} | {r['corner']} | " + " | ".join(str(r.get("cpu_s", {}).get(b, "-"))
                                                                         for b in benches) + " |")
        lines.append("")
        for r in rs:
            c = CORNERS[r["corner"]]
            lines += [f"## {r['cell']} at {r['corner']} ({r['section']}, {c.vdd} V, {c.temp} C)", ""]
            conds = {}
            for k in FIGURES:
                if any(k in s for s in r["samples"]):
                    conds.setdefault(FIGURES[k][2], []).append(FIGURES[k][0])
            lines += ["; ".join(f"{', '.join(labels)}: {cond}" for cond, labels in conds.items()) + ".", ""]
            if mux_keys(r):
                from ..char import mcmux
                lines += ["Configurations (the selects are DC sources for the whole transient, one bench per "
                          "configuration): " + "; ".join(f"{p} selected: {mcmux.select_text(r['cell'], p)}"
                                                        for p, _ in mcmux.configs(r["cell"])) + ".", ""]
            lines += figure_table(r) + [""]
            lines += ["Pass/fail checks:" if mux_keys(r) else
                      f"Pass/fail checks (a clock stop of {RETENTION_S * 1e3:g} ms is run at slow only):", ""]
            lines += failure_table(r) + [""]
            lines += ["Convergence against N (the first N samples):", ""] + convergence_table(r) + [""]
            if r["log"]:
                lines += ["Notes from the run: " + "; ".join(r["log"][:10]) + ("; ..." if len(r["log"]) > 10 else ""), ""]
    path.write_text("\n".join(lines) + "\n")


def targets() -> list:
    """Issue 17's stated figures: N >= 200 for every cell named, write-ability of cfglat_x1
    at slow in every sample, the configured multiplexers following the selected input at
    250 MHz in every sample and configuration, sigma-Vt within 10 %, the default run
    (every cell) under 15 min on 8 cores, the CI size catching every damaged copy
    (tests/test_montecarlo.py: a keeper too strong in tspc15_x1 and cfglat_x1, a keeper
    left floating in lrff_x1, cfgmux2_x1 with one transmission-gate device removed)."""
    from ..cells import REGISTRY
    from ..char.montecarlo import N_DEFAULT, bench_kind, cells
    from .unmet import Target, not_measured
    out = []
    for cell in ISSUE_CELLS + tuple(c for c in ISSUE_CELLS_WHEN_THEY_EXIST if c in REGISTRY):
        for corner in SECTIONS:
            fig = f"{cell} Monte Carlo at {corner}, N samples"
            if cell not in REGISTRY:
                out.append(Target(fig, f">= {N_DEFAULT}", f"not measured ({cell} not in the registry)", corner, False, ISSUE))
                continue
            if bench_kind(cell) is None:
                out.append(Target(fig, f">= {N_DEFAULT}", f"not measured (no Monte Carlo bench for kind "
                                  f"{REGISTRY[cell].kind})", corner, False, ISSUE))
                continue
            r = load(cell, corner)
            n = len(r["samples"]) if r else 0
            out.append(Target(fig, f">= {N_DEFAULT}", f"{n}" if r else "not measured", corner, n >= N_DEFAULT, ISSUE))
    r = load("cfglat_x1", "slow")
    fig = "cfglat_x1 write-ability at slow (every sample written through the keeper)"
    if r is None:
        out.append(not_measured(fig, "0 failing samples", "slow", ISSUE))
    else:
        k = sum(1 for s in r["samples"] if not s.get("capture_250", False))
        out.append(Target(fig, "0 failing samples", mcstats.rate_text(k, len(r["samples"])), "slow", k == 0, ISSUE))
    for cell in ISSUE_CELLS_WHEN_THEY_EXIST:
        if bench_kind(cell) != "mux":
            continue
        for corner in SECTIONS:
            fig = f"{cell} {MUX_ALL} (every sample)"
            r = load(cell, corner)
            if r is None:
                out.append(not_measured(fig, "0 failing samples", corner, ISSUE))
                continue
            keys = mux_keys(r)
            k = sum(1 for s in r["samples"] if not keys or not all(s.get(x, False) for x in keys))
            out.append(Target(fig, "0 failing samples", mcstats.rate_text(k, len(r["samples"])), corner, k == 0, ISSUE))
    sv = sigma_vt()
    for kind in ("nmos", "pmos"):
        fig = f"sigma-Vt of a minimum sg13_lv_{kind}, bench / kit formula"
        if sv is None:
            out.append(not_measured(fig, "within 10 %", "typ", ISSUE))
        else:
            x = sv[kind]["ratio"]
            out.append(Target(fig, "within 10 %", f"{x:.3f}", sv[kind]["corner"], abs(x - 1) <= SIGMA_VT_TOLERANCE, ISSUE))
    fig = f"make montecarlo (default N, every cell) wall time on {GOAL_CORES} cores"
    rs = results()
    if not rs:
        out.append(not_measured(fig, f"< {WALL_GOAL_S // 60} min", "-", ISSUE))
    else:
        run = rs[0]["run"]
        missing = sorted(set(cells()) - set(run["cells"]))
        full = rs[0]["n"] >= N_DEFAULT and set(run["corners"]) == set(SECTIONS) and not missing
        est = run["cpu_s"] / GOAL_CORES
        measured = f"{run['wall_s']:.0f} s with {run['jobs']} jobs ({run['cpu_s']:.0f} CPU s: {est:.0f} s on " \
                   f"{GOAL_CORES} idle cores at best)" + (f"; that run did not include {', '.join(missing)}"
                                                          if missing else "")
        out.append(Target(fig, f"< {WALL_GOAL_S} s", measured, "-",
                          full and run["jobs"] >= GOAL_CORES and run["wall_s"] < WALL_GOAL_S, ISSUE))
    f = MC / "ci_damage.json"
    fig = "CI size catches a floating keeper, a keeper too strong to be written and a missing transmission-gate device"
    if not f.exists():
        out.append(not_measured(fig, "every one caught", "slow", ISSUE))
    else:
        d = json.loads(f.read_text())
        absent = [k for k in CI_DAMAGE if k not in d]
        ok = all(x["caught"] for x in d.values()) and not absent
        out.append(Target(fig, "every one caught", "; ".join(f"{k}: {x['detail']}" for k, x in d.items())
                          + "".join(f"; {k}: not run" for k in absent), "slow", ok, ISSUE))
    return out
