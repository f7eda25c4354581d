# Liberty reader

import bisect
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


PUNCTUATION = set("{}():;,")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"(?:[^"\\\n]|\\.)*"|[{}():;,]|[^\s{}():;,"\\/]+|/', re.S)


@dataclass
class Group:
    kind: str
    args: list
    path: Path
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def __str__(self):
        named = ", ".join(f'"{arg}"' for arg in self.args)
        return f"{self.kind} ({named})"

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self):
        return f"{self.path}, {self} on line {self.line}"

    def attribute(self, name):
        if name not in self.simple:
            raise LibertyError(f"{self.where()} has no {name}")
        return self.simple[name]

    def number(self, name):
        text = self.attribute(name)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{self.where()}: {name} is '{text}', not a number")

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if not found:
            raise LibertyError(f"{self.where()} has no {kind} (\"{name}\")")
        if len(found) > 1:
            raise LibertyError(f"{self.where()} has {len(found)} groups {kind} (\"{name}\")")
        return found[0]


def tokens(text, path, start=0, line=1):
    """Each token of text from start with its line; comments, blanks and line continuations are dropped."""
    at = start
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.group() == "/":
            raise LibertyError(f"{path}, line {line}: cannot read {text[at:at + 20]!r}")
        word = match.group()
        if word.startswith('"') or not (word[0].isspace() or word.startswith("/*") or word.startswith("\\")):
            yield word, line, match.start()
        line += word.count("\n")
        at = match.end()


class Parser:
    def __init__(self, text, path, start=0, line=1):
        self.path = path
        self.stream = tokens(text, path, start, line)
        self.ahead = None
        self.line = line

    def peek(self):
        if self.ahead is None:
            self.ahead = next(self.stream, (None, self.line, None))
        return self.ahead[0]

    def take(self):
        word = self.peek()
        self.line = self.ahead[1]
        self.ahead = None
        return word

    def expect(self, wanted, after):
        word = self.take()
        if word != wanted:
            found = "the end of the file" if word is None else f"'{word}'"
            raise LibertyError(f"{self.path}, line {self.line}: {found} where '{wanted}' should follow {after}")

    def value(self, after):
        word = self.take()
        if word is None or word in PUNCTUATION:
            found = "the end of the file" if word is None else f"'{word}'"
            raise LibertyError(f"{self.path}, line {self.line}: {found} where a value should follow {after}")
        return word[1:-1] if word.startswith('"') else word

    def group_body(self, group):
        """Statements up to the group's closing brace."""
        while True:
            word = self.peek()
            if word is None:
                raise LibertyError(f"{self.path}: {group} opened on line {group.line} is not closed")
            if word == "}":
                self.take()
                return group
            self.statement(group)

    def statement(self, parent):
        name = self.value(f"a statement in {parent}")
        line = self.line
        if self.peek() == ":":
            self.take()
            value = self.value(f"'{name} :'")
            self.expect(";", f"{name} : {value}")
            if name in parent.simple:
                raise LibertyError(f"{self.path}, line {line}: {parent} states {name} twice")
            parent.simple[name] = value
            return
        self.expect("(", name)
        args = []
        while self.peek() != ")":
            args.append(self.value(f"'{name} ('"))
            if self.peek() == ",":
                self.take()
            elif self.peek() != ")":
                self.expect(")", f"the arguments of {name}")
        self.take()
        if self.peek() == "{":
            self.take()
            parent.groups.append(self.group_body(Group(name, args, self.path, line)))
            return
        self.expect(";", f"{name} (...)")
        parent.complex.setdefault(name, []).append(args)


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} does not exist")
    text = path.read_text()
    parser = Parser(text, path)
    root = Group("file", [], path, 1)
    while parser.peek() is not None:
        if parser.peek() == "}":
            raise LibertyError(f"{path}, line {parser.ahead[1]}: '}}' closes no group")
        parser.statement(root)
    libraries = root.children("library")
    if len(libraries) != 1 or root.simple or root.complex or len(root.groups) != 1:
        raise LibertyError(f"{path} must hold exactly one library group and nothing beside it")
    return libraries[0]


def read_cell(path, name):
    """One cell group of a large Liberty, such as the kit's, parsed on its own."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} does not exist")
    return _cell(path, path.stat().st_mtime_ns, name)


# The kit's Liberty is 13 MB, so each cell group is parsed once for each file and date.
@functools.cache
def _cell(path, stamp, name):
    text = path.read_text()
    found = list(re.finditer(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text))
    if len(found) != 1:
        raise LibertyError(f"{path} has {len(found) or 'no'} cell group{'s' if len(found) > 1 else ''} named {name}")
    start = found[0].start()
    holder = Group("library", [], path, 1)
    Parser(text, path, start, text.count("\n", 0, start) + 1).statement(holder)
    return holder.groups[0]


def numbers(text, where):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a list of numbers")


@dataclass
class Table:
    variables: list
    indices: list
    values: list
    where: str

    def lookup(self, **point):
        """The value at point (one keyword per variable), bilinear between the table's index points."""
        if set(point) != set(self.variables):
            raise LibertyError(f"{self.where}: the table's variables are {', '.join(self.variables)}, not {', '.join(point)}")
        spans = []
        for variable, index in zip(self.variables, self.indices):
            value = point[variable]
            if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
                raise LibertyError(f"{self.where}: {variable} {value:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
            if len(index) == 1:
                spans.append([(0, 1.0)])
                continue
            upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
            share = (value - index[upper - 1]) / (index[upper] - index[upper - 1])
            spans.append([(upper - 1, 1 - share), (upper, share)])
        if len(spans) == 1:
            return sum(weight * self.values[at] for at, weight in spans[0])
        return sum(w1 * w2 * self.values[i][j] for i, w1 in spans[0] for j, w2 in spans[1])

    def nearest(self, **point):
        """The index points nearest point, and the value there."""
        chosen = []
        for variable, index in zip(self.variables, self.indices):
            chosen.append(min(range(len(index)), key=lambda at: abs(index[at] - point[variable])))
        value = self.values[chosen[0]] if len(chosen) == 1 else self.values[chosen[0]][chosen[1]]
        return [index[at] for index, at in zip(self.indices, chosen)], value


def table(group, library):
    """The lookup table of group, with its index taken from the group or from its template."""
    where = group.where()
    name = group.name
    templates = [template for kind in ("lu_table_template", "power_lut_template") for template in library.children(kind) if template.name == name]
    if len(templates) != 1:
        raise LibertyError(f"{where}: the library has {len(templates) or 'no'} template named {name}")
    template = templates[0]
    variables = []
    for key in ("variable_1", "variable_2", "variable_3"):
        if key in template.simple:
            variables.append(template.simple[key])
    if not variables:
        raise LibertyError(f"{template.where()} names no variable_1")
    indices = []
    for at in range(1, len(variables) + 1):
        source = group if f"index_{at}" in group.complex else template
        entries = source.complex.get(f"index_{at}")
        if not entries or len(entries) != 1 or len(entries[0]) != 1:
            raise LibertyError(f"{where}: index_{at} is missing, both in the table and in its template")
        index = numbers(entries[0][0], where)
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{where}: index_{at} does not rise")
        indices.append(index)
    entries = group.complex.get("values")
    if not entries or len(entries) != 1:
        raise LibertyError(f"{where} has no values")
    rows = [numbers(text, where) for text in entries[0]]
    if len(indices) == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0]):
            raise LibertyError(f"{where}: values hold {sum(map(len, rows))} numbers for an index_1 of {len(indices[0])}")
        return Table(variables, indices, rows[0], where)
    if len(indices) != 2:
        raise LibertyError(f"{where}: tables of {len(indices)} variables are not read")
    if len(rows) != len(indices[0]):
        raise LibertyError(f"{where}: values have {len(rows)} rows for an index_1 of {len(indices[0])}")
    for at, row in enumerate(rows, 1):
        if len(row) != len(indices[1]):
            raise LibertyError(f"{where}: values row {at} has {len(row)} numbers for an index_2 of {len(indices[1])}")
    return Table(variables, indices, rows, where)
