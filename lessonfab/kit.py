"""Read-only facts about the kit's own cells (sg13g2_stdcell), for comparison."""
import re

from .verify.tools import pdk


def kit_sizes() -> dict:
    """{macro: (width_um, height_um)} from the kit's LEF."""
    lef = pdk() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    text = lef.read_text()
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}
