"""Run with the kit's Python (it imports klayout): python lvsdb_xref.py RUN.lvsdb
Prints the comparison's own cross-reference as JSON: per circuit pair, every net,
device, pin and subcircuit pair that is not a plain match, and nets or pins paired
under different names (labels on the wrong shapes)."""
import json
import sys

import klayout.db as db


def name(o):
    return o.expanded_name() if o is not None else None


def main():
    lvs = db.LayoutVsSchematic()
    lvs.read(sys.argv[1])
    xref = lvs.xref()
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    out = []
    for cp in xref.each_circuit_pair():
        c = {"layout": cp.first() and cp.first().name, "schematic": cp.second() and cp.second().name,
             "status": str(cp.status()), "items": []}
        for kind, pairs in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                            ("pin", xref.each_pin_pair(cp)), ("subcircuit", xref.each_subcircuit_pair(cp))):
            for p in pairs:
                a, b = name(p.first()), name(p.second())
                renamed = kind in ("net", "pin") and a and b and a.upper() != b.upper() and not a.startswith("$")
                if p.status() not in ok or renamed:
                    c["items"].append({"kind": kind, "layout": a, "schematic": b, "status": str(p.status())})
        out.append(c)
    print(json.dumps(out))


if __name__ == "__main__":
    main()
