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
import liberty_reader
import mlfoot4_width as width_bench
from mlfoot4_width import Probe, picoseconds
from liberty_reader import LibertyError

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


# Liberty

@dataclass
class Item:
    pin: str
    group: str
    constraint: str
    value: float
    data_transition: float
    clock_transition: float
    span: tuple


def table_entry(library, table, axes):
    """The middle entry of a constraint table, with the transitions it stands for, in the library's unit."""
    values = liberty_reader.table_values(library, table, axes)
    middle = [(len(index) - 1) // 2 for index in values.indexes]
    number, start, end = values.rows[middle[0]][middle[1]] if axes == 2 else values.rows[0][middle[0]]
    transitions = {variable: index[k] for variable, index, k in zip(values.variables, values.indexes, middle)}
    return number, transitions, (start, end)


def read_liberty(path, vdd, temperature):
    library = liberty_reader.read_library(path, vdd, temperature)
    pins = liberty_reader.cell_pins(library, CELL)
    path = library.path
    scale = library.scale

    items = []
    for pin_name in [*DATA_PINS, "CLK"]:
        timing_types = ["min_pulse_width"] if pin_name == "CLK" else ["setup_rising", "hold_falling"]
        for timing_type in timing_types:
            wanted = ["fall_constraint"] if timing_type == "min_pulse_width" else CONSTRAINTS
            for constraint in wanted:
                table = liberty_reader.timing_table(library, CELL, pins, pin_name, timing_type, constraint)
                axes = 1 if timing_type == "min_pulse_width" else 2
                value, transitions, span = table_entry(library, table, axes)
                if axes == 2 and set(transitions) != liberty_reader.TRANSITIONS:
                    raise LibertyError(f"{path} line {table.line}: a constraint table must run over "
                                       "constrained_pin_transition and related_pin_transition")
                if axes == 1:
                    clock = next(iter(transitions.values()))
                    if set(transitions) - liberty_reader.TRANSITIONS:
                        raise LibertyError(f"{path} line {table.line}: a pulse width table must run over "
                                           "the CLK transition")
                    data = width_bench.SWITCH_TRANSITION_NS / scale
                else:
                    data = transitions["constrained_pin_transition"]
                    clock = transitions["related_pin_transition"]
                if data <= 0 or clock <= 0:
                    raise LibertyError(f"{path} line {table.line}: a transition of zero or less")
                items.append(Item(pin_name, timing_type, constraint, value * scale, data * scale, clock * scale,
                                  span))
    return items


# Probes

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

    lines = [f"* {CELL} {title} at {corner['name']}",
             f".lib {models}/models/cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}", ".include cells.spice",
             ".option method=gear reltol=1e-3", f"vsupply vdd 0 {corner['vdd']}",
             *width_bench.deck_probes(probes)]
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
    """The probes of one table entry. The CLK low width must hold for each one-sided switch to the match."""
    return {"setup_rising": ["make", "kill"], "hold_falling": ["hold"],
            "min_pulse_width": list(width_bench.SWITCHES)}[item.group]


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
                if item.group == "min_pulse_width":
                    decks["width"].append(width_bench.width_probe(name, side, item.clock_transition,
                                                                  move(item.value), vdd, ports))
                elif side == "hold":
                    decks["hold"].append(data_probe(name, item, True, move(item.value), vdd, ports))
                else:
                    decks[side].append(data_probe(name, item, side == "make", move(item.value), vdd, ports,
                                                  delay=side == "make"))

    figures = {}
    for title, deck in decks.items():
        if not deck:
            continue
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
                if side == "make":
                    ratio = figures[f"{name}_delay"] / figures[f"{probe_name(item, 'make', 'settled')}_delay"]
                    ok = ratio <= DELAY_LIMIT
                    result.notes[(point, side)] = f"{side} {ratio:.3f}x"
                else:
                    if item.group == "min_pulse_width":
                        peak = width_bench.peak_share(figures, name, vdd)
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
    except (LibertyError, bench_run.BenchError, width_bench.BenchError) as error:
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
