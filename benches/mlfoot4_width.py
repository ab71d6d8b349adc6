#!/usr/bin/env python3
"""Bench mlfoot4_width: the CLK low width of tsz_mlfoot4_1 in the Liberty of the corner signoff names."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import liberty_reader
from mlfoot4_delay import BenchError, read_figures, run_ngspice, spiceinit
from signoff_inputs import ROOT, corner_liberty, run_settings, subcircuit_ports

CONFIG = ROOT / "signoff" / "tarsize.toml"
CELL = "tsz_mlfoot4_1"
PORTS = ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "CLK", "MISS", "VDD", "VSS"]
POINTS = 4

# the side that moves, and whether it rises, from an all-mismatch compare to a match
SWITCHES = {"afall": ("A", False), "brise": ("B", True), "arise": ("A", True), "bfall": ("B", False)}
ORDINALS = ["first", "second", "third", "fourth"]

TWENTY_EIGHTY = 0.6
SWITCH_TRANSITION_NS = 0.0186
START_NS = 0.05
HIGH_NS = 1.0
# MISS is watched for 2 ns of the second evaluate, where the characteriser stops at 1 ns, so that a
# slow charge-sharing rise is not cut off.
WATCH_NS = 2.0
LOAD_FF = 10
MAX_STEP_PS = 2
TAIL_NS = 0.02


# Stimulus

@dataclass
class Probe:
    name: str
    lines: list
    measures: dict
    end: float


def picoseconds(value):
    return f"{value * 1000:.4f}p"


def source(node, points):
    for k in range(1, len(points)):
        if points[k][0] <= points[k - 1][0]:
            raise BenchError(f"the stimulus of {node} runs backwards in time")
    pairs = " ".join(f"{picoseconds(time)} {level:.6g}" for time, level in points)
    return f"v{node} {node} 0 pwl({pairs})"


def width_probe(name, switch, clock_transition, width, vdd, ports):
    """Every bit mismatched, CLK low for width (ns, 50% to 50%) while one side of every bit switches to the
    match, then a matching compare. Measures NAME_first and NAME_peak are MISS's peaks in the two evaluates."""
    side, rising = SWITCHES[switch]
    switch_ramp = SWITCH_TRANSITION_NS / TWENTY_EIGHTY
    if not width > switch_ramp:
        raise BenchError(f"a CLK low width of {width:.4g} ns at {clock_transition:g} ns leaves no time for the "
                         f"inputs to switch ({switch_ramp:.4f} ns)")
    clock_ramp = clock_transition / TWENTY_EIGHTY
    rise = START_NS + clock_ramp / 2
    fall = rise + HIGH_NS + clock_ramp
    second = fall + width
    clock = [(0.0, 0), (rise - clock_ramp / 2, 0), (rise + clock_ramp / 2, vdd), (fall - clock_ramp / 2, vdd)]

    # A low phase no longer than one ramp is the triangle of the two ramps, which keeps both 50% points.
    if width > clock_ramp:
        clock += [(fall + clock_ramp / 2, 0), (second - clock_ramp / 2, 0)]
    else:
        clock.append((fall + width / 2, vdd * (0.5 - width / (2 * clock_ramp))))
    clock.append((second + clock_ramp / 2, vdd))

    before, after = (0, vdd) if rising else (vdd, 0)
    moving, held = f"move_{name}", f"hold_{name}"
    connections = {port: (moving if port[0] == side else held) for port in PORTS[:8]}
    connections.update({"CLK": f"clk_{name}", "MISS": f"miss_{name}", "VDD": "vdd", "VSS": "0"})
    lines = [source(f"clk_{name}", clock),
             source(moving, [(0.0, before), (fall, before), (fall + switch_ramp, after)]),
             f"v{held} {held} 0 {after:.6g}",
             f"x{name} {' '.join(connections[port] for port in ports)} {CELL}",
             f"cload_{name} miss_{name} 0 {LOAD_FF}f"]
    stop = second + WATCH_NS
    measures = {f"{name}_first": f"max v(miss_{name}) from={picoseconds(rise)} to={picoseconds(fall)}",
                f"{name}_peak": f"max v(miss_{name}) from={picoseconds(second)} to={picoseconds(stop)}"}
    return Probe(name, lines, measures, stop)


def deck_probes(probes, tail=TAIL_NS):
    """The probes' sources and cells, one transient over all of them at the fixed step, their measures, .end."""
    end = max(probe.end for probe in probes) + tail
    lines = [line for probe in probes for line in probe.lines]
    lines.append(f".tran {MAX_STEP_PS}p {picoseconds(end)} 0 {MAX_STEP_PS}p")
    lines += [f".meas tran {name} {text}" for probe in probes for name, text in probe.measures.items()]
    return [*lines, ".end"]


def peak_share(figures, name, vdd):
    """MISS's peak in the matching compare, as a share of VDD, once MISS has risen in the mismatching one."""
    first = float(figures[f"{name}_first"])
    if not first > vdd / 2:
        raise BenchError(f"{name}: MISS reaches only {first:.4g} V in the mismatching compare, not VDD/2")
    return float(figures[f"{name}_peak"]) / vdd


# Inputs

def width_table(path, vdd, temperature):
    """[(CLK transition, width)] of the cell's CLK min_pulse_width fall_constraint, in ns."""
    try:
        library = liberty_reader.read_library(path, vdd, temperature)
        pins = liberty_reader.cell_pins(library, CELL)
        group = liberty_reader.timing_table(library, CELL, pins, "CLK", "min_pulse_width", "fall_constraint")
        table = liberty_reader.table_values(library, group, 1)
    except liberty_reader.LibertyError as error:
        raise BenchError(str(error)) from None
    if set(table.variables) - liberty_reader.TRANSITIONS:
        raise BenchError(f"{path} line {table.line}: the CLK width table runs over {table.variables[0]}, "
                         "not the CLK transition")
    transitions = [value * library.scale for value in table.indexes[0]]
    widths = [value * library.scale for value, _, _ in table.rows[0]]
    if len(transitions) != POINTS:
        raise BenchError(f"{path} line {table.line}: the CLK width table is 1 by {len(transitions)}, not 1 by {POINTS}")
    if not all(0 < a < b for a, b in zip(transitions, transitions[1:])):
        raise BenchError(f"{path} line {table.line}: the CLK transitions of the width table do not rise from above 0")
    return list(zip(transitions, widths))


def point_name(transition):
    return f"{transition:g}".replace(".", "p")


# Run

def run(config):
    corner, vdd, temperature, folder, header, netlist = run_settings()
    liberty = corner_liberty(config, corner)
    table = width_table(liberty, vdd, temperature)
    ports = subcircuit_ports(netlist, CELL, PORTS)

    probes = []
    cells = {}
    for point, (transition, width) in enumerate(table):
        for switch in SWITCHES:
            name = f"{switch}_{point_name(transition)}"
            probes.append(width_probe(name, switch, transition, width, vdd, ports))
            cells[name] = (switch, point)

    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    lines = [f"mlfoot4_width at {corner}, widths of {liberty}", f".include {header}", f".include {netlist}",
             ".option method=gear reltol=1e-3", f"vsupply vdd 0 {vdd:g}", *deck_probes(probes)]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    text, returncode = run_ngspice(folder)
    measures = [name.lower() for probe in probes for name in probe.measures]
    try:
        figures = read_figures(text, measures, returncode)
        shares = {probe.name: peak_share(figures, probe.name.lower(), vdd) for probe in probes}
    except BenchError as error:
        raise BenchError(f"{error} (log in {folder / 'run.log'})") from None

    printed = {f"{name}_pct": 100 * share for name, share in shares.items()}
    printed["b_rising_fast_pct"] = 100 * shares[f"brise_{point_name(table[0][0])}"]
    worst = max(shares, key=shares.get)
    printed["worst_pct"] = 100 * shares[worst]

    # signoff passes over a line without '=', and the line carries no digit so that nothing reads it as a figure
    side, rising = SWITCHES[cells[worst][0]]
    where = f"worst: {side} {'rising' if rising else 'falling'} at the {ORDINALS[cells[worst][1]]} CLK transition"
    return printed, where


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration whose [[corner]] entry names the Liberty")
    arguments = parser.parse_args()
    try:
        figures, worst = run(arguments.config)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
