"""A reader of Liberty files into nested groups: enough for the kit's and our own files (groups, simple and
complex attributes, quoted strings, line continuations, comments)."""
import re
from pathlib import Path

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class Group:
    """NAME (ARGS) { ... }: simple attributes (name -> value), complex ones (name -> list of argument
    lists, in order) and the child groups, in order."""

    def __init__(self, name, args):
        self.name, self.args = name, args
        self.attrs, self.complex, self.groups = {}, {}, []

    def find(self, name, *args):
        """The child groups called NAME (whose arguments start with ARGS)."""
        return [g for g in self.groups if g.name == name and g.args[:len(args)] == list(args)]

    def one(self, name, *args):
        found = self.find(name, *args)
        if len(found) != 1:
            raise KeyError(f"{self.name}({', '.join(self.args)}) has {len(found)} groups {name}({', '.join(args)})")
        return found[0]

    def table(self):
        """The group's values as rows of floats."""
        return [[float(x) for x in row.split(",")] for row in self.complex["values"][0]]

    def index(self, k):
        return [float(x) for x in self.complex[f"index_{k}"][0][0].split(",")]


def _tokens(text):
    for m in _TOKEN.finditer(text):
        tok = m.group(0)
        if tok.isspace() or tok.startswith("/*") or tok == "\\\n":
            continue
        yield tok[1:-1] if tok.startswith('"') else tok


def parse(text: str) -> Group:
    """The file's top group (library)."""
    toks = list(_tokens(text))
    pos = 0

    def args():
        nonlocal pos
        assert toks[pos] == "(", f"Liberty: '(' expected at token {pos}, found {toks[pos]!r}"
        pos += 1
        out, cur = [], []
        while toks[pos] != ")":
            if toks[pos] == ",":
                out.append(" ".join(cur))
                cur = []
            else:
                cur.append(toks[pos])
            pos += 1
        pos += 1
        if cur or out:
            out.append(" ".join(cur))
        return out

    def body(group):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                group.attrs[name] = toks[pos + 1]
                pos += 2
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                continue
            a = args()
            if toks[pos] == "{":
                pos += 1
                child = Group(name, a)
                body(child)
                pos += 1
                group.groups.append(child)
            else:
                group.complex.setdefault(name, []).append(a)
                if toks[pos] == ";":
                    pos += 1

    name = toks[pos]
    pos += 1
    top = Group(name, args())
    assert toks[pos] == "{", "Liberty: the library group has no body"
    pos += 1
    body(top)
    return top


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def cell(lib: Group, name: str) -> Group:
    return lib.one("cell", name)
