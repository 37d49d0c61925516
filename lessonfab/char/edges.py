"""The input edge: an S-shaped (tanh) ramp, sampled as a PWL, whose 20-80 % time is
the table's slew. The recipe measured that a tanh edge lands within +-6.5 % of the
kit's own Liberty where a linear ramp lands up to 17 % off; every bench and every
re-simulation check uses this one shape."""
from math import atanh, tanh

SPAN = 3.0                    # the PWL runs over tanh(-SPAN)..tanh(SPAN), then holds
POINTS = 48
LOW, HIGH = 0.2, 0.8          # slew thresholds (fraction of VDD), as in the kit's Liberty
X_2080 = atanh((HIGH - LOW) * tanh(SPAN))   # tanh argument at the 80 % point


def duration(slew: float) -> float:
    """Time from the edge's start to its end, for a 20-80 % slew (same units)."""
    return SPAN * slew / X_2080


def pwl(t0: float, slew: float, v0: float, v1: float) -> list:
    """(t, v) points of one edge from v0 to v1 starting at t0 (seconds, volts)."""
    tau = slew / (2 * X_2080)
    pts = []
    for k in range(POINTS + 1):
        x = -SPAN + 2 * SPAN * k / POINTS
        f = 0.5 * (1 + tanh(x) / tanh(SPAN))
        pts.append((t0 + (x + SPAN) * tau, v0 + (v1 - v0) * f))
    return pts


def waveform(edges: list, v_start: float, digits: int = 6) -> str:
    """PWL text for a sequence of edges [(t0, slew, v_to)], starting at v_start; more
    digits keep a picosecond edge sharp in a millisecond bench."""
    pts, v = [(0.0, v_start)], v_start
    for t0, slew, v1 in edges:
        pts += pwl(t0, slew, v, v1)
        v = v1
    return " ".join(f"{t:.{digits}e} {v:.5f}" for t, v in pts)
