"""The rule table: every kit DRC rule the generator uses, one row each.

Values are transcribed from the kit's deck
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
(key "drc_rules", micrometres) into integer nanometres (areas in nm^2).
tests/test_rules.py compares every row with that file.
"""
from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str       # as the deck prints it, e.g. "Cnt.b"
    key: str        # json key, e.g. "Cnt_b"
    section: str    # layout-rules section, e.g. "5.14"
    kind: str       # width | space | enclosure | extension | area | max-distance
    layers: tuple   # kit layer names the rule speaks of
    value: int      # nm, or nm^2 for kind == "area"

    @property
    def deck_value(self) -> float:
        """The value in the deck's units (um or um^2)."""
        return self.value / (1e6 if self.kind == "area" else 1e3)


_ROWS = (
    Rule("NW.a", "NW_a", "5.1", "width", ("NWell",), 620),
    Rule("NW.b", "NW_b", "5.1", "space", ("NWell",), 620),
    Rule("NW.c", "NW_c", "5.1", "enclosure", ("NWell", "Activ"), 310),
    Rule("NW.d", "NW_d", "5.1", "space", ("NWell", "Activ"), 310),
    Rule("NW.e", "NW_e", "5.1", "enclosure", ("NWell", "Activ"), 240),
    Rule("NW.f", "NW_f", "5.1", "space", ("NWell", "Activ"), 240),
    Rule("Act.a", "Act_a", "5.5", "width", ("Activ",), 150),
    Rule("Act.b", "Act_b", "5.5", "space", ("Activ",), 210),
    Rule("Act.d", "Act_d", "5.5", "area", ("Activ",), 122000),
    Rule("Gat.a", "Gat_a", "5.8", "width", ("GatPoly",), 130),
    Rule("Gat.b", "Gat_b", "5.8", "space", ("GatPoly",), 180),
    Rule("Gat.c", "Gat_c", "5.8", "extension", ("GatPoly", "Activ"), 180),
    Rule("Gat.d", "Gat_d", "5.8", "space", ("GatPoly", "Activ"), 70),
    Rule("Gat.e", "Gat_e", "5.8", "area", ("GatPoly",), 90000),
    Rule("pSD.a", "pSD_a", "5.10", "width", ("pSD",), 310),
    Rule("pSD.b", "pSD_b", "5.10", "space", ("pSD",), 310),
    Rule("pSD.c", "pSD_c", "5.10", "enclosure", ("pSD", "Activ"), 180),
    Rule("pSD.c1", "pSD_c1", "5.10", "enclosure", ("pSD", "Activ"), 30),
    Rule("pSD.d", "pSD_d", "5.10", "space", ("pSD", "Activ"), 180),
    Rule("pSD.d1", "pSD_d1", "5.10", "space", ("pSD", "Activ"), 30),
    Rule("pSD.i", "pSD_i", "5.10", "enclosure", ("pSD", "GatPoly"), 300),
    Rule("pSD.j", "pSD_j", "5.10", "space", ("pSD", "GatPoly"), 300),
    Rule("pSD.k", "pSD_k", "5.10", "area", ("pSD",), 250000),
    Rule("Cnt.a", "Cnt_a", "5.14", "width", ("Cont",), 160),
    Rule("Cnt.b", "Cnt_b", "5.14", "space", ("Cont",), 180),
    Rule("Cnt.c", "Cnt_c", "5.14", "enclosure", ("Activ", "Cont"), 70),
    Rule("Cnt.d", "Cnt_d", "5.14", "enclosure", ("GatPoly", "Cont"), 70),
    Rule("Cnt.e", "Cnt_e", "5.14", "space", ("Cont", "Activ"), 140),
    Rule("Cnt.f", "Cnt_f", "5.14", "space", ("Cont", "GatPoly"), 110),
    Rule("Cnt.g1", "Cnt_g1", "5.14", "space", ("pSD", "Cont"), 90),
    Rule("Cnt.g2", "Cnt_g2", "5.14", "enclosure", ("pSD", "Cont"), 90),
    Rule("M1.a", "M1_a", "5.16", "width", ("Metal1",), 160),
    Rule("M1.b", "M1_b", "5.16", "space", ("Metal1",), 180),
    Rule("M1.c", "M1_c", "5.16", "enclosure", ("Metal1", "Cont"), 0),
    Rule("M1.c1", "M1_c1", "5.16", "enclosure", ("Metal1", "Cont"), 50),
    Rule("M1.d", "M1_d", "5.16", "area", ("Metal1",), 90000),
    Rule("M1.e", "M1_e", "5.16", "space", ("Metal1",), 220),
    Rule("M1.e", "M1_e_w", "5.16", "width", ("Metal1",), 300),
    Rule("V1.a", "V1_a", "5.19", "width", ("Via1",), 190),
    Rule("V1.c", "V1_c", "5.19", "enclosure", ("Metal1", "Via1"), 10),
    Rule("V1.c1", "V1_c1", "5.19", "enclosure", ("Metal1", "Via1"), 50),
    # Metal2, Metal3 and the vias: the configuration-chain blocks route on them (lessonfab/chain)
    Rule("V1.b", "V1_b", "5.19", "space", ("Via1",), 220),
    Rule("Mn.a", "Mn_a", "5.17", "width", ("Metal2", "Metal3"), 200),
    Rule("Mn.b", "Mn_b", "5.17", "space", ("Metal2", "Metal3"), 210),
    Rule("Mn.c", "Mn_c", "5.17", "enclosure", ("Metal2", "Metal3", "Via1", "Via2"), 5),
    Rule("Mn.d", "Mn_d", "5.17", "area", ("Metal2", "Metal3"), 144000),
    Rule("Vn.a", "Vn_a", "5.20", "width", ("Via2",), 190),
    Rule("Vn.b", "Vn_b", "5.20", "space", ("Via2",), 220),
    Rule("Vn.c", "Vn_c", "5.20", "enclosure", ("Metal2", "Via2"), 5),
    Rule("Vn.c1", "Vn_c1", "5.20", "enclosure", ("Metal2", "Via2"), 50),
    Rule("LU.a", "LU_a", "7.2", "max-distance", ("Activ", "NWell"), 20000),
    Rule("LU.b", "LU_b", "7.2", "max-distance", ("Activ", "pSD"), 20000),
)

RULES = {r.key: r for r in _ROWS}


def rule(key: str) -> int:
    """Value of a rule in nm (nm^2 for areas), by its json key."""
    return RULES[key].value


def deck_mismatches(rows, deck: dict) -> list:
    """Rows whose value differs from the deck's drc_rules (one line per row)."""
    bad = []
    for r in rows:
        if r.key not in deck:
            bad.append(f"{r.name} ({r.key}): not in the deck")
            continue
        want = round(deck[r.key] * (1e6 if r.kind == "area" else 1e3))
        if r.value != want:
            bad.append(f"{r.name} ({r.key}): table {r.value}, deck {want}")
    return bad
