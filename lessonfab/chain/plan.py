"""Where every cell of a configuration-chain block sits, and which net each pin is on.

A row is tap | bit bit ... | tap | bit ... | tap, a bit being its flip-flop followed by
its latch, with as many bits between two taps as the tap pitch allows (every row has
the same slots, so the taps of all rows line up). Rows alternate N / FS and share their
rails; the chain runs left to right in even rows and right to left in odd ones, so it
turns at the row ends. Bit i: flip-flop F<i> (D from S<i>, DIN for bit 0; Q drives
S<i+1>) and latch L<i> (D on S<i+1>, Q on Q<i>, QN on QN<i>); all flip-flops on CLK, all
latches on WE.
"""
from dataclasses import dataclass
from functools import cached_property

from .. import template as T
from ..cells import REGISTRY

BITS = 16
PER_ROW = 4


@dataclass(frozen=True)
class Chain:
    name: str
    ff: str
    latch: str = "cfglat_x1"
    bits: int = BITS
    per_row: int = PER_ROW

    @property
    def rows(self) -> int:
        return -(-self.bits // self.per_row)

    @cached_property
    def widths(self) -> dict:
        return {n: REGISTRY[n].make().width for n in (self.ff, self.latch, "tap")}

    @cached_property
    def pins(self) -> dict:
        """(cell, pin) -> (x, y) of its access point (label) inside the cell."""
        out = {}
        for n in (self.ff, self.latch):
            for text, x, y in REGISTRY[n].make().labels:
                out[(n, text)] = (x, y)
        return out

    @property
    def bit_width(self) -> int:
        return self.widths[self.ff] + self.widths[self.latch]

    @cached_property
    def slots(self) -> list:
        """One row's items left to right: ("tap", x) or ("bit", x, slot index)."""
        per_seg = (T.TAP_PITCH - self.widths["tap"]) // self.bit_width
        if per_seg < 1:
            raise ValueError(f"{self.ff} + {self.latch} is wider than the tap pitch")
        items, x, k = [], 0, 0
        while k < self.per_row:
            items.append(("tap", x))
            x += self.widths["tap"]
            for _ in range(min(per_seg, self.per_row - k)):
                items.append(("bit", x, k))
                x += self.bit_width
                k += 1
        items.append(("tap", x))
        return items

    @property
    def width(self) -> int:
        return self.slots[-1][1] + self.widths["tap"]

    @property
    def height(self) -> int:
        return self.rows * T.HEIGHT

    def taps(self) -> list:
        return [it[1] for it in self.slots if it[0] == "tap"]

    def bit_x(self, i: int) -> tuple:
        """(row, x of the bit's flip-flop): even rows fill left to right, odd ones right to left."""
        r, k = divmod(i, self.per_row)
        if r % 2:
            k = self.per_row - 1 - k
        x = next(it[1] for it in self.slots if it[0] == "bit" and it[2] == k)
        return r, x

    @staticmethod
    def flipped(r: int) -> bool:
        return r % 2 == 1

    @staticmethod
    def y_of(r: int, y: int) -> int:
        """A y inside a cell of row r, in the block (odd rows are mirrored, FS)."""
        return (r + 1) * T.HEIGHT - y if r % 2 else r * T.HEIGHT + y

    def pin_at(self, i: int, which: str, pin: str) -> tuple:
        """Block (x, y) of a pin of bit i's flip-flop ('ff') or latch ('latch')."""
        r, x = self.bit_x(i)
        cell = self.ff if which == "ff" else self.latch
        if which == "latch":
            x += self.widths[self.ff]
        px, py = self.pins[(cell, pin)]
        return x + px, self.y_of(r, py)

    def instances(self) -> list:
        """(instance name, cell, x, row) of every cell."""
        out = []
        for r in range(self.rows):
            for it in self.slots:
                if it[0] == "tap":
                    out.append((f"T{r}_{it[1] // T.SITE}", "tap", it[1], r))
        for i in range(self.bits):
            r, x = self.bit_x(i)
            out.append((f"F{i}", self.ff, x, r))
            out.append((f"L{i}", self.latch, x + self.widths[self.ff], r))
        return out

    def connections(self, i: int) -> dict:
        """Pin -> net of bit i's flip-flop and latch."""
        clk, d, q = REGISTRY[self.ff].seq
        we, ld, lq = REGISTRY[self.latch].seq
        lqn = next(o for o, _ in REGISTRY[self.latch].outputs if o != lq)
        return {"ff": {clk: "CLK", d: "DIN" if i == 0 else f"S{i}", q: f"S{i + 1}"},
                "latch": {we: "WE", ld: f"S{i + 1}", lq: f"Q{i}", lqn: f"QN{i}"}}

    def ports(self) -> list:
        return (["DIN", "CLK", "WE"] + [f"S{i + 1}" for i in range(self.bits)]
                + [f"Q{i}" for i in range(self.bits)] + [f"QN{i}" for i in range(self.bits)] + ["VDD", "VSS"])


CHAINS = {"tgff": Chain("cfgchain_tgff", "tgff_x1"), "tspc": Chain("cfgchain_tspc", "tspc15_x1")}
