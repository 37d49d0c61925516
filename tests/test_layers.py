"""Layer numbers equal the kit's rule_decks/layers_def.drc."""
import re

from lessonfab import layers as L
from lessonfab.verify.tools import klayout_tech


def deck_layers():
    text = (klayout_tech() / "drc" / "rule_decks" / "layers_def.drc").read_text()
    return {m[0]: (int(m[1]), int(m[2]))
            for m in re.findall(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M)}


def test_layer_numbers_equal_the_deck():
    d = deck_layers()
    for layer in L.ALL + L.BLOCK:
        assert d.get(layer.deck_name) == (layer.layer, layer.datatype), layer
