"""Inverters and the buffer: one island of shared-diffusion fingers per stage."""
from ..draw.stack import Diff, Gate, Island, build

# Device sizes (nm): the only numbers this module states.
SIZES = {
    "inv_x1": {"wn": 740, "wp": 1120, "fingers": 1},
    "inv_x2": {"wn": 740, "wp": 1120, "fingers": 2},
    "buf_x2": {"wn_in": 500, "wp_in": 740, "wn": 740, "wp": 1120, "fingers": 2},
}


def fingers(a: str, y: str, n: int) -> list:
    """Columns of an n-finger inverter: supply, gate, output, gate, supply, ..."""
    cols = [Diff("VSS", "VDD")]
    for k in range(n):
        cols += [Gate(a), Diff(y, y) if k % 2 == 0 else Diff("VSS", "VDD")]
    return cols


def inv(name: str):
    s = SIZES[name]
    return build(name, [Island(s["wn"], s["wp"], fingers("A", "Y", s["fingers"]))], ["A", "Y"])


def inv_x1():
    return inv("inv_x1")


def inv_x2():
    return inv("inv_x2")


def buf_x2():
    s = SIZES["buf_x2"]
    return build("buf_x2", [
        Island(s["wn_in"], s["wp_in"], fingers("A", "n1", 1)),
        Island(s["wn"], s["wp"], fingers("n1", "X", s["fingers"])),
    ], ["A", "X"])
