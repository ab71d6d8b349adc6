#!/usr/bin/env python3
"""Bench hskeep_path: a kit gate driving D of tsz_hskeep_1, timed by OpenSTA with our Liberty and by ngspice."""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import liberty_reader
from mlfoot4_delay import NUMBER, BenchError, existing_file, read_figures, run_ngspice, signoff_setting, spiceinit
from mlfoot4_width import picoseconds, source
from signoff_inputs import ROOT, corner_liberty, read_config, run_settings, subcircuit_ports

CONFIG = ROOT / "signoff" / "tarsize.toml"
CELL = "tsz_hskeep_1"
PORTS = ["D", "Y", "VDD", "VSS"]

# Kit drivers of D, each driven on A with its other inputs high. A of the NAND4 is the top of a
# four-high stack, the weakest pull-down here.
DRIVERS = {"inv": ("sg13g2_inv_1", ["Y", "A", "VDD", "VSS"]),
           "nand": ("sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"]),
           "nand4": ("sg13g2_nand4_1", ["Y", "A", "B", "C", "D", "VDD", "VSS"])}
DRIVER_WORDS = {"inv": "the kit inverter", "nand": "the kit NAND", "nand4": "the kit four-input NAND"}
HELD_HIGH = ["B", "C", "D"]
TRANSITIONS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.108]
ORDINALS = ["first", "second", "third", "fourth", "fifth", "sixth", "seventh"]
LOAD_WORDS = ["smallest", "middle", "largest"]

# The kit has Liberty at typical and slow only. At fs_hot the named case is left out and our stage
# alone is judged; at any other corner the bench stops rather than guess.
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
WITHOUT_KIT_LIBERTY = {"fs_hot"}

TWENTY_EIGHTY = 0.6
START_NS = 0.1
# Each edge gets this long before the next starts or the run ends. The slowest ramp is 4.2 ns,
# and every instance must have settled within 2% of a rail at both checks.
WINDOW_NS = 10
SETTLED = 0.02
TAIL_NS = 0.02
MAX_STEP_PS = 1

ALLOWANCE_SHARE = 0.05
ALLOWANCE_FLOOR_PS = 2
# The named margin is a plain percentage, which is "within 5% or 2 ps" only while 5% is above 2 ps.
NAMED_FLOOR_PS = 40


# Cases

# One edge through one instance. Every driver inverts, so with Y rising the input rises and D falls.
@dataclass
class Case:
    driver: str
    point: int
    load: int
    rising: bool
    ngspice_ps: float = math.nan
    arrival_ps: float = math.nan
    slew_ns: float = math.nan
    stage_ps: float = math.nan
    allowed: bool = True

    @property
    def path(self):
        return f"{self.driver}_s{self.point}_c{self.load}"

    @property
    def name(self):
        return f"{self.path}_{'rise' if self.rising else 'fall'}"

    @property
    def plain(self):
        return f"{self.driver}_s{self.point}_{'dfall' if self.rising else 'drise'}"

    @property
    def stand_in_ps(self):
        return self.arrival_ps + self.stage_ps

    @property
    def slack_ps(self):
        return slack_ps(self.stand_in_ps, self.ngspice_ps)

    def words(self):
        return (f"{DRIVER_WORDS[self.driver]} drives D at the {ORDINALS[self.point]} input transition, "
                f"{LOAD_WORDS[self.load]} load, Y {'rising' if self.rising else 'falling'}")


NAMED = Case("inv", TRANSITIONS_NS.index(1.263), LOADS_PF.index(0.0234), True)


def allowance_ps(ngspice_ps):
    return max(ALLOWANCE_SHARE * ngspice_ps, ALLOWANCE_FLOOR_PS)


def slack_ps(stand_in_ps, ngspice_ps):
    return stand_in_ps - ngspice_ps + allowance_ps(ngspice_ps)


def named_margin_pct(sta_ps, ngspice_ps):
    if not ngspice_ps >= NAMED_FLOOR_PS:
        raise BenchError(f"the named case takes {ngspice_ps:.4g} ps in ngspice, below {NAMED_FLOOR_PS} ps, "
                         "where a 5% margin is tighter than the 2 ps floor")
    return 100 * (sta_ps - ngspice_ps) / ngspice_ps


def worst_case(cases):
    judged = [case for case in cases if case.allowed]
    if not judged:
        raise BenchError("D's max_transition refuses every case, so nothing is judged")
    return min(judged, key=lambda case: case.slack_ps)


def grid():
    return [Case(driver, point, load, rising) for driver in DRIVERS for point in range(len(TRANSITIONS_NS))
            for load in range(len(LOADS_PF)) for rising in (True, False)]


# Inputs

def kit_name(config):
    """The kit of the configuration, or of the first file it includes that names one."""
    pending, seen = [Path(config)], set()
    while pending:
        path, table = read_config(pending.pop(0))
        if path in seen:
            continue
        seen.add(path)
        if "kit" in table:
            kit = table["kit"]
            if not isinstance(kit, str) or not re.fullmatch(r"[\w.-]+", kit):
                raise BenchError(f"configuration {path}: kit {kit!r} is not a kit's name")
            return kit
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            name = Path(name)
            pending.append(name if name.is_absolute() else ROOT / name)
    raise BenchError(f"configuration {config} names no kit, nor does any file it includes")


def kit_liberty(kit_folder, corner):
    if corner in WITHOUT_KIT_LIBERTY:
        return None
    if corner not in KIT_LIBERTY:
        raise BenchError(f"the kit has no Liberty for corner {corner}, and the named case reads it; "
                         f"the bench knows {' and '.join(KIT_LIBERTY)} only")
    return existing_file(kit_folder / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner], "kit Liberty")


def load_scale(library):
    """pF in one capacitance unit of the library."""
    values = library.group.attributes.get("capacitive_load_unit")
    if not values or len(values[0]) != 2:
        raise BenchError(f"{library.path} has no capacitive_load_unit")
    number, unit = (token.text.strip('"').lower() for token in values[0])
    units = {"pf": 1, "ff": 1e-3}
    if not NUMBER.fullmatch(number) or unit not in units:
        raise BenchError(f"{library.path}: capacitive_load_unit ({number},{unit}) is not read")
    return float(number) * units[unit]


@dataclass
class PinD:
    fall_pf: float
    rise_pf: float
    max_transition_ns: float


def pin_d(path, vdd, temperature):
    """What OpenSTA takes for D in max analysis: the top of each capacitance range, and D's own max_transition."""
    try:
        library = liberty_reader.read_library(path, vdd, temperature)
        pin = liberty_reader.cell_pins(library, CELL).get("D")
    except liberty_reader.LibertyError as error:
        raise BenchError(str(error)) from None
    if pin is None:
        raise BenchError(f"{path}: cell {CELL} has no pin D")
    scale = load_scale(library)

    tops = {}
    for name in ("fall_capacitance_range", "rise_capacitance_range"):
        values = pin.attributes.get(name)
        if not values:
            raise BenchError(f"{path}: pin D of {CELL} has no {name}")
        texts = [token.text.strip('"') for token in values[0]]
        if len(values) != 1 or len(texts) != 2 or not all(map(NUMBER.fullmatch, texts)):
            raise BenchError(f"{path}: {name} of pin D is not two numbers: {' '.join(texts)}")
        low, high = map(float, texts)
        if not 0 < low <= high:
            raise BenchError(f"{path}: {name} of pin D runs from {low:g} to {high:g}")
        tops[name] = high * scale

    # A library's default_max_transition is not taken in its place; the fix gives D its own.
    text = pin.simple("max_transition")
    if text is None:
        raise BenchError(f"{path}: pin D of {CELL} has no max_transition")
    if not NUMBER.fullmatch(text) or not float(text) > 0:
        raise BenchError(f"{path}: max_transition of pin D is '{text}', not a positive number")
    return PinD(tops["fall_capacitance_range"], tops["rise_capacitance_range"], float(text) * library.scale)


def check_kit_liberty(path, vdd, temperature):
    try:
        library = liberty_reader.read_library(path, vdd, temperature)
        liberty_reader.cell_pins(library, DRIVERS["inv"][0])
    except liberty_reader.LibertyError as error:
        raise BenchError(str(error)) from None
    load_scale(library)


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on PATH")
    return found


# ngspice

def deck_lines(cases, pin, ports, vdd):
    """Sources, instances and measures of one transient: a path instance for each driver, transition and
    load, and a driver into a plain capacitor for each driver, transition and D edge."""
    half = vdd / 2
    fall = START_NS + WINDOW_NS
    end = fall + WINDOW_NS
    delay = picoseconds(fall)
    lines, measures, levels = [], {}, {}

    for point, transition in enumerate(TRANSITIONS_NS):
        ramp = transition / TWENTY_EIGHTY
        lines.append(source(f"in_s{point}", [(0.0, 0), (START_NS, 0), (START_NS + ramp, vdd), (fall, vdd),
                                             (fall + ramp, 0)]))

    def driver(instance, output, case):
        cell, pins = DRIVERS[case.driver]
        nodes = {"Y": output, "A": f"in_s{case.point}", "VDD": "vdd", "VSS": "0",
                 **dict.fromkeys(HELD_HIGH, "vdd")}
        return f"xdrv_{instance} {' '.join(nodes[name] for name in pins)} {cell}"

    def settles(name, node, first, last):
        measures[f"{name}_mid"] = f"find v({node}) at={picoseconds(fall)}"
        measures[f"{name}_end"] = f"find v({node}) at={picoseconds(end)}"
        levels[f"{name}_mid"], levels[f"{name}_end"] = first, last

    paths = {case.path: case for case in cases}
    for path, case in paths.items():
        nodes = {"D": f"d_{path}", "Y": f"y_{path}", "VDD": "vdd", "VSS": "0"}
        lines += [driver(path, f"d_{path}", case),
                  f"xcell_{path} {' '.join(nodes[port] for port in ports)} {CELL}",
                  f"cy_{path} y_{path} 0 {LOADS_PF[case.load]:.6g}p"]
        measures[f"{path}_rise"] = f"trig v(in_s{case.point}) val={half:g} rise=1 targ v(y_{path}) val={half:g} rise=1"
        measures[f"{path}_fall"] = (f"trig v(in_s{case.point}) val={half:g} td={delay} fall=1 "
                                    f"targ v(y_{path}) val={half:g} td={delay} fall=1")
        settles(f"{path}_y", f"y_{path}", vdd, 0)
        settles(f"{path}_d", f"d_{path}", 0, vdd)

    plains = {case.plain: case for case in cases}
    for plain, case in plains.items():
        node = f"dc_{plain}"
        capacitance = pin.fall_pf if case.rising else pin.rise_pf
        lines += [driver(plain, node, case), f"cd_{plain} {node} 0 {capacitance:.8g}p"]
        if case.rising:
            measures[f"{plain}_at"] = f"trig v(in_s{case.point}) val={half:g} rise=1 targ v({node}) val={half:g} fall=1"
            measures[f"{plain}_slew"] = (f"trig v({node}) val={0.8 * vdd:g} fall=1 "
                                         f"targ v({node}) val={0.2 * vdd:g} fall=1")
        else:
            measures[f"{plain}_at"] = (f"trig v(in_s{case.point}) val={half:g} td={delay} fall=1 "
                                       f"targ v({node}) val={half:g} td={delay} rise=1")
            measures[f"{plain}_slew"] = (f"trig v({node}) val={0.2 * vdd:g} td={delay} rise=1 "
                                         f"targ v({node}) val={0.8 * vdd:g} td={delay} rise=1")
        settles(f"{plain}_d", node, 0, vdd)

    lines.append(f".tran {MAX_STEP_PS}p {picoseconds(end + TAIL_NS)} 0 {MAX_STEP_PS}p")
    lines += [f".meas tran {name} {text}" for name, text in measures.items()]
    return lines, list(measures), levels


def settled(figures, levels, vdd):
    for name, level in levels.items():
        value = float(figures[name.lower()])
        if abs(value - level) > SETTLED * vdd:
            raise BenchError(f"{name} is {value:.4g} V, not within {100 * SETTLED:g}% of VDD of the {level:g} V rail: "
                             f"the instance has not settled in its {WINDOW_NS} ns window")


def simulate(cases, pin, ports, vdd, corner, header, netlist, kit_netlist, folder):
    body, measures, levels = deck_lines(cases, pin, ports, vdd)
    lines = [f"hskeep_path at {corner}", f".include {header}", f".include {kit_netlist}", f".include {netlist}",
             ".option method=gear reltol=1e-3", f"vsupply vdd 0 {vdd:g}", *body, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    text, returncode = run_ngspice(folder)
    try:
        figures = read_figures(text, [name.lower() for name in measures], returncode)
        settled(figures, levels, vdd)
    except BenchError as error:
        raise BenchError(f"{error} (log in {folder / 'run.log'})") from None

    seconds = {name: float(value) for name, value in figures.items()}
    for case in cases:
        case.ngspice_ps = 1e12 * seconds[f"{case.path}_{'rise' if case.rising else 'fall'}"]
        case.arrival_ps = 1e12 * seconds[f"{case.plain}_at"]
        case.slew_ns = 1e9 * seconds[f"{case.plain}_slew"]
        found = {"path delay": case.ngspice_ps, "D arrival": case.arrival_ps, "D slew": case.slew_ns}
        for what, value in found.items():
            if not value > 0:
                raise BenchError(f"{case.name}: the {what} in ngspice is {value:.4g}, not above zero "
                                 f"(log in {folder / 'run.log'})")


# OpenSTA

ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time\s*$")
MARKER = re.compile(r"^case (\w+)$")


def run_sta(folder, name, verilog, lines):
    (folder / f"{name}.v").write_text("\n".join(verilog) + "\n")
    script = ["set_cmd_units -time ns -capacitance pF", *lines]
    (folder / f"{name}.tcl").write_text("\n".join(script) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"OpenSTA exit code {done.returncode} (log in {log})")
    return text, log


def report(case_name, start, end, rising):
    return [f'puts "case {case_name}"',
            f"report_checks -unconstrained -from [get_ports {start}] -{'rise' if rising else 'fall'}_to [get_ports {end}] "
            "-digits 5 -fields {slew}"]


def read_arrivals(text, expected, log):
    """{case: arrival in ps} from OpenSTA's output, one report for each expected case in turn."""
    sections, current = {}, None
    for line in text.splitlines():
        if re.match(r"\s*(?:Error|Warning)\b", line):
            raise BenchError(f"OpenSTA: {line.strip()[:200]} (log in {log})")
        marker = MARKER.match(line.strip())
        if marker:
            current = marker[1]
            if current in sections:
                raise BenchError(f"OpenSTA reports case {current} twice (log in {log})")
            sections[current] = []
        elif current:
            sections[current].append(line)
        elif line.strip():
            raise BenchError(f"OpenSTA printed '{line.strip()[:80]}' before any case (log in {log})")
    if list(sections) != [name for name, _, _, _ in expected]:
        raise BenchError(f"OpenSTA reports cases {' '.join(sections) or 'none'}, not "
                         f"{' '.join(name for name, _, _, _ in expected)} (log in {log})")

    arrivals = {}
    for name, start, end, rising in expected:
        lines = sections[name]
        found = [ARRIVAL.match(line) for line in lines if "data arrival time" in line]
        if len(found) != 1:
            raise BenchError(f"OpenSTA, case {name}: {len(found)} arrival lines, not one (log in {log})")
        if not found[0] or not NUMBER.fullmatch(found[0][1]) or not math.isfinite(float(found[0][1])):
            text = found[0][1] if found[0] else "none"
            raise BenchError(f"OpenSTA, case {name}: the arrival '{text}' is not a number (log in {log})")
        for port, kind in ((start, "Startpoint"), (end, "Endpoint")):
            if not any(re.fullmatch(rf"{kind}: {port} \((?:input|output) port\)", line.strip()) for line in lines):
                raise BenchError(f"OpenSTA, case {name}: no '{kind}: {port}' (log in {log})")
        edges = [match[1] for match in (re.search(rf"\s([\^v])\s+{end} \(out\)\s*$", line) for line in lines) if match]
        if edges != ["^" if rising else "v"]:
            raise BenchError(f"OpenSTA, case {name}: y moves {' '.join(edges) or 'nowhere'}, "
                             f"not {'rising' if rising else 'falling'} (log in {log})")
        arrivals[name] = 1000 * float(found[0][1])
    return arrivals


def named_sta(folder, kit, liberty):
    verilog = ["module hskeep_named (in, y);", "  input in;", "  output y;", "  wire d;",
               f"  {DRIVERS[NAMED.driver][0]} driver (.A(in), .Y(d));", f"  {CELL} stage (.D(d), .Y(y));",
               "endmodule"]
    lines = [f"read_liberty {kit}", f"read_liberty {liberty}", "read_verilog named.v", "link_design hskeep_named",
             f"set_input_transition {TRANSITIONS_NS[NAMED.point]:g} [get_ports in]",
             f"set_load {LOADS_PF[NAMED.load]:g} [get_ports y]", *report("named", "in", "y", NAMED.rising)]
    text, log = run_sta(folder, "named", verilog, lines)
    return read_arrivals(text, [("named", "in", "y", NAMED.rising)], log)["named"]


def kit_paths_sta(folder, kit, liberty, cases):
    """{case: OpenSTA arrival in ps} of every case as a whole path, the kit gate timed by the kit's Liberty."""
    paths = {case.path: case for case in cases}
    ports = [port for path in paths for port in (f"in_{path}", f"y_{path}")]
    verilog = [f"module hskeep_paths ({', '.join(ports)});"]
    for path, case in paths.items():
        cell, pins = DRIVERS[case.driver]
        tied = "".join(f", .{pin}(1'b1)" for pin in HELD_HIGH if pin in pins)
        verilog += [f"  input in_{path};", f"  output y_{path};", f"  wire d_{path};",
                    f"  {cell} driver_{path} (.A(in_{path}){tied}, .Y(d_{path}));",
                    f"  {CELL} stage_{path} (.D(d_{path}), .Y(y_{path}));"]
    verilog.append("endmodule")
    lines = [f"read_liberty {kit}", f"read_liberty {liberty}", "read_verilog paths.v", "link_design hskeep_paths"]
    for path, case in paths.items():
        lines += [f"set_input_transition {TRANSITIONS_NS[case.point]:g} [get_ports in_{path}]",
                  f"set_load {LOADS_PF[case.load]:g} [get_ports y_{path}]"]
    for case in cases:
        lines += report(case.name, f"in_{case.path}", f"y_{case.path}", case.rising)
    text, log = run_sta(folder, "paths", verilog, lines)
    return read_arrivals(text, [(case.name, f"in_{case.path}", f"y_{case.path}", case.rising) for case in cases], log)


def stage_sta(folder, liberty, cases):
    verilog = ["module hskeep_stage (d, y);", "  input d;", "  output y;", f"  {CELL} stage (.D(d), .Y(y));",
               "endmodule"]
    lines = [f"read_liberty {liberty}", "read_verilog stage.v", "link_design hskeep_stage"]
    for case in cases:
        # Y rises on D falling, so the case sets D's fall transition, and the other edge's is never read.
        lines += [f"set_input_transition -{'fall' if case.rising else 'rise'} {case.slew_ns:.6g} [get_ports d]",
                  f"set_load {LOADS_PF[case.load]:g} [get_ports y]", *report(case.name, "d", "y", case.rising)]
    text, log = run_sta(folder, "stage", verilog, lines)
    arrivals = read_arrivals(text, [(case.name, "d", "y", case.rising) for case in cases], log)
    for case in cases:
        case.stage_ps = arrivals[case.name]


# Run

def write_cases(path, cases):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["case", "driver", "transition_ns", "load_pf", "y_edge", "ngspice_ps", "d_arrival_ps",
                        "d_slew_ns", "allowed", "stage_ps", "stand_in_ps", "slack_ps"])
        for case in cases:
            judged = [f"{case.stage_ps:.4f}", f"{case.stand_in_ps:.4f}", f"{case.slack_ps:.4f}"] if case.allowed \
                else ["", "", ""]
            table.writerow([case.name, DRIVERS[case.driver][0], TRANSITIONS_NS[case.point], LOADS_PF[case.load],
                            "rise" if case.rising else "fall", f"{case.ngspice_ps:.4f}", f"{case.arrival_ps:.4f}",
                            f"{case.slew_ns:.6f}", "yes" if case.allowed else "no", *judged])


def run(config, liberty_override):
    corner, vdd, temperature, folder, header, netlist = run_settings()
    tool("ngspice")
    tool("sta")

    # every input is read before anything runs
    liberty = existing_file(liberty_override, "Liberty") if liberty_override else corner_liberty(config, corner)
    kit_folder = Path(signoff_setting("PDK_ROOT")) / kit_name(config)
    kit = kit_liberty(kit_folder, corner)
    kit_netlist = existing_file(kit_folder / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
                                "kit netlist")
    pin = pin_d(liberty, vdd, temperature)
    if kit:
        check_kit_liberty(kit, vdd, temperature)
    ports = subcircuit_ports(netlist, CELL, PORTS)
    for cell, pins in DRIVERS.values():
        subcircuit_ports(kit_netlist, cell, pins)

    folder.mkdir(parents=True, exist_ok=True)
    named_sta_ps = named_sta(folder, kit, liberty) if kit else None

    cases = grid()
    spiceinit(folder)
    simulate(cases, pin, ports, vdd, corner, header, netlist, kit_netlist, folder)
    for case in cases:
        case.allowed = case.slew_ns <= pin.max_transition_ns
    stage_sta(folder, liberty, [case for case in cases if case.allowed])
    write_cases(folder / "cases.csv", cases)

    printed, lines = {}, []
    if kit:
        named = next(case for case in cases if case.name == NAMED.name)
        printed["named_ngspice_ps"] = named.ngspice_ps
        printed["named_sta_ps"] = named_sta_ps
        printed["named_margin_pct"] = named_margin_pct(named_sta_ps, named.ngspice_ps)
        # Whole paths on the kit's Liberty, printed and not judged: the kit's own tables are faster than
        # ngspice on its netlist at slow input edges, which no Liberty of ours should make up for.
        kit_paths = kit_paths_sta(folder, kit, liberty, cases)
        kit_worst = min(cases, key=lambda case: slack_ps(kit_paths[case.name], case.ngspice_ps))
        printed["kit_worst_slack_ps"] = slack_ps(kit_paths[kit_worst.name], kit_worst.ngspice_ps)
        printed["kit_worst_margin_pct"] = 100 * (kit_paths[kit_worst.name] - kit_worst.ngspice_ps) / kit_worst.ngspice_ps
        lines.append(f"kit worst: {kit_worst.words()}")
    else:
        lines.append(f"named case: the kit has no Liberty at {corner}, so only our stage is judged")

    # signoff passes over a line without '=', and these carry no digit so that nothing reads them as figures
    worst = worst_case(cases)
    printed.update(worst_slack_ps=worst.slack_ps, worst_ngspice_ps=worst.ngspice_ps,
                   worst_stand_in_ps=worst.stand_in_ps)
    lines.append(f"worst: {worst.words()}")
    refused = [case for case in cases if not case.allowed]
    printed["allowed_cases"] = len(cases) - len(refused)
    printed["refused_cases"] = len(refused)
    lines += [f"refused: {case.words()}, D slew above its max_transition" for case in refused]
    return printed, lines


def printed_lines(figures, lines):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"
            for name, value in figures.items()] + lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration whose [[corner]] entry names our Liberty, and whose kit is used")
    parser.add_argument("--liberty", type=Path, help="our Liberty for the corner, in place of the configuration's")
    arguments = parser.parse_args()
    try:
        figures, lines = run(arguments.config, arguments.liberty)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed_lines(figures, lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
