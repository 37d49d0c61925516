"""The files the grader trusts, hashed when it starts and checked again before any
check: our rule table, layers, template, CDL and Verilog, the verification and
characterisation code, the reference Liberty, and the kit's decks, device models and
magicrc. A file changed since start-up refuses the grading: a damaged checkout is
never trusted."""
import hashlib
from pathlib import Path

from ..verify.tools import pdk

ROOT = Path(__file__).resolve().parent.parent.parent


def reference_files() -> list:
    pkg = ROOT / "lessonfab"
    ours = [pkg / "rules.py", pkg / "layers.py", pkg / "template.py", pkg / "context.py"]
    for sub, pats in (("verify", ("*.py",)), ("grade", ("*.py",)), ("char", ("*.py", "templates/*.j2")),
                      ("cells", ("cdl/*.cdl", "verilog/*.v")), ("views", ("*.py",))):
        for pat in pats:
            ours += sorted((pkg / sub).glob(pat))
    ours += sorted((ROOT / "lib").glob("*.lib"))
    tech = pdk() / "libs.tech"
    kit = [p for d in (tech / "klayout" / "tech" / "drc", tech / "klayout" / "tech" / "lvs") for p in sorted(d.rglob("*"))
           if p.is_file() and p.suffix in (".drc", ".lvs", ".py", ".json", ".lylvs", ".lydrc")]
    kit += sorted((tech / "klayout" / "python" / "sg13g2_pycell_lib").glob("*.json"))
    kit += [tech / "magic" / "ihp-sg13g2.magicrc"] + sorted((tech / "ngspice" / "models").glob("*.lib"))
    return ours + kit


def digest(p: Path) -> str:
    try:
        return hashlib.sha256(p.read_bytes()).hexdigest()
    except OSError:
        return "missing"


def snapshot(files=None) -> dict:
    return {str(p): digest(p) for p in (files if files is not None else reference_files())}


def changed(snap: dict) -> list:
    """Files whose content differs from the snapshot (or that are gone), relative to the repository or the kit."""
    bad = []
    for p, h in snap.items():
        if digest(Path(p)) != h:
            q = Path(p)
            bad.append(str(q.relative_to(ROOT)) if q.is_relative_to(ROOT) else str(q))
    return bad
