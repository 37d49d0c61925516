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


LABS = {
    "lab1": Lab("lab1", "inv_x1", ("inv_x1", "buf_x2", "tiehi", "tielo", "fill1"), 1.25),
}
