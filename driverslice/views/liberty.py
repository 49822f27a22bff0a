# Liberty reader
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[{}():;,]|[^\s{}():;,"\\/]+|/', re.S)
PUNCTUATION = "{}():;,"
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.children(kind):
            if name in group.names:
                return group
        return None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


class Parser:
    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.tokens = []
        self.position = 0
        self.split()

    def fail(self, message, offset=None):
        if offset is None:
            offset = self.tokens[self.position][0] if self.position < len(self.tokens) else len(self.text)
        line = self.text.count("\n", 0, offset) + 1
        raise LibertyError(f"{self.path}:{line}: {message}")

    # Split into tokens
    def split(self):
        offset = 0
        while offset < len(self.text):
            match = TOKEN.match(self.text, offset)
            if match is None:
                self.fail(f"cannot parse {self.text[offset:offset + 20]!r}", offset)
            word = match.group()
            if word.startswith('"'):
                self.tokens.append((offset, re.sub(r"\\\r?\n", "", word[1:-1]), True))
            elif word == "/" and self.text.startswith("/*", offset):
                self.fail("comment is not closed", offset)
            elif not (word.isspace() or word.startswith("/*") or word.startswith("\\")):
                self.tokens.append((offset, word, False))
            offset = match.end()

    def peek(self):
        if self.position >= len(self.tokens):
            return None
        _, word, quoted = self.tokens[self.position]
        return None if quoted or word not in PUNCTUATION else word

    def take(self):
        if self.position >= len(self.tokens):
            self.fail("unexpected end of file")
        self.position += 1
        return self.tokens[self.position - 1]

    def expect(self, mark):
        if self.peek() != mark:
            self.fail(f"expected {mark!r}, found {self.found()}")
        self.take()

    def found(self):
        if self.position >= len(self.tokens):
            return "the end of the file"
        return repr(self.tokens[self.position][1])

    def value(self):
        if self.position >= len(self.tokens) or self.peek():
            self.fail(f"expected a value, found {self.found()}")
        return self.take()[1]

    def arguments(self):
        self.expect("(")
        values = []
        while self.peek() != ")":
            values.append(self.value())
            if self.peek() == ",":
                self.take()
            elif self.peek() != ")":
                self.fail(f"expected ',' or ')', found {self.found()}")
        self.take()
        return values

    # Read attributes and subgroups until the closing brace
    def body(self, group):
        while self.peek() != "}":
            name = self.value()
            if self.peek() == ":":
                self.take()
                words = []
                while self.peek() != ";":
                    words.append(self.value())
                self.take()
                if not words:
                    self.fail(f"{name} has no value")
                group.attributes[name] = " ".join(words)
                continue
            if self.peek() != "(":
                self.fail(f"expected ':' or '(' after {name}, found {self.found()}")
            values = self.arguments()
            if self.peek() == ";":
                self.take()
                group.attributes[name] = values
            elif self.peek() == "{":
                self.take()
                group.groups.append(self.body(Group(name, values)))
            else:
                self.fail(f"expected ';' or '{{' after {name} (...), found {self.found()}")
        self.take()
        return group

    def library(self):
        if self.value() != "library":
            self.fail("the file does not begin with a library group", 0)
        group = Group("library", self.arguments())
        self.expect("{")
        self.body(group)
        if self.position != len(self.tokens):
            self.fail(f"text after the library group: {self.found()}")
        return group


def read_liberty(path):
    """The library group of a Liberty file whose units are ns and pF."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read Liberty {path}: {error}") from None
    library = Parser(text, path).library()

    time_unit = library.attributes.get("time_unit", "").strip().lower()
    if time_unit != "1ns":
        raise LibertyError(f"{path}: time_unit is {time_unit or 'missing'}, not 1ns")
    load_unit = library.attributes.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or [word.strip().lower() for word in load_unit] not in (["1", "pf"], ["1.0", "pf"]):
        raise LibertyError(f"{path}: capacitive_load_unit is {load_unit or 'missing'}, not (1, pf)")
    return library


def find_cell(library, name, path):
    cell = library.child("cell", name)
    if cell is None:
        raise LibertyError(f"cell {name} is not in {path}")
    return cell


def numbers(text, where):
    if isinstance(text, list):
        text = ",".join(text)
    try:
        return [float(word) for word in re.split(r"[\s,]+", text.strip())]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def read_table(library, group, where):
    """A 2-D table over input transition (index_1, ns) and output load (index_2, pF)."""
    template = library.child("lu_table_template", group.names[0]) if group.names else None
    if template is None:
        raise LibertyError(f"{where}: template {group.names} is not in the library")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != TABLE_VARIABLES:
        raise LibertyError(f"{where}: template {group.names[0]} is over {variables}, not {TABLE_VARIABLES}")

    # Take the table's own indexes before the template's
    indexes = []
    for key in ("index_1", "index_2"):
        text = group.attributes.get(key) or template.attributes.get(key)
        if not text:
            raise LibertyError(f"{where}: no {key}")
        index = numbers(text, f"{where} {key}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {key} {index} does not rise")
        indexes.append(index)

    if not isinstance(group.attributes.get("values"), list):
        raise LibertyError(f"{where}: no values")
    values = [numbers(row, f"{where} values") for row in group.attributes["values"]]
    shape = [len(row) for row in values]
    if shape != [len(indexes[1])] * len(indexes[0]):
        raise LibertyError(f"{where}: values have rows of {shape} but the indexes are "
                           f"{len(indexes[0])} x {len(indexes[1])}")
    return Table(indexes[0], indexes[1], values)
