"""reports/unmet.md: a release refuses while a row is there; the grading goals are a provider."""
from lessonfab.report import unmet


def test_release_refuses_while_a_target_is_unmet(tmp_path, monkeypatch):
    out = tmp_path / "unmet.md"
    monkeypatch.setattr(unmet.write, "__defaults__", (out,))
    monkeypatch.setattr(unmet, "OUT", out)
    row = unmet.Target("lab1 grading time", "< 60 s", "75 s", "-", False, "issue 18")
    monkeypatch.setattr(unmet, "collect", lambda: [row])
    assert unmet.main(["--check"]) == 1 and "| lab1 grading time | < 60 s | 75 s |" in out.read_text()
    monkeypatch.setattr(unmet, "collect", lambda: [unmet.Target("x", "< 1", "0", "-", True, "here")])
    assert unmet.main(["--check"]) == 0 and "None: every stated target is met." in out.read_text()


def test_grading_goals_are_listed():
    assert "lessonfab.grade.timing" in unmet.PROVIDERS
