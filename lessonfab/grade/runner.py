"""Runs a student's generator in its own process: python -m lessonfab.grade.runner GEN OUTDIR.
After the generator, the rule table as the generator left it is written to
OUTDIR/rules_seen.json, so the grader can see a table edited at run time."""
import json
import runpy
import sys
from pathlib import Path


def main():
    gen, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    sys.argv = [str(gen), str(out)]
    runpy.run_path(str(gen), run_name="__main__")
    from lessonfab import rules
    (out / "rules_seen.json").write_text(json.dumps({k: r.value for k, r in rules.RULES.items()}))


if __name__ == "__main__":
    main()
