"""A grading record: one row per check with its verdict and a one-line message."""
from dataclasses import dataclass, field

PASS, FAIL, ERROR, NOT_RUN = "pass", "fail", "error", "not run"


@dataclass
class Check:
    name: str
    ok: bool
    message: str
    required: bool = True
    status: str = ""          # pass | fail | error (the tool did not complete) | not run

    def __post_init__(self):
        self.status = self.status or (PASS if self.ok else FAIL)
        self.message = " ".join(str(self.message).split())   # always one line


@dataclass
class Report:
    lab: str
    generator: str
    checks: list = field(default_factory=list)
    seconds: float = 0.0
    versions: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return all(c.ok for c in self.checks if c.required) and bool(self.checks)

    @property
    def score(self) -> float:
        return round(sum(c.ok for c in self.checks) / max(1, len(self.checks)), 3)

    def add(self, name, ok, message, required=True, status="") -> bool:
        self.checks.append(Check(name, bool(ok), message, required, status))
        return bool(ok)

    def error(self, name, message) -> bool:
        """The check's tool did not complete: an error, never a pass."""
        return self.add(name, False, message, status=ERROR)

    def not_run(self, name, why) -> bool:
        return self.add(name, False, f"not run: {why}", status=NOT_RUN)


def print_report(rep: Report) -> None:
    print(f"{rep.lab}: {rep.generator}")
    for c in rep.checks:
        print(f"  [{c.status.upper()}] {c.name}: {c.message}")
    print(f"  score {rep.score}, {'PASSED' if rep.passed else 'FAILED'} ({rep.seconds} s)")
