"""Make a lab's student stub from its reference solution: the lines between
'# BEGIN STUDENT' and '# END STUDENT' are replaced by a NotImplementedError, so the
stub and the solution never drift. python -m lessonfab.grade.stub labs/labN/solution.py"""
import re
import sys
from pathlib import Path

BEGIN, END = "# BEGIN STUDENT", "# END STUDENT"


def make_stub(solution: str) -> str:
    if BEGIN not in solution or END not in solution:
        raise ValueError("the solution has no '# BEGIN STUDENT' / '# END STUDENT' part")

    def repl(m):
        indent = m.group(1)
        return (f"{indent}{BEGIN}\n{indent}# Your code here: build the cell and return its Canvas.\n"
                f"{indent}raise NotImplementedError(\"draw the cell here\")\n{indent}{END}")
    return re.sub(rf"^([ \t]*){re.escape(BEGIN)}\n.*?^[ \t]*{re.escape(END)}", repl, solution, flags=re.S | re.M)


def main(argv=None) -> int:
    args = argv or sys.argv[1:]
    for path in args:
        p = Path(path)
        p.with_name("stub.py").write_text(make_stub(p.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
