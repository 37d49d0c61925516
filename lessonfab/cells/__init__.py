"""The cell registry: every cell of the library, its generator and its views."""
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..char.tables import LOADS_PF, SLEWS_NS
from . import inv, logic, tap, tgff, tie, tspc

REF_CLK_SLEW_NS = SLEWS_NS[1]   # 0.174 ns, the reference slew of every table

HERE = Path(__file__).parent


@dataclass(frozen=True)
class CellSpec:
    name: str
    lab: int
    make: Callable
    kit_peer: str | None      # sg13g2_stdcell cell of the same function
    kind: str = "logic"       # logic | seq | tie | tap | fill
    outputs: tuple = ()       # ((pin, Liberty function), ...)
    inputs: tuple = ()        # input pins in port order
    seq: tuple = ()           # flip-flops: (clock pin, data pin, output pin), rising edge
    max_clk_slew_ns: float | None = None   # flip-flops: the slowest clock edge characterised
    max_load_pf: float | None = None       # the largest output load characterised

    @property
    def has_devices(self) -> bool:
        return self.kind in ("logic", "seq", "tie")

    @property
    def clean_alone(self) -> bool:
        """Tap and fill cells must be DRC-clean on their own; the rest need taps."""
        return self.kind in ("tap", "fill")

    @property
    def cdl(self) -> Path:
        return HERE / "cdl" / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return HERE / "verilog" / f"{self.name}.v"


REGISTRY = {s.name: s for s in (
    CellSpec("inv_x1", 1, inv.inv_x1, "sg13g2_inv_1", outputs=(("Y", "!A"),), inputs=("A",)),
    CellSpec("inv_x2", 1, inv.inv_x2, "sg13g2_inv_2", outputs=(("Y", "!A"),), inputs=("A",)),
    CellSpec("buf_x2", 1, inv.buf_x2, "sg13g2_buf_2", outputs=(("X", "A"),), inputs=("A",)),
    CellSpec("tiehi", 1, tie.tiehi, "sg13g2_tiehi", "tie", outputs=(("L_HI", "1"),)),
    CellSpec("tielo", 1, tie.tielo, "sg13g2_tielo", "tie", outputs=(("L_LO", "0"),)),
    CellSpec("tgff_x1", 2, tgff.tgff_x1, "sg13g2_dfrbpq_1", "seq", outputs=(("Q", "IQ"),),
             inputs=("CLK", "D"), seq=("CLK", "D", "Q")),
    # Q is the dynamic stage's own node (the paper has no buffer): at slow it does not reach
    # its rail within the clock's high phase into 0.18 pF (measured), so its load stops below
    CellSpec("tspc15_x1", 3, tspc.tspc15_x1, "sg13g2_dfrbpq_1", "seq", outputs=(("Q", "IQ"),),
             inputs=("CLK", "D"), seq=("CLK", "D", "Q"), max_load_pf=LOADS_PF[2]),
    # with a 0.33 ns CLK edge at fast its header P1 and clocked feet conduct together (measured)

    CellSpec("lrff_x1", 3, tspc.lrff_x1, "sg13g2_dfrbpq_1", "seq", outputs=(("Q", "IQ"),),
             inputs=("CLK", "D"), seq=("CLK", "D", "Q"), max_clk_slew_ns=REF_CLK_SLEW_NS),
    # lab 5 / issue 14: what a synthesised design maps onto (lessonfab/cells/logic.py)
    CellSpec("nand2_x1", 5, logic.nand2_x1, "sg13g2_nand2_1", outputs=(("Y", "!(A&B)"),), inputs=("A", "B")),
    CellSpec("nor2_x1", 5, logic.nor2_x1, "sg13g2_nor2_1", outputs=(("Y", "!(A|B)"),), inputs=("A", "B")),
    CellSpec("aoi21_x1", 5, logic.aoi21_x1, "sg13g2_a21oi_1", outputs=(("Y", "!((A1&A2)|B1)"),),
             inputs=("A1", "A2", "B1")),
    CellSpec("oai21_x1", 5, logic.oai21_x1, "sg13g2_o21ai_1", outputs=(("Y", "!((A1|A2)&B1)"),),
             inputs=("A1", "A2", "B1")),
    CellSpec("nand2_x2", 5, logic.nand2_x2, "sg13g2_nand2_2", outputs=(("Y", "!(A&B)"),), inputs=("A", "B")),
    CellSpec("nor2_x2", 5, logic.nor2_x2, "sg13g2_nor2_2", outputs=(("Y", "!(A|B)"),), inputs=("A", "B")),
    CellSpec("xor2_x1", 5, logic.xor2_x1, "sg13g2_xor2_1", outputs=(("X", "(A^B)"),), inputs=("A", "B")),
    CellSpec("xnor2_x1", 5, logic.xnor2_x1, "sg13g2_xnor2_1", outputs=(("Y", "!(A^B)"),), inputs=("A", "B")),
    CellSpec("mux2_x1", 5, logic.mux2_x1, "sg13g2_mux2_1", outputs=(("X", "(S&A1)|(!S&A0)"),),
             inputs=("A0", "A1", "S")),
    CellSpec("inv_x4", 5, logic.inv_x4, "sg13g2_inv_4", outputs=(("Y", "!A"),), inputs=("A",)),
    CellSpec("buf_x4", 5, logic.buf_x4, "sg13g2_buf_4", outputs=(("X", "A"),), inputs=("A",)),
    CellSpec("buf_x8", 5, logic.buf_x8, "sg13g2_buf_8", outputs=(("X", "A"),), inputs=("A",)),
    CellSpec("tap", 1, tap.tap, None, "tap"),
    CellSpec("fill1", 1, tap.fill1, "sg13g2_fill_1", "fill"),
    CellSpec("fill2", 1, tap.fill2, "sg13g2_fill_2", "fill"),
)}


def evaluate(expr: str, values: dict) -> int:
    """Value (0/1) of a Liberty boolean expression (! & | ^ * + and parentheses)."""
    py = expr
    for a, b in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "), ("+", " or "), ("^", " != ")):
        py = py.replace(a, b)
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))
