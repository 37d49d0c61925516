"""The verification budget (issue 11): everything this CI run did (the main job, every
test before this one, the routed block) in CPU seconds, against the budget per cell.
Runs last (pytest collects files in name order). The budget is a speed target: it is
measured here and shown as a row of reports/unmet.md while it is not met (the mission:
speed targets live in reports, not in timed tests); the tests assert that the figure
was measured and that the list states it exactly when it is over."""
import os

from lessonfab import cost
from lessonfab.cells import REGISTRY


def test_stage_table_in_the_summary(manifest):
    from lessonfab.build import ROOT
    text = (ROOT / "reports" / "summary.md").read_text()
    assert "## Verification cost" in text and "| stage | jobs |" in text
    stages = {j["stage"] for j in manifest["cost"]["jobs"]}
    assert {"DRC (kit deck)", "LVS (kit deck)", "extraction (Magic)", "function after extraction"} <= stages
    assert all(j["cpu_s"] >= 0 and j["wall_s"] >= 0 for j in manifest["cost"]["jobs"])


def test_ci_run_cpu_is_measured_and_listed_when_over_budget(manifest):
    """CPU of this test session (the main job included when it ran here) plus, when the
    main job ran before the tests (`make && make test`), its own recorded CPU; written to
    build/cost/ci_session.json and into reports/unmet.md (which .ci/run prints)."""
    from lessonfab.report import unmet
    spent = cost.cpu_now()
    if os.environ.get("LESSONFAB_MAIN_IN_SESSION") != "1":
        spent += manifest["cost"]["total"]["cpu_s"]
    n = len(REGISTRY)
    budget = cost.BUDGET_CPU_S_PER_CELL * n
    cost.record("ci_session", 0, spent)
    print(f"CI CPU {spent / 60:.1f} min for {n} cells; budget {budget / 60:.1f} min "
          f"({cost.BUDGET_CPU_S_PER_CELL:.0f} s per cell)")
    assert spent > 0
    rows = [t for t in unmet.write() if t.source == "issue 11" and t.figure.startswith("CPU of the CI run")]
    assert bool(rows) == (spent > budget), (spent, budget, rows)
    if rows:   # the list states the figure as recorded (rounded to 0.1 s on the way)
        recorded = cost.recorded()["ci_session"]["cpu_s"]
        assert f"{recorded / 60:.1f} CPU-min" in rows[0].measured
