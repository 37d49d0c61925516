"""No cell of ours equals a kit cell: a KLayout XOR of Activ, GatPoly and Metal1
between every cell of ours and every sg13g2_stdcell cell, aligned at the origin and
at every shift over the site grid (whole sites in x, rows aligned at VSS or at
VDD), reporting the smallest XOR area found per cell.

Runs under $PYTHON_EXE (klayout.db): python uniqueness.py OURS.gds KIT.gds SITE_NM OUT.json
"""
import json
import sys

import klayout.db as db

LAYERS = ((1, 0), (5, 0), (8, 0))   # Activ, GatPoly, Metal1 (checked against the deck in tests)


def regions(layout, cell):
    out = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out.append(r.merged())
    return out


def xor_area(a, b, dx, dy) -> float:
    t = db.Trans(dx, dy)
    return sum((ra ^ rb.transformed(t)).area() for ra, rb in zip(a, b))


def main(ours_path, kit_path, site_nm, out_path):
    ours, kit = db.Layout(), db.Layout()
    ours.read(ours_path)
    kit.read(kit_path)
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise SystemExit(f"{kit_path}: database unit {kit.dbu} differs from ours {ours.dbu}")
    site = int(round(site_nm / 1000 / ours.dbu))
    kit_cells = [(c.name, regions(kit, c), c.bbox()) for c in kit.each_cell() if c.name.startswith("sg13g2_")]
    result = {}
    for c in ours.top_cells():
        mine = regions(ours, c)
        mb = c.bbox()
        best = None
        for name, theirs, kb in kit_cells:
            shifts_x = range(-(kb.width() // site) - 1, mb.width() // site + 2)
            for dy in (0, mb.height() - kb.height(), mb.top - kb.top):
                for k in shifts_x:
                    a = xor_area(mine, theirs, k * site, dy)
                    if best is None or a < best[0]:
                        best = (a, name, k, dy)
        area_um2 = best[0] * ours.dbu * ours.dbu
        result[c.name] = {"min_xor_um2": round(area_um2, 4), "kit_cell": best[1],
                          "shift_sites": best[2], "equal": best[0] == 0}
    with open(out_path, "w") as f:
        json.dump(result, f, indent=1)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4])
