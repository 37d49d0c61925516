"""Kit layer numbers (GDS layer, datatype), as named in rule_decks/layers_def.drc.

tests/test_layers.py reads layers_def.drc and fails if any row here differs.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str        # kit layer name (layers_def.drc variable is <name.lower()>_<purpose>)
    purpose: str     # drw, pin or text
    layer: int
    datatype: int

    @property
    def deck_name(self) -> str:
        return f"{self.name.lower()}_{self.purpose}"


ACTIV = Layer("Activ", "drw", 1, 0)
GATPOLY = Layer("GatPoly", "drw", 5, 0)
CONT = Layer("Cont", "drw", 6, 0)
METAL1 = Layer("Metal1", "drw", 8, 0)
METAL1_PIN = Layer("Metal1", "pin", 8, 2)
METAL1_TEXT = Layer("Metal1", "text", 8, 25)
METAL2 = Layer("Metal2", "drw", 10, 0)
PSD = Layer("pSD", "drw", 14, 0)
VIA1 = Layer("Via1", "drw", 19, 0)
NWELL = Layer("NWell", "drw", 31, 0)
PRBOUNDARY = Layer("prBoundary", "drw", 189, 0)
RECOG_DIODE = Layer("Recog", "diode", 99, 31)   # marks the antenna diode (LVS: dantenna)

METAL2_TEXT = Layer("Metal2", "text", 10, 25)
VIA2 = Layer("Via2", "drw", 29, 0)
METAL3 = Layer("Metal3", "drw", 30, 0)
METAL3_TEXT = Layer("Metal3", "text", 30, 25)

ALL = (ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, PSD, VIA1,
       NWELL, PRBOUNDARY, RECOG_DIODE)
# What a cell of ours may draw: the grader rejects anything else.
ALLOWED = {(l.layer, l.datatype) for l in ALL}
# What the configuration-chain blocks (lessonfab/chain) add above the cells.
BLOCK = (METAL2_TEXT, VIA2, METAL3, METAL3_TEXT)
