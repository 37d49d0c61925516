"""Read-only facts about the kit's own cells (sg13g2_stdcell), for comparison."""
import re

from .verify.tools import pdk


def kit_sizes() -> dict:
    """{macro: (width_um, height_um)} from the kit's LEF."""
    lef = pdk() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    text = lef.read_text()
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}


KIT_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def kit_lib(corner: str) -> str:
    """Text of the kit's Liberty at one of our corners."""
    return (pdk() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIB[corner]).read_text()


def kit_subckt(name: str, kind: str = "cdl") -> str:
    """One cell's .subckt from the kit's CDL (kind 'cdl') or SPICE netlist ('spice')."""
    base = pdk() / "libs.ref" / "sg13g2_stdcell"
    path = base / "cdl" / "sg13g2_stdcell.cdl" if kind == "cdl" else base / "spice" / "sg13g2_stdcell.spice"
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", path.read_text(), re.S | re.M | re.I)
    if not m:
        raise ValueError(f"{path}: no subckt {name}")
    return m.group(0) + "\n"


def kit_gds():
    return pdk() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def kit_hash(*extra) -> str:
    """A key for measurements of the kit's own cells: the hashes of the kit files they
    read (GDS, CDL, the ngspice models) and of the bench sources given in extra. A kit
    bench cached under this key runs once per kit version (and bench version)."""
    import hashlib
    from pathlib import Path
    h = hashlib.sha256()
    models = pdk() / "libs.tech" / "ngspice" / "models"
    files = [kit_gds(), pdk() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl",
             *sorted(models.glob("*.lib")), *[Path(e) for e in extra]]
    for f in files:
        h.update(str(f.name).encode())
        h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()[:16]
