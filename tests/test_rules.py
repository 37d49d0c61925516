"""The rule table equals the kit's deck, row by row."""
import dataclasses
import json

from lessonfab.rules import RULES, deck_mismatches
from lessonfab.verify.tools import deck_json


def deck():
    return json.loads(deck_json().read_text())["drc_rules"]


def test_every_row_equals_the_deck():
    assert deck_mismatches(RULES.values(), deck()) == []


def test_a_row_edited_below_its_rule_is_named():
    rows = list(RULES.values())
    bad = dataclasses.replace(RULES["M1_b"], value=RULES["M1_b"].value - 5)
    rows[rows.index(RULES["M1_b"])] = bad
    found = deck_mismatches(rows, deck())
    assert len(found) == 1 and found[0].startswith("M1.b (M1_b)")


def test_row_names_match_their_keys():
    for r in RULES.values():
        assert r.key.startswith(r.name.replace(".", "_")), r
