"""The cell registry: every cell of the library, its generator and its views."""
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..char.tables import LOADS_PF, SLEWS_NS
from . import antenna, cfglat, inv, logic, switch, tap, tgff, tgffr, tie, tspc

REF_CLK_SLEW_NS = SLEWS_NS[1]   # 0.174 ns, the reference slew of every table

HERE = Path(__file__).parent


@dataclass(frozen=True)
class CellSpec:
    name: str
    lab: int
    make: Callable
    kit_peer: str | None      # sg13g2_stdcell cell of the same function
    kind: str = "logic"       # logic | seq | latch | tie | tap | fill | antenna
    outputs: tuple = ()       # ((pin, Liberty function), ...)
    inputs: tuple = ()        # input pins in port order
    seq: tuple = ()           # flip-flops: (clock pin, data pin, output pin), rising edge;
                              # latches: (enable pin, data pin, output pin), open while high
    max_clk_slew_ns: float | None = None   # flip-flops: the slowest clock edge characterised
    max_load_pf: float | None = None       # the largest output load characterised
    clear: str | None = None  # flip-flops: asynchronous active-low clear pin (Q = 0 while it is 0)
    # configured cells (lab 5): configuration inputs held while the fabric runs (no timing
    # arcs, dont_use for synthesis), pins that always carry the complement of another
    # (a configuration latch's QN beside its Q), and a three-state output's disable
    # condition as Liberty writes it (three_state)
    static: tuple = ()                     # input pins
    complements: tuple = ()                # ((pin, of), ...): pin = !of
    three_state: str | None = None

    @property
    def free_inputs(self) -> tuple:
        """Inputs that take any value: complement pins follow their pair."""
        comp = {p for p, _ in self.complements}
        return tuple(p for p in self.inputs if p not in comp)

    def assign(self, values: dict) -> dict:
        """values of the free inputs, completed with every complement pin."""
        out = dict(values)
        for p, of in self.complements:
            out[p] = 1 - values[of]
        return out

    @property
    def configured(self) -> bool:
        return bool(self.static or self.complements or self.three_state)

    @property
    def has_devices(self) -> bool:
        return self.kind in ("logic", "seq", "latch", "tie", "antenna")

    @property
    def has_function(self) -> bool:
        """A cell with a Boolean function (outputs, a Verilog model to check against);
        the antenna diode has devices but no function: its pin carries capacitance only."""
        return self.kind in ("logic", "seq", "latch", "tie")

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
    # Q is the slave's own node (the paper has no buffer), pulled up by one PMOS; its load
    # axis stops below 0.18 pF, where the issue-5 cell no longer reached its rail at slow
    CellSpec("tspc15_x1", 3, tspc.tspc15_x1, "sg13g2_dfrbpq_1", "seq", outputs=(("Q", "IQ"),),
             inputs=("CLK", "D"), seq=("CLK", "D", "Q"), max_load_pf=LOADS_PF[2]),
    # its CLK edge stops at the reference slew, as characterised since issue 5

    CellSpec("lrff_x1", 3, tspc.lrff_x1, "sg13g2_dfrbpq_1", "seq", outputs=(("Q", "IQ"),),
             inputs=("CLK", "D"), seq=("CLK", "D", "Q"), max_clk_slew_ns=REF_CLK_SLEW_NS),
    # lab 5: configured routing cells. Select bits are static configuration (no arcs,
    # dont_use for synthesis); their complements come from the same latch (QN)
    CellSpec("cfgmux2_x1", 5, switch.cfgmux2_x1, "sg13g2_mux2_1", outputs=(("X", "(!S&A0)|(S&A1)"),),
             inputs=("A0", "A1", "S", "SN"), static=("S", "SN"), complements=(("SN", "S"),)),
    CellSpec("cfgmux4_x1", 5, switch.cfgmux4_x1, "sg13g2_mux4_1",
             outputs=(("X", "(!S1&!S0&A0)|(!S1&S0&A1)|(S1&!S0&A2)|(S1&S0&A3)"),),
             inputs=("A0", "A1", "A2", "A3", "S0", "S0N", "S1", "S1N"), static=("S0", "S0N", "S1", "S1N"),
             complements=(("S0N", "S0"), ("S1N", "S1"))),
    CellSpec("sbtbuf_x2", 5, switch.sbtbuf_x2, "sg13g2_ebufn_2", outputs=(("Z", "A"),), inputs=("A", "EN"),
             three_state="!EN"),
    # lab 4: the configuration latch (static; QN for muxes that want both polarities). It
    # drives multiplexer selects: characterised to 64.8 fF on Q and QN together (Q follows
    # QN, so QN's load slows Q: at 0.3 pF on both, Q took 3.2 ns at typ, measured)
    CellSpec("cfglat_x1", 4, cfglat.cfglat_x1, "sg13g2_dlhq_1", "latch", outputs=(("Q", "IQ"), ("QN", "IQN")),
             inputs=("D", "WE"), seq=("WE", "D", "Q"), max_load_pf=LOADS_PF[2]),
    CellSpec("tgffr_x1", 5, tgffr.tgffr_x1, "sg13g2_dfrbpq_1", "seq", outputs=(("Q", "IQ"),),
             inputs=("CLK", "D", "RESET_B"), seq=("CLK", "D", "Q"), clear="RESET_B"),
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
    # issue 15: the antenna diode (N+ under Recog diode, the kit's dantenna) for the
    # router's antenna repair; no function, its pin A carries capacitance only
    CellSpec("antenna", 1, antenna.antenna, "sg13g2_antennanp", "antenna", inputs=("A",)),
    CellSpec("fill1", 1, tap.fill1, "sg13g2_fill_1", "fill"),
    CellSpec("fill2", 1, tap.fill2, "sg13g2_fill_2", "fill"),
)}


def evaluate(expr: str, values: dict) -> int:
    """Value (0/1) of a Liberty boolean expression (! & | ^ * + and parentheses)."""
    py = expr
    for a, b in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "), ("+", " or "), ("^", " != ")):
        py = py.replace(a, b)
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))
