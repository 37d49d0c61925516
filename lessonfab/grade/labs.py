"""What each lab asks for and how it is graded.

A lab names the cell the student draws (its CDL and Verilog model are the lab's own,
never the student's), the further cells it also draws, the reference cells it must
abut, its bounds and limits. Checks beyond the standard ones (see grade/job.py) are
functions in `checks`: each takes the grading context g (grade/job.py, Graded: g.lab,
g.work, g.student cells, g.lvs_netlist, g.pex, g.placed, g.ref_lib) and returns rows
(name, ok, message) or (name, ok, message, status); when what it needs is missing
(an earlier check failed) it returns (name, False, "not run: <why>", "not run").
"""
from dataclasses import dataclass

from . import keeper


@dataclass(frozen=True)
class Lab:
    name: str
    cell: str                  # the cell graded by LVS, function and timing
    neighbours: tuple          # reference cells it must abut
    delay_bound: float         # student delay may be at most this times the reference's
    also: tuple = ()           # further cells the student draws, each in OUT/<name>.gds (lab 1: the tap)
    time_limit_s: int = 60     # the generator, wall clock (CPU time the same)
    memory_mb: int = 2048      # the generator's address space
    grade_limit_s: int = 300   # the whole submission: after this everything is killed and a verdict given
    max_gds_mb: int = 2        # a generator may write no larger file (and a GDS over it is failed)
    max_polygons: int = 20000  # per cell, counted through references and arrays before anything is flattened
    max_area: float = 3.0      # bounding box at most this times the library cell's area
    devices: tuple = ()        # ((census key, count), ...) counted in the LVS-extracted layout netlist
    capture_mhz: float = 0.0   # flip-flops: must capture a data pattern at this clock, typ and slow
    tool_time_s: int = 300     # each DRC and LVS run
    tool_memory_mb: int = 8192 # each process of a DRC or LVS run (address space)
    checks: tuple = ()         # more check functions, run last
    widened_feet: bool = False  # lab 3: N5, N8 at least 1.5x N2 in the layout (grade/seqchecks.py)
    static_bound_na: tuple = ()  # ((corner, nA), ...): every state's static current under it
    schematic: object = None   # g -> the CDL text LVS compares with (default: the cell's own CDL); ValueError
                               # when the submission's declared sizes are unusable

    @property
    def cells(self) -> tuple:
        return (self.cell,) + self.also


# lab 3's cell as ../shared/reference/001_85581764d2ef836f.txt (section 3) states it
TSPC15_DEVICES = (("total", 15), ("nmos", 6), ("pmos", 9), ("clock_gates", 4), ("clock_nmos", 3),
                  ("clock_pmos", 1))

# lab 4's cell: 12 devices (cdl/cfglat_x1.cdl), no gate on CLK
CFGLAT_DEVICES = (("total", 12), ("nmos", 6), ("pmos", 6), ("clock_gates", 0))


def seq_checks(g) -> list:
    from .seqchecks import checks
    return checks(g)


def lab4_checks(g) -> list:
    """Lab 4's own checks (grade/lab4.py): the write against the keeper and the static
    bench on the student's extraction, and the handout's answer."""
    from . import lab4
    names = ("writes against the keeper (slow)", "holds every state, static current (slow)")
    if g.pex is None:
        rows = [(n, False, "not run: no extraction of the cell", "not run") for n in names]
    else:
        net = g.pex.c_only.resolve()
        rows = [lab4.write_check(g.lab, net, g.out, g.work), lab4.static_check(g.lab, net, g.out, g.work)]
    return rows + [lab4.answer_check(g.lab, None, g.out, g.work)]


LABS = {
    "lab1": Lab("lab1", "inv_x1", ("inv_x1", "buf_x2", "tiehi", "tielo", "fill1"), 1.25, also=("tap",),
                grade_limit_s=180),
    "lab2": Lab("lab2", "tgff_x1", ("tgff_x1", "inv_x1", "buf_x2", "tiehi", "fill1"), 1.25, capture_mhz=250),
    "lab3": Lab("lab3", "tspc15_x1", ("tspc15_x1", "tgff_x1", "inv_x1", "tielo", "fill1"), 1.25,
                devices=TSPC15_DEVICES, capture_mhz=250, widened_feet=True,
                static_bound_na=(("typ", 2.0), ("slow", 10.0)), checks=(seq_checks,)),
    "lab4": Lab("lab4", "cfglat_x1", ("cfglat_x1", "tgff_x1", "inv_x1", "tielo", "fill1"), 1.25,
                devices=CFGLAT_DEVICES, checks=(lab4_checks,)),
    # lab 5: the configured multiplexer; its function check drives SN as !S (a latch's Q and QN)
    "lab5": Lab("lab5", "cfgmux2_x1", ("cfgmux2_x1", "inv_x1", "buf_x2", "tiehi", "fill1"), 1.25),
    # lab 7 (issue 17): tspc15_x1's keeper stage sized for a yield at slow, graded by Monte Carlo
    "lab7": Lab("lab7", "tspc15_x1", ("tspc15_x1", "tgff_x1", "inv_x1", "tielo", "fill1"), 1.25,
                devices=TSPC15_DEVICES, capture_mhz=250, checks=(keeper.check,), schematic=keeper.schematic,
                grade_limit_s=420),
}
