#!/usr/bin/env python3
"""Setup, hold and CLK low width of tsz_mlfoot4_1 from a Liberty file, re-simulated at one point of each table."""

import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import bench_run

CELL = "tsz_mlfoot4_1"
DATA_PINS = ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3"]
PORTS = [*DATA_PINS, "CLK", "MISS", "VDD", "VSS"]
CONSTRAINTS = ["rise_constraint", "fall_constraint"]

SETTLE_NS = 1.5
EVALUATE_NS = 2.0
SETTLED_LEAD_NS = 2.0
LOAD_FF = 10
DELAY_LIMIT = 1.10
MISS_LIMIT = 0.1
SHORT = 0.3
TWENTY_EIGHTY = 0.6
MAX_STEP_PS = 2
TAIL_NS = 0.02

# The width probe switches its inputs from the mismatch to the match at CLK's falling 50% point, with the
# smallest transition of the kit's axis, so that they are settled as early in the low phase as a driver can.
SWITCH_TRANSITION_NS = 0.0186


class LibertyError(Exception):
    pass


# Liberty reader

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
        if not bench_run.NUMBER.fullmatch(word[1]):
            raise LibertyError(f"{path} line {token.line}: '{word[1].strip()}' in a table is not a number")
        found.append((float(word[1]), offset + word.start(1), offset + word.end(1)))
        offset += len(part) + 1
    return found


@dataclass
class Item:
    pin: str
    group: str
    constraint: str
    value: float
    data_transition: float
    clock_transition: float
    span: tuple


def table_entry(table, templates, path, axes):
    """The middle entry of a constraint table, with the transitions it stands for, in the library's unit."""
    template = table.names[0] if table.names else ""
    if template not in templates:
        raise LibertyError(f"{path} line {table.line}: table template '{template}' is not defined")
    variables = templates[template]
    if len(variables) != axes:
        raise LibertyError(f"{path} line {table.line}: template '{template}' has {len(variables)} "
                           f"variables, not {axes}")
    indexes = []
    for k, variable in enumerate(variables, 1):
        index = table.attributes.get(f"index_{k}") or templates.get((template, k))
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

    middle = [(len(index) - 1) // 2 for index in indexes]
    number, start, end = rows[middle[0]][middle[1]] if axes == 2 else rows[0][middle[0]]
    transitions = {variable: index[k] for variable, index, k in zip(variables, indexes, middle)}
    return number, transitions, (start, end)


def read_liberty(path, vdd, temperature):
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
        if written is not None and (not bench_run.NUMBER.fullmatch(written) or float(written) != value):
            raise LibertyError(f"{path}: {name} is {written}, and the check knows only {value}")
    for name, value, unit_name in (("nom_voltage", vdd, "V"), ("nom_temperature", temperature, "C")):
        written = library.simple(name)
        if written is not None and (not bench_run.NUMBER.fullmatch(written) or abs(float(written) - value) > 1e-3):
            raise LibertyError(f"{path}: {name} is {written}, but the corner has {value} {unit_name}")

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

    cells = [cell for cell in library.groups("cell") if cell.names == [CELL]]
    if len(cells) != 1:
        raise LibertyError(f"{path} has {len(cells) or 'no'} cell {CELL}")
    pins = {}
    for pin in cells[0].groups("pin"):
        for name in pin.names:
            if name in pins:
                raise LibertyError(f"{path} line {pin.line}: pin {name} is given twice")
            pins[name] = pin

    items = []
    for pin_name in [*DATA_PINS, "CLK"]:
        if pin_name not in pins:
            raise LibertyError(f"{path}: cell {CELL} has no pin {pin_name}")
        timing_types = ["min_pulse_width"] if pin_name == "CLK" else ["setup_rising", "hold_falling"]
        for timing_type in timing_types:
            groups = [timing for timing in pins[pin_name].groups("timing")
                      if timing.simple("timing_type") == timing_type]
            if len(groups) != 1:
                raise LibertyError(f"{path}: pin {pin_name} of {CELL} has {len(groups) or 'no'} {timing_type} group")
            timing = groups[0]
            related = timing.simple("related_pin") or ""
            if related != "CLK" and not (timing_type == "min_pulse_width" and not related):
                raise LibertyError(f"{path} line {timing.line}: {timing_type} of {pin_name} is related to "
                                   f"'{related}', not CLK")
            wanted = ["fall_constraint"] if timing_type == "min_pulse_width" else CONSTRAINTS
            for constraint in wanted:
                tables = timing.groups(constraint)
                if len(tables) != 1:
                    raise LibertyError(f"{path}: {timing_type} of pin {pin_name} has {len(tables) or 'no'} "
                                       f"{constraint}")
                axes = 1 if timing_type == "min_pulse_width" else 2
                value, transitions, span = table_entry(tables[0], templates, path, axes)
                if axes == 2 and set(transitions) != {"constrained_pin_transition", "related_pin_transition"}:
                    raise LibertyError(f"{path} line {tables[0].line}: a constraint table must run over "
                                       "constrained_pin_transition and related_pin_transition")
                if axes == 1:
                    clock = next(iter(transitions.values()))
                    if set(transitions) - {"constrained_pin_transition", "related_pin_transition"}:
                        raise LibertyError(f"{path} line {tables[0].line}: a pulse width table must run over "
                                           "the CLK transition")
                    data = SWITCH_TRANSITION_NS / scale
                else:
                    data = transitions["constrained_pin_transition"]
                    clock = transitions["related_pin_transition"]
                if data <= 0 or clock <= 0:
                    raise LibertyError(f"{path} line {tables[0].line}: a transition of zero or less")
                items.append(Item(pin_name, timing_type, constraint, value * scale, data * scale, clock * scale,
                                  span))
    return items


# Probes

@dataclass
class Probe:
    name: str
    lines: list
    measures: dict
    end: float
    evaluate: tuple = None


def picoseconds(value):
    return f"{value * 1000:.4f}p"


def source(name, node, points):
    """A PWL source from its first level at time zero through the given points."""
    if points[0][0] > 0:
        points = [(0.0, points[0][1]), *points]
    for k in range(1, len(points)):
        if points[k][0] <= points[k - 1][0]:
            raise bench_run.BenchError(f"probe {name}: the stimulus of {node} runs backwards in time")
    pairs = " ".join(f"{picoseconds(time)} {level:.6g}" for time, level in points)
    return f"v{node} {node} 0 pwl({pairs})"


def ramp(start, end, middle, transition, name, node):
    full = transition / TWENTY_EIGHTY
    if middle - full / 2 < SETTLE_NS - 1e-9:
        raise bench_run.BenchError(f"probe {name}: {node} would change before the cell settles")
    return source(name, node, [(middle - full / 2, start), (middle + full / 2, end)])


def clock_points(vdd, rise, clock_transition, low=None, falls=True):
    """CLK rising at rise (50%) and high for the evaluate plus one ramp, then falling unless falls is false, and
    rising again after low (50% to 50%) if low is given."""
    full = clock_transition / TWENTY_EIGHTY
    fall = rise + EVALUATE_NS + full
    points = [(rise - full / 2, 0), (rise + full / 2, vdd)]
    if not falls:
        return points, fall, None
    points.append((fall - full / 2, vdd))
    if low is None:
        return points + [(fall + full / 2, 0)], fall, None

    # A low phase shorter than one ramp is the triangle of the two ramps, which keeps both 50% points.
    second = fall + low
    if low > full:
        points += [(fall + full / 2, 0), (second - full / 2, 0)]
    else:
        points.append((fall + low / 2, vdd * (0.5 - low / (2 * full))))
    points.append((second + full / 2, vdd))
    return points, fall, second


def instance(name, connections, ports):
    return f"x{name} {' '.join(connections[port] for port in ports)} {CELL}"


def data_probe(name, item, to_mismatch, lead, vdd, ports, delay=False):
    """One change of the data pin, its 50% point lead before CLK rises (setup) or lead after CLK falls (hold)."""
    data_full = item.data_transition / TWENTY_EIGHTY
    clock_full = item.clock_transition / TWENTY_EIGHTY
    setup = item.group == "setup_rising"
    rise = SETTLE_NS + data_full + clock_full / 2 + (max(0.0, lead) if setup else 0.0)
    points, fall, _ = clock_points(vdd, rise, item.clock_transition, falls=not delay)
    middle = rise - lead if setup else fall + lead
    before, after = (0, vdd) if item.constraint == "rise_constraint" else (vdd, 0)

    partner = ("B" if item.pin[0] == "A" else "A") + item.pin[1]
    partner_level = vdd - after if to_mismatch else after
    connections = {pin: "0" for pin in DATA_PINS}
    connections.update({item.pin: f"data_{name}", partner: "vdd" if partner_level else "0",
                        "CLK": f"clk_{name}", "MISS": f"miss_{name}", "VDD": "vdd", "VSS": "0"})
    lines = [source(name, f"clk_{name}", points),
             ramp(before, after, middle, item.data_transition, name, f"data_{name}"),
             instance(name, connections, ports), f"cload_{name} miss_{name} 0 {LOAD_FF}f"]

    # A delay probe ends where CLK would start to fall, because nothing after that can change the delay.
    if delay:
        measures = {f"{name}_delay": f"trig v(clk_{name}) val={vdd / 2:.6g} rise=1 "
                                     f"targ v(miss_{name}) val={vdd / 2:.6g} rise=1 td={picoseconds(rise)}"}
        return Probe(name, lines, measures, fall - clock_full / 2)
    stop = fall if setup else middle + EVALUATE_NS
    measures = {f"{name}_peak": f"max v(miss_{name}) from={picoseconds(rise)} to={picoseconds(stop)}"}
    return Probe(name, lines, measures, stop)


def width_probe(name, item, width, vdd, ports):
    switch_full = SWITCH_TRANSITION_NS / TWENTY_EIGHTY
    if width <= switch_full:
        raise bench_run.BenchError(f"a CLK low width of {width:.4f} ns leaves no time for the inputs to switch "
                                   f"({switch_full:.4f} ns)")
    clock_full = item.clock_transition / TWENTY_EIGHTY
    rise = SETTLE_NS + switch_full + clock_full / 2
    points, fall, second_rise = clock_points(vdd, rise, item.clock_transition, width)
    connections = {pin: (f"a_{name}" if pin[0] == "A" else "0") for pin in DATA_PINS}
    connections.update({"CLK": f"clk_{name}", "MISS": f"miss_{name}", "VDD": "vdd", "VSS": "0"})
    lines = [source(name, f"clk_{name}", points),
             source(name, f"a_{name}", [(fall, vdd), (fall + switch_full, 0)]),
             instance(name, connections, ports), f"cload_{name} miss_{name} 0 {LOAD_FF}f"]
    measures = {f"{name}_first": f"when v(miss_{name})={vdd / 2:.6g} rise=1 td={picoseconds(rise)}",
                f"{name}_peak": f"max v(miss_{name}) from={picoseconds(second_rise)} "
                                f"to={picoseconds(second_rise + EVALUATE_NS)}"}
    return Probe(name, lines, measures, second_rise + EVALUATE_NS, (rise, fall))


# Runs

def subcircuit_ports(text, path):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{CELL}\b(.*)$", joined)
    if not match:
        raise bench_run.BenchError(f"netlist {path} holds no .subckt {CELL}")
    ports = [word for word in match[1].split() if "=" not in word]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise bench_run.BenchError(f"netlist {path}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return [port.upper() for port in ports]


def models_only(text, path):
    """The decks load only the low-voltage MOS models, so a netlist with any other kit device is refused."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxMm" and len(words) > 5:
            models = [word for word in words[1:] if word.lower().startswith("sg13")]
            if models and models[0].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise bench_run.BenchError(f"netlist {path} holds a {models[0]}, and the check loads only "
                                           "cornerMOSlv.lib")


def write_deck(folder, title, probes, corner, cells):
    models = bench_run.models_folder()
    spiceinit = models / ".spiceinit"
    if not spiceinit.is_file():
        raise bench_run.BenchError(f"the kit has no ngspice set-up {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "cells.spice").write_text(cells)

    end = max(probe.end for probe in probes) + TAIL_NS
    lines = [f"* {CELL} {title} at {corner['name']}",
             f".lib {models}/models/cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}", ".include cells.spice",
             ".option method=gear reltol=1e-3", f"vsupply vdd 0 {corner['vdd']}"]
    for probe in probes:
        lines += probe.lines
    lines.append(f".tran {MAX_STEP_PS}p {picoseconds(end)} 0 {MAX_STEP_PS}p")
    for probe in probes:
        lines += [f".meas tran {name} {text}" for name, text in probe.measures.items()]
    lines.append(".end")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def simulate(folder, title, probes, corner, cells):
    write_deck(folder, title, probes, corner, cells)
    text, returncode = bench_run.simulate(folder)
    names = [name for probe in probes for name in probe.measures]
    try:
        return bench_run.read_figures(text, names, returncode)
    except bench_run.BenchError as error:
        raise bench_run.BenchError(f"{title}: {error} (log in {folder / 'run.log'})") from None


# Check

@dataclass
class Result:
    item: Item
    works: bool = True
    disturbed: bool = False
    notes: dict = field(default_factory=dict)


def probe_name(item, side, point):
    group = {"setup_rising": "setup", "hold_falling": "hold", "min_pulse_width": "width"}[item.group]
    return f"{item.pin.lower()}_{group}_{item.constraint[:4]}_{side}_{point}"


def sides_of(item):
    return {"setup_rising": ["make", "kill"], "hold_falling": ["hold"], "min_pulse_width": ["low"]}[item.group]


def check(items, corner, cells, ports, folder):
    vdd = corner["vdd"]
    points = {"value": lambda value: value, "short": lambda value: value - SHORT * abs(value)}
    decks = {"settled": [], "make": [], "kill": [], "hold": [], "width": []}
    for item in items:
        if item.group == "setup_rising":
            decks["settled"].append(data_probe(probe_name(item, "make", "settled"), item, True,
                                               item.value + SETTLED_LEAD_NS, vdd, ports, delay=True))
        for point, move in points.items():
            for side in sides_of(item):
                name = probe_name(item, side, point)
                if side == "low":
                    decks["width"].append(width_probe(name, item, move(item.value), vdd, ports))
                elif side == "hold":
                    decks["hold"].append(data_probe(name, item, True, move(item.value), vdd, ports))
                else:
                    decks[side].append(data_probe(name, item, side == "make", move(item.value), vdd, ports,
                                                  delay=side == "make"))

    figures = {}
    probes = {}
    for title, deck in decks.items():
        if not deck:
            continue
        probes.update({probe.name: probe for probe in deck})
        try:
            figures.update(simulate(folder / title, f"{title} probes", deck, corner, cells))
        except bench_run.BenchError as error:
            # ngspice can stall ('Timestep too small') on a deck of many probes although each probe runs on
            # its own. The probes share nothing but the supply, so we then run them one at a time.
            if "Timestep too small" not in str(error):
                raise
            print(f"note: {error}; running the {title} probes one at a time")
            for probe in deck:
                figures.update(simulate(folder / title / probe.name, f"probe {probe.name}", [probe], corner, cells))

    results = []
    for item in items:
        result = Result(item)
        for point in points:
            passed = True
            for side in sides_of(item):
                name = probe_name(item, side, point)
                if side == "low":
                    start, stop = probes[name].evaluate
                    if not start < figures[f"{name}_first"] * 1e9 < stop:
                        raise bench_run.BenchError(f"{name}: MISS does not rise in the mismatching compare before "
                                                   "the low phase")
                if side == "make":
                    ratio = figures[f"{name}_delay"] / figures[f"{probe_name(item, 'make', 'settled')}_delay"]
                    ok = ratio <= DELAY_LIMIT
                    result.notes[(point, side)] = f"{side} {ratio:.3f}x"
                else:
                    peak = figures[f"{name}_peak"] / vdd
                    ok = peak < MISS_LIMIT
                    result.notes[(point, side)] = f"{side} {peak:.3f} VDD"
                passed = passed and ok
            if point == "value":
                result.works = passed
            else:
                result.disturbed = not passed
        results.append(result)
    return results


def selected(items, only):
    def names(item):
        return (item.pin, f"{item.pin}:{item.group}", f"{item.pin}:{item.group}:{item.constraint}")

    if not only:
        return items
    unknown = [entry for entry in only if not any(entry in names(item) for item in items)]
    if unknown:
        raise LibertyError(f"--only names nothing in the Liberty: {' '.join(unknown)}")
    return [item for item in items if any(entry in names(item) for entry in only)]


def changed_copy(path, changes, items, folder):
    """A copy of the Liberty in the run folder with the checked entry of some tables replaced or scaled."""
    text = Path(path).read_text(errors="replace")
    edits = []
    for change in changes:
        match = re.fullmatch(r"(\w+):(\w+):(\w+)=(\*?)(" + bench_run.NUMBER.pattern + ")", change)
        if not match:
            raise LibertyError(f"--change {change} is not PIN:GROUP:CONSTRAINT=VALUE or =*FACTOR")
        pin, group, constraint, scaled, number = match.groups()
        found = [item for item in items if (item.pin, item.group, item.constraint) == (pin, group, constraint)]
        if not found:
            raise LibertyError(f"--change {change} names no table of the Liberty")
        start, end = found[0].span
        written = float(text[start:end]) * float(number) if scaled else float(number)
        edits.append((start, end, f"{written:.6g}"))
    for start, end, written in sorted(edits, reverse=True):
        text = text[:start] + written + text[end:]
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / ("changed_" + Path(path).name)
    copy.write_text(text)
    return copy


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path, help="extracted netlist of the cell")
    parser.add_argument("--corner", required=True, help="corner of signoff/tarsize.limits.toml")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--only", nargs="*", default=[],
                        help="PIN, PIN:GROUP or PIN:GROUP:CONSTRAINT, for example CLK, B2:hold_falling or "
                             "A0:setup_rising:fall_constraint")
    parser.add_argument("--change", nargs="*", default=[], help="check a copy of the Liberty with the checked "
                        "entry of a table set to VALUE (in the Liberty's time unit) or scaled by FACTOR: "
                        "PIN:GROUP:CONSTRAINT=VALUE or =*FACTOR")
    parser.add_argument("--require-disturbed", action="store_true",
                        help="fail on a table that still works 30%% short of its value")
    arguments = parser.parse_args()

    os.environ["PDK"] = "ihp-sg13g2"
    try:
        corner = bench_run.corner(arguments.corner)
        liberty = arguments.liberty
        items = read_liberty(liberty, corner["vdd"], corner["temp"])
        if arguments.change:
            liberty = changed_copy(liberty, arguments.change, items, arguments.folder)
            items = read_liberty(liberty, corner["vdd"], corner["temp"])
        items = selected(items, arguments.only)
        cells = bench_run.cell_netlist(arguments.netlist)
        ports = subcircuit_ports(cells, arguments.netlist)
        models_only(cells, arguments.netlist)
        print(f"{CELL} at {arguments.corner}, Liberty {liberty}, netlist {arguments.netlist}")
        results = check(items, corner, cells, ports, arguments.folder)
    except (LibertyError, bench_run.BenchError) as error:
        print(f"FAIL {error}")
        return 1

    def notes(result, point):
        return ", ".join(note for (at, _), note in result.notes.items() if at == point)

    def title(item):
        return f"{item.pin} {item.group} {item.constraint}"

    print(f"{'pin':4} {'group':16} {'constraint':16} {'value ns':>9} {'data tr':>8} {'CLK tr':>8}  works  "
          f"disturbed  at value; 30% short")
    for result in results:
        item = result.item
        print(f"{item.pin:4} {item.group:16} {item.constraint:16} {item.value:9.4f} {item.data_transition:8.4f} "
              f"{item.clock_transition:8.4f}  {'yes' if result.works else 'no':5}  "
              f"{'yes' if result.disturbed else 'no':9}  {notes(result, 'value')}; {notes(result, 'short')}")

    pessimistic = [result for result in results if not result.disturbed]
    for result in pessimistic:
        item = result.item
        print(f"pessimistic table: {title(item)} still works at {item.value - SHORT * abs(item.value):.4f} ns, "
              f"30% short of {item.value:.4f} ns")
    print(f"{len(pessimistic)} of {len(results)} items not disturbed 30% short")

    problems = [f"{title(result.item)} does not work at {result.item.value:.4f} ns ({notes(result, 'value')})"
                for result in results if not result.works]
    if arguments.require_disturbed:
        problems += [f"{title(result.item)} is not disturbed 30% short" for result in pessimistic]
    return bench_run.verdict(problems, f"PASS every item works at its Liberty value ({len(results)} items)")


if __name__ == "__main__":
    sys.exit(main())
