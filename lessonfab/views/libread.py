"""A small reader for the Liberty files we write (and the kit's): groups, attributes
and tables, enough for reports and datasheets to read what a timer reads."""
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    kind: str                     # cell, pin, timing, ...
    name: str                     # its argument ("" for timing ())
    attrs: dict = field(default_factory=dict)     # name -> value (str) or [values] for complex attributes
    groups: list = field(default_factory=list)

    def all(self, kind: str) -> list:
        return [g for g in self.groups if g.kind == kind]

    def first(self, kind: str, name: str | None = None):
        return next((g for g in self.groups if g.kind == kind and (name is None or g.name == name)), None)


def _unquote(t: str) -> str:
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    toks = TOKEN.findall(text)
    pos = 0

    def group(kind, name):
        nonlocal pos
        g = Group(kind, name)
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            if t == ";":
                pos += 1
                continue
            key = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                g.attrs[key] = _unquote(toks[pos])
                pos += 1
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(_unquote(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group(key, ", ".join(args)))
                else:
                    g.attrs[key] = args
        return g
    top = group("file", "")
    return top.groups[0] if len(top.groups) == 1 else top


def table(g: Group, templates: dict) -> tuple:
    """(index_1, index_2 or None, rows) of a table group; axes from its template when not
    given in the group itself."""
    tmpl = templates.get(g.name)
    i1 = g.attrs.get("index_1") or (tmpl.attrs.get("index_1") if tmpl else None)
    i2 = g.attrs.get("index_2") or (tmpl.attrs.get("index_2") if tmpl else None)
    fl = lambda v: [float(x) for x in v[0].split(",")] if v else None
    rows = [[float(x) for x in r.split(",")] for r in g.attrs["values"]]
    return fl(i1), fl(i2), rows


def templates(lib: Group) -> dict:
    return {g.name: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}
