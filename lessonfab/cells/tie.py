"""Tie cells: no gate sits on a rail. A diode-connected device sets the gate of the
output device one threshold from its rail, so the output device is on hard."""
from ..draw.stack import Diff, Gate, Island, build

SIZES = {
    "tiehi": {"wn": 400, "wp": 1120},   # NMOS diode, PMOS output
    "tielo": {"wn": 740, "wp": 400},    # NMOS output, PMOS diode
}


def tiehi():
    s = SIZES["tiehi"]
    return build("tiehi", [Island(s["wn"], s["wp"], [Diff("VSS", "VDD"), Gate("g"), Diff("g", "L_HI")])],
                 ["L_HI"])


def tielo():
    s = SIZES["tielo"]
    return build("tielo", [Island(s["wn"], s["wp"], [Diff("VSS", "VDD"), Gate("g"), Diff("L_LO", "g")])],
                 ["L_LO"])
