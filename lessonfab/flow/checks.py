"""Facts read from the routed block: cells by master (DEF), tap spacing per row, and
which registered row cells the routed netlist uses."""
import re
from collections import Counter, defaultdict
from pathlib import Path

from .. import template as T
from ..cells import REGISTRY
from .design import row_cells

COMP = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


def components(def_text: str) -> list:
    """(instance, master, x, y) in DEF units from the COMPONENTS section."""
    body = def_text.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    out = []
    for line in body.split(";"):
        m = COMP.match(line.replace("\n", " "))
        if m:
            out.append((m.group(1), m.group(2), int(m.group(3)), int(m.group(4))))
    return out


def dbu(def_text: str) -> int:
    return int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))


def cell_counts(def_text: str) -> dict:
    return dict(Counter(m for _, m, _, _ in components(def_text)))


def tap_rows(def_text: str) -> dict:
    """Per row (y in nm): largest tap-to-tap centre distance (nm), and whether the row
    begins and ends with a tap."""
    scale = 1000 // dbu(def_text)
    width = {n: s.make().width for n, s in REGISTRY.items()}
    rows = defaultdict(list)
    for _, m, x, y in components(def_text):
        if m in REGISTRY:
            rows[y * scale].append((x * scale, m))
    tap = [n for n, s in REGISTRY.items() if s.kind == "tap"][0]
    out = {}
    for y, cells in rows.items():
        cells.sort()
        taps = [x + width[tap] // 2 for x, m in cells if m == tap]
        gaps = [b - a for a, b in zip(taps, taps[1:])]
        out[y] = {"max_gap": max(gaps) if gaps else None, "ends_with_taps": cells[0][1] == tap and cells[-1][1] == tap}
    return out


def tap_ok(def_text: str) -> tuple:
    rows = tap_rows(def_text)
    worst = max((r["max_gap"] or 0) for r in rows.values())
    ends = all(r["ends_with_taps"] for r in rows.values())
    return worst, ends, worst <= T.TAP_PITCH and ends


def masters_in_netlist(verilog: str) -> set:
    return set(re.findall(r"^\s*(\w+)\s+\\?\S+\s*\(", verilog, re.M)) & set(REGISTRY)


def missing_row_cells(verilog: str) -> list:
    used = masters_in_netlist(verilog)
    return [n for n in row_cells() if n not in used]
