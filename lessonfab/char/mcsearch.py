"""A constraint search per Monte Carlo sample, many samples at once.

The same criterion and steps as sequential.constraint(), one sample's search being one
Search: the bracket is widened on its failing side until its low end fails and its high
end passes, then narrowed on the margin g(offset) (<= 0 passes; None: Q did not capture at
all): false position (Illinois) while both ends captured, a secant through the two passing
points nearest the boundary while the failing end did not capture, bisection otherwise.
The caller runs every unfinished sample's next offset in one ngspice run per round.
A bench without a margin (pass/fail only) gives g = -1 / +1 and the search bisects.
"""
from dataclasses import dataclass, field

RESOLUTION = 0.002      # ns, or RELATIVE of the value where that is more: a long setup spreads
RELATIVE = 0.005        # over far more between samples (tspc15_x1's D fall at slow: ~0.15 ns)
MAX_SPAN = 4.0          # ns, widest bracket
MAX_ROUNDS = 24


def resolution(x: float) -> float:
    return max(RESOLUTION, RELATIVE * abs(x))


def passes(g) -> bool:
    return g is not None and g <= 0


@dataclass
class Search:
    lo: float
    hi: float
    glo: object = "untested"
    ghi: object = "untested"
    step: float = 0.0
    kept: str | None = None
    wlo: float | None = None
    whi: float | None = None
    seen: list = field(default_factory=list)
    error: str | None = None

    @property
    def bracketed(self) -> bool:
        return self.glo != "untested" and self.ghi != "untested" and not passes(self.glo) and passes(self.ghi)

    @property
    def done(self) -> bool:
        return self.error is not None or (self.bracketed and self.hi - self.lo <= resolution(self.hi))

    @property
    def result(self):
        """The least passing offset (ns), or None when the search failed."""
        return self.hi if self.done and self.error is None else None

    def first(self) -> tuple:
        """The two offsets of the first round."""
        self.step = self.hi - self.lo
        return self.lo, self.hi

    def start(self, glo, ghi) -> None:
        self.glo, self.ghi = glo, ghi
        self.seen += [(self.lo, glo), (self.hi, ghi)]
        if self.bracketed:
            self.wlo, self.whi = glo, ghi

    def propose(self) -> float:
        """The next offset to try (call while not done)."""
        if not self.bracketed:
            self.step *= 2
            if self.hi - self.lo + self.step > MAX_SPAN:
                self.error = f"no pass/fail bracket within [{self.lo:.3f}, {self.hi:.3f}] ns"
                return self.hi
            return self.lo - self.step if passes(self.glo) else self.hi + self.step
        lo, hi, x = self.lo, self.hi, None
        if self.wlo is not None:
            x = hi - self.whi * (hi - lo) / (self.whi - self.wlo)
        else:
            ok = sorted((p for p in self.seen if passes(p[1]) and lo < p[0] <= hi), key=lambda p: p[0])[:2]
            if len(ok) == 2 and ok[1][1] != ok[0][1]:
                (x1, g1), (x2, g2) = ok
                x = x1 - g1 * (x2 - x1) / (g2 - g1)
        guard = max(resolution(hi) / 4, 0.02 * (hi - lo))
        if x is None or not lo + guard <= x <= hi - guard:
            x = min(max(x, lo + guard), hi - guard) if x is not None and lo < x < hi else (lo + hi) / 2
        return x

    def update(self, x: float, g) -> None:
        self.seen.append((x, g))
        if not self.bracketed:
            if passes(self.glo):          # widened downwards: the old low end is the new high end
                if x < self.lo:
                    self.hi, self.ghi, self.lo, self.glo = self.lo, self.glo, x, g
            elif x > self.hi:
                self.lo, self.glo, self.hi, self.ghi = self.hi, self.ghi, x, g
            if self.bracketed:
                self.wlo, self.whi, self.kept = self.glo, self.ghi, None
            return
        if passes(g):
            self.hi, self.whi = x, g
            if self.kept == "lo" and self.wlo is not None:
                self.wlo /= 2
            self.kept = "lo"
        else:
            self.lo, self.wlo = x, g
            if self.kept == "hi":
                self.whi /= 2
            self.kept = "hi"
