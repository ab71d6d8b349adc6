"""Reads the constraint tables of our Liberty files, for the width bench and the constraint re-check."""

import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TRANSITIONS = {"constrained_pin_transition", "related_pin_transition"}


class LibertyError(Exception):
    pass


# Tokens and groups

@dataclass
class Token:
    text: str
    start: int
    line: int


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    children: list = field(default_factory=list)

    def groups(self, kind):
        return [child for child in self.children if child.kind == kind]

    def simple(self, name):
        values = self.attributes.get(name)
        return values[0][0].text.strip('"') if values else None


TOKEN = re.compile(r'(?P<space>(?:\s|\\[ \t]*\r?\n)+)|(?P<comment>/\*.*?\*/)|'
                   r'(?P<string>"(?:[^"\\\n]|\\[ \t]*\r?\n|\\[^\n])*")|'
                   r'(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"\\/]+)', re.S)
BLANK = r"(?:\s|\\[ \t]*\r?\n)*"
MARKS = set("(){}:;,")
NAME = re.compile(r"[A-Za-z_][\w.]*")


def tokens_of(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path} line {line}: cannot read '{text[position:position + 20].strip()}'")
        if match.lastgroup in ("string", "mark", "word"):
            tokens.append(Token(match.group(), position, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def fail(self, message):
        if self.index < len(self.tokens):
            token = self.tokens[self.index]
            raise LibertyError(f"{self.path} line {token.line}: {message}, found '{token.text}'")
        raise LibertyError(f"{self.path}: {message}, found the end of the file")

    def peek(self):
        return self.tokens[self.index].text if self.index < len(self.tokens) else None

    def take(self, expected=None):
        text = self.peek()
        if text is None or (expected and text != expected):
            self.fail(f"expected '{expected}'" if expected else "expected more")
        self.index += 1
        return self.tokens[self.index - 1]

    def value(self):
        text = self.peek()
        if text is None or text in MARKS:
            self.fail("expected a value")
        return self.take()

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            values.append(self.value())
            if self.peek() == ",":
                self.take()
                if self.peek() == ")":
                    self.fail("expected a value after ','")
            elif self.peek() != ")":
                self.fail("expected ',' or ')'")
        self.take(")")
        return values

    def body(self, group, closing):
        while self.peek() != closing:
            if self.peek() == ";":
                self.take()
                continue
            name = self.take()
            if not NAME.fullmatch(name.text):
                self.index -= 1
                self.fail("expected an attribute or a group")
            if self.peek() == ":":
                self.take()
                group.attributes.setdefault(name.text, []).append([self.value()])
                if self.peek() not in (";", "}", None) and not NAME.fullmatch(self.peek()):
                    self.fail(f"expected ';' after {name.text}")
            elif self.peek() == "(":
                values = self.arguments()
                if self.peek() == "{":
                    self.take()
                    child = Group(name.text, [value.text.strip('"') for value in values], name.line)
                    self.body(child, "}")
                    self.take("}")
                    group.children.append(child)
                else:
                    group.attributes.setdefault(name.text, []).append(values)
            else:
                self.fail(f"expected ':' or '(' after {name.text}")


def numbers(token, path):
    """The numbers of one quoted list, each with its place in the file."""
    quoted = token.text.startswith('"')
    content = token.text[1:-1] if quoted else token.text
    offset = token.start + quoted
    found = []
    for part in content.split(","):
        word = re.fullmatch(BLANK + r"(.*?)" + BLANK, part, re.S)
        if not NUMBER.fullmatch(word[1]):
            raise LibertyError(f"{path} line {token.line}: '{word[1].strip()}' in a table is not a number")
        found.append((float(word[1]), offset + word.start(1), offset + word.end(1)))
        offset += len(part) + 1
    return found


# Library

@dataclass
class Library:
    path: Path
    group: Group
    scale: float
    templates: dict


def read_library(path, vdd, temperature):
    """The one library group of a file, with its time unit in ns and its table templates. Thresholds other
    than 20-80% and 50%, and a nominal supply or temperature other than the corner's, are refused."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} does not exist")
    text = path.read_text(errors="replace")
    if "/*" in re.sub(r"/\*.*?\*/", "", text, flags=re.S):
        raise LibertyError(f"{path}: a comment is not closed")
    parser = Parser(tokens_of(text, path), path)
    top = Group("file", [], 1)
    parser.body(top, None)
    libraries = top.groups("library")
    if len(libraries) != 1 or top.attributes or len(top.children) != 1:
        raise LibertyError(f"{path} does not hold exactly one library group")
    library = libraries[0]

    unit = library.simple("time_unit") or "1ns"
    match = re.fullmatch(r"(1|10|100)(ps|ns)", unit)
    if not match:
        raise LibertyError(f"{path}: time_unit {unit} is not read")
    scale = int(match[1]) * (1e-3 if match[2] == "ps" else 1)

    # The stimulus takes the Liberty transition as the 20-80% time, with 50% reference points.
    expected = {"slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50, "slew_derate_from_library": 1}
    for name, value in expected.items():
        written = library.simple(name)
        if written is not None and (not NUMBER.fullmatch(written) or float(written) != value):
            raise LibertyError(f"{path}: {name} is {written}, and the check knows only {value}")
    for name, value, unit_name in (("nom_voltage", vdd, "V"), ("nom_temperature", temperature, "C")):
        written = library.simple(name)
        if written is not None and (not NUMBER.fullmatch(written) or abs(float(written) - value) > 1e-3):
            raise LibertyError(f"{path}: {name} is {written}, but the corner has {value:g} {unit_name}")

    templates = {}
    for template in library.groups("lu_table_template"):
        if len(template.names) != 1:
            raise LibertyError(f"{path} line {template.line}: a table template needs one name")
        variables = []
        for k in (1, 2, 3):
            variable = template.simple(f"variable_{k}")
            if variable is None:
                break
            variables.append(variable)
            if f"index_{k}" in template.attributes:
                templates[(template.names[0], k)] = template.attributes[f"index_{k}"]
        templates[template.names[0]] = variables
    return Library(path, library, scale, templates)


def cell_pins(library, cell):
    """{pin name: pin group} of one cell."""
    path = library.path
    cells = [group for group in library.group.groups("cell") if group.names == [cell]]
    if len(cells) != 1:
        raise LibertyError(f"{path} has {len(cells) or 'no'} cell {cell}")
    pins = {}
    for pin in cells[0].groups("pin"):
        for name in pin.names:
            if name in pins:
                raise LibertyError(f"{path} line {pin.line}: pin {name} is given twice")
            pins[name] = pin
    return pins


def timing_table(library, cell, pins, pin_name, timing_type, constraint):
    """The one table of a constraint group of a pin, whose related pin is CLK (or none, for a pulse width)."""
    path = library.path
    if pin_name not in pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin_name}")
    groups = [timing for timing in pins[pin_name].groups("timing") if timing.simple("timing_type") == timing_type]
    if len(groups) != 1:
        raise LibertyError(f"{path}: pin {pin_name} of {cell} has {len(groups) or 'no'} {timing_type} group")
    timing = groups[0]
    related = timing.simple("related_pin") or ""
    if related != "CLK" and not (timing_type == "min_pulse_width" and not related):
        raise LibertyError(f"{path} line {timing.line}: {timing_type} of {pin_name} is related to '{related}', not CLK")
    tables = timing.groups(constraint)
    if len(tables) != 1:
        raise LibertyError(f"{path}: {timing_type} of pin {pin_name} has {len(tables) or 'no'} {constraint}")
    return tables[0]


@dataclass
class Table:
    variables: list
    indexes: list
    rows: list
    line: int


def table_values(library, table, axes):
    """The variables, index numbers and value rows of a table; each value keeps its place in the file."""
    path = library.path
    template = table.names[0] if table.names else ""
    if template not in library.templates:
        raise LibertyError(f"{path} line {table.line}: table template '{template}' is not defined")
    variables = library.templates[template]
    if len(variables) != axes:
        raise LibertyError(f"{path} line {table.line}: template '{template}' has {len(variables)} "
                           f"variables, not {axes}")
    indexes = []
    for k, variable in enumerate(variables, 1):
        index = table.attributes.get(f"index_{k}") or library.templates.get((template, k))
        if not index or len(index[0]) != 1:
            raise LibertyError(f"{path} line {table.line}: no index_{k} for {variable}")
        indexes.append([number for number, _, _ in numbers(index[0][0], path)])
    values = table.attributes.get("values")
    if not values or len(values) != 1:
        raise LibertyError(f"{path} line {table.line}: no single values table")
    rows = [numbers(token, path) for token in values[0]]
    columns = len(indexes[1]) if axes == 2 else len(indexes[0])
    expected_rows = len(indexes[0]) if axes == 2 else 1
    if len(rows) != expected_rows or any(len(row) != columns for row in rows):
        raise LibertyError(f"{path} line {table.line}: values are not {expected_rows} by {columns} as the indexes say")
    return Table(variables, indexes, rows, table.line)
