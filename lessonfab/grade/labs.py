"""What each lab asks for and how it is graded."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Lab:
    name: str
    cell: str                  # the cell the student draws (its CDL and model are the lab's own)
    neighbours: tuple          # reference cells it must abut
    delay_bound: float         # student delay may be at most this times the reference's
    time_limit_s: int = 120
    memory_mb: int = 2048
    devices: tuple = ()        # ((census key, count), ...) counted in the LVS-extracted layout netlist
    capture_mhz: float = 0.0   # flip-flops: must capture a data pattern at this clock, typ and slow
    widened_feet: bool = False  # lab 3: N5, N8 at least 1.5x N2 in the layout (grade/seqchecks.py)
    static_bound_na: tuple = ()  # ((corner, nA), ...): every state's static current under it


# lab 3's cell as ../shared/reference/001_85581764d2ef836f.txt (section 3) states it
TSPC15_DEVICES = (("total", 15), ("nmos", 6), ("pmos", 9), ("clock_gates", 4), ("clock_nmos", 3),
                  ("clock_pmos", 1))

LABS = {
    "lab1": Lab("lab1", "inv_x1", ("inv_x1", "buf_x2", "tiehi", "tielo", "fill1"), 1.25),
    "lab2": Lab("lab2", "tgff_x1", ("tgff_x1", "inv_x1", "buf_x2", "tiehi", "fill1"), 1.25, 240,
                capture_mhz=250),
    "lab3": Lab("lab3", "tspc15_x1", ("tspc15_x1", "tgff_x1", "inv_x1", "tielo", "fill1"), 1.25, 240,
                devices=TSPC15_DEVICES, capture_mhz=250, widened_feet=True,
                static_bound_na=(("typ", 2.0), ("slow", 10.0))),
}
