"""sigma-Vt of a single minimum device from the Monte Carlo bench, against the kit's formula.

The kit's mismatch models (sg13g2_moslv_mod_mismatch.lib) shift each instance's threshold
by delvto = agauss(0, <dev>_delvto_mm / sqrt(m*l*w*1e12), 1), the *_mm values in
sg13g2_moslv_mismatch.lib (both read in place). The bench: minimum devices (W = Act.a,
L = Gat.a of the rule table), each diode-connected and fed a constant current
I = ID_PER_SQUARE x W/L, so its |Vgs| is a constant-current threshold; a sample (seed)
holds DEVICES of each type, drawn by the same setseed/reset as every other bench
(mcrun). sigma(|Vgs|) over all samples is compared with the formula's sigma.

    python -m lessonfab.char.sigmavt [--corner typ] [--samples 20]
"""
import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

from ..rules import rule
from ..verify.tools import pdk
from .mcrun import Bench, Sample, corner as mc_corner, run

ID_PER_SQUARE = 100e-9       # A: the constant-current threshold criterion
DEVICES = 25                 # of each type per sample
SAMPLES = 40                 # 1000 devices of each type: sigma known to ~2 % (1/sqrt(2 x 1000))
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def minimum_device() -> tuple:
    """(W, L) in metres: the narrowest Activ and the shortest gate of the rule table."""
    return rule("Act_a") * 1e-9, rule("Gat_a") * 1e-9


def kit_mm(kind: str) -> float:
    """<kind>_delvto_mm from the kit's sg13g2_moslv_mismatch.lib (V)."""
    text = (pdk() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    m = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([-+\deE.]+)", text, re.M)
    if not m:
        raise ValueError(f"sg13g2_moslv_mismatch.lib: no sg13g2_lv_{kind}_delvto_mm")
    return float(m.group(1))


def formula_sigma(kind: str, w: float, l: float, m: int = 1) -> float:
    """The kit's sigma of delvto (V): delvto_mm / sqrt(m*l*w*1e12)."""
    return kit_mm(kind) / math.sqrt(m * l * w * 1e12)


def bench(v: float, shift_ps: float = 0) -> Bench:
    w, l = minimum_device()
    i = ID_PER_SQUARE * w / l
    els, meas = [], []
    for kind, model in KINDS.items():
        for k in range(DEVICES):
            g = f"g{kind[0]}{k}"
            if kind == "nmos":    # drain = gate, source and bulk at 0 V; current from VDD
                els += [f"I{g} vdd {g} {i:.6e}", f"X{g} {g} {g} 0 0 {model} w={w:.4e} l={l:.4e}"]
            else:                 # source and bulk at VDD, drain = gate, current to ground
                els += [f"I{g} {g} 0 {i:.6e}", f"X{g} {g} {g} vdd vdd {model} w={w:.4e} l={l:.4e}"]
            meas.append(f"v{g} find v({g}) at=0.5p")
    return Bench("sigma-Vt", [], meas, 1e-12, 1e-12, elements=els, save=("vdd",))


def measure(corner: str = "typ", samples: int = SAMPLES, seed: int = 1, work: Path | None = None,
            nominal: bool = False) -> dict:
    """{kind: {'sigma_mv', 'formula_mv', 'ratio', 'n', 'mean_mv'}}: |Vgs| at the threshold
    current over samples x DEVICES devices; seeds seed .. seed + samples - 1. nominal: the
    plain section (no mismatch: sigma 0, the comparison must fail)."""
    c = mc_corner(corner, nominal)
    work = work or Path("build") / "montecarlo" / "sigmavt"
    m = run(None, None, c, lambda sh: bench(c.vdd, sh), {}, [Sample(s) for s in range(seed, seed + samples)], work)
    w, l = minimum_device()
    out = {}
    for kind in KINDS:
        vals = []
        for s in m.values():
            for k in range(DEVICES):
                x = s.get(f"vg{kind[0]}{k}")
                if x is None:
                    raise RuntimeError(f"sigma-Vt: {kind} device {k} has no operating point; see {work}")
                vals.append(x if kind == "nmos" else c.vdd - x)
        sig = statistics.stdev(vals)
        f = formula_sigma(kind, w, l)
        out[kind] = {"sigma_mv": sig * 1e3, "formula_mv": f * 1e3, "ratio": sig / f, "n": len(vals),
                     "mean_mv": statistics.fmean(vals) * 1e3, "w_um": w * 1e6, "l_um": l * 1e6,
                     "i_na": ID_PER_SQUARE * w / l * 1e9, "corner": corner, "seeds": [seed, seed + samples - 1]}
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lessonfab.char.sigmavt")
    ap.add_argument("--corner", default="typ", choices=("typ", "slow"))
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    r = measure(a.corner, a.samples, a.seed)
    print(json.dumps(r, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
