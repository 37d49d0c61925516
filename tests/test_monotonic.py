"""Input-slew monotonicity of every NLDM delay and transition table in the three built
Liberty files (issue 15; lessonfab/verify/monotonic.py states the measured noise: at most
0.67 % of a value against the same bench at a 1 ps step, taken as 0.7 %; a drop of more
than 1.4 % to the next slower input slew fails unless the 1 ps reference reproduces both
values within 0.7 %, i.e. the drop is the cell's own)."""
import pytest

from lessonfab import build
from lessonfab.char.corners import CORNERS
from lessonfab.verify import monotonic
from lessonfab.views import liberty


@pytest.mark.parametrize("corner", list(CORNERS))
def test_tables_do_not_fall_with_input_slew(manifest, corner, tmp_path):
    text = liberty.lib_path(build.BUILD, corner).read_text()
    assert len(monotonic.tables(text)) > 100      # every cell's tables were read
    bad = monotonic.check(text, corner, build.BUILD, tmp_path)
    assert not bad, "\n".join(bad)


def _damage(text: str, cell: str, related: str, table: str, factor: float) -> str:
    """text with the first value of the third row of cell's first `table` under related_pin
    `related` replaced by the second row's scaled by factor (< 1: a value that falls with a
    slower input)."""
    i = text.index(f"\n  cell ({cell}) {{")
    j = text.index(f'related_pin : "{related}";\n        timing_sense', i)   # an arc on an output pin
    k = text.index(f"{table} (", j)
    start = text.index('"', text.index("values", k))
    rows_end = text.index(");", start)
    rows = text[start:rows_end].split("\n")
    n = [r for r in range(len(rows)) if '"' in rows[r]][2]
    prev = rows[n - 1].strip().strip(",\\ ").strip('"').split(", ")
    vals = rows[n].strip().strip(",\\ ").strip('"').split(", ")
    vals[0] = f"{float(prev[0]) * factor:.6g}"
    new = '"' + ", ".join(vals) + '"'
    rows[n] = rows[n].replace(rows[n].strip().rstrip(",\\ ").rstrip(), new)
    return text[:start] + "\n".join(rows) + text[rows_end:]


def test_a_damaged_table_is_caught(manifest, tmp_path):
    """A value 5 % below its faster neighbour fails: in tgffr_x1's clear arc (a bench
    without the fine-step reference) at once, in an inverter's delay table because the
    1 ps reference of its bench disagrees."""
    text = liberty.lib_path(build.BUILD, "typ").read_text()
    assert not [d for d in monotonic.drops(text) if d[0]["cell"] in ("tgffr_x1", "inv_x1")
                and d[0]["related"] in ("RESET_B", "A")]
    ff = _damage(text, "tgffr_x1", "RESET_B", "cell_fall", 0.95)
    bad = monotonic.check(ff, "typ", build.BUILD, tmp_path / "ff", select=lambda t: t["related"] == "RESET_B")
    assert any(b.startswith("tgffr_x1 RESET_B->Q clear cell_fall") and "no fine-step reference" in b
               for b in bad), bad
    inv = _damage(text, "inv_x1", "A", "cell_fall", 0.95)
    bad = monotonic.check(inv, "typ", build.BUILD, tmp_path / "inv", select=lambda t: t["cell"] == "inv_x1")
    assert any(b.startswith("inv_x1 A->Y combinational cell_fall") and "1 ps reference" in b for b in bad), bad
