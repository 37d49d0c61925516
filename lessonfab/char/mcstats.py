"""Statistics of Monte Carlo samples: spread of a figure, failure counts with their exact
95 % confidence interval (Clopper-Pearson), and the estimates against N.

A count of 0 failures in n gives the one-sided 95 % upper bound, 1 - 0.05^(1/n) ("< 1.5 %"
for 0 of 200, never 0); n of n the lower bound; otherwise the two-sided interval.
"""
import math
import statistics

CONFIDENCE = 0.95


def spread(values: list) -> dict | None:
    """mean, sigma (n - 1), mean + 3 sigma, worst (largest: delays and setups grow worse),
    best, n; None without two values."""
    v = [x for x in values if x is not None]
    if len(v) < 2:
        return None
    m, s = statistics.fmean(v), statistics.stdev(v)
    return {"n": len(v), "mean": m, "sigma": s, "mean_3sigma": m + 3 * s, "worst": max(v), "best": min(v)}


def _tail_ge(k: int, n: int, p: float) -> float:
    """P(X >= k) for X ~ Binomial(n, p)."""
    return sum(math.comb(n, i) * p ** i * (1 - p) ** (n - i) for i in range(k, n + 1))


def _solve(f, target: float) -> float:
    """p in [0, 1] with f(p) = target, f increasing in p (bisection)."""
    lo, hi = 0.0, 1.0
    for _ in range(80):
        mid = (lo + hi) / 2
        if f(mid) < target:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def interval(k: int, n: int, confidence: float = CONFIDENCE) -> tuple:
    """(low, high) of the failure rate: Clopper-Pearson; one-sided at k = 0 and k = n."""
    a = 1 - confidence
    if n <= 0:
        raise ValueError("no samples")
    if k == 0:
        return 0.0, 1 - a ** (1 / n)
    if k == n:
        return a ** (1 / n), 1.0
    lo = _solve(lambda p: _tail_ge(k, n, p), a / 2)                   # P(X >= k | lo) = a/2
    hi = _solve(lambda p: _tail_ge(k + 1, n, p), 1 - a / 2)          # P(X <= k | hi) = a/2
    return lo, hi


def pct(x: float) -> str:
    return f"{100 * x:.2g} %" if x < 0.1 else f"{100 * x:.1f} %"


def rate_text(k: int, n: int) -> str:
    """'0 of 200 (< 1.5 %)', '3 of 200 (0.31 % .. 4.3 %)', '200 of 200 (> 98.5 %)'."""
    lo, hi = interval(k, n)
    if k == 0:
        return f"0 of {n} (< {pct(hi)})"
    if k == n:
        return f"{n} of {n} (> {pct(lo)})"
    return f"{k} of {n} ({pct(lo)} .. {pct(hi)})"


def steps(n: int, first: int = 25) -> list:
    """The N at which the estimates are shown: 25, 50, 100, ... and n."""
    out, x = [], first
    while x < n:
        out.append(x)
        x *= 2
    return out + [n]
