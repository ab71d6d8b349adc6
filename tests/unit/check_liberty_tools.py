#!/usr/bin/env python3
"""Reads the sample library and its Verilog models with OpenSTA, Yosys or Icarus Verilog."""

import argparse
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

# report_dcalc prints six decimals, so half a picosecond is well above its rounding
STA_TOLERANCE = 0.0005
# the specify block holds four decimals and the models run at 1 ps precision
SIMULATION_TOLERANCE = 0.0011

# Icarus parses $setup, $hold and $width but does not simulate them, and says so once per line.
IVERILOG_ALLOWED = re.compile(r".*: warning: Timing checks are not supported\.$")


class CheckFailed(Exception):
    pass


def run(command, folder):
    if shutil.which(command[0]) is None:
        raise CheckFailed(f"{command[0]} cannot run: not found")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise CheckFailed(f"{command[0]} cannot run: {error}")
    return result.returncode, result.stdout + result.stderr


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise CheckFailed(f"{what}: cannot read '{text}' as a number")


def read_expected(folder):
    path = folder / "expected.txt"
    if not path.is_file():
        raise CheckFailed(f"{path} does not exist")
    entries = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "delay" and len(fields) == 8:
            entries.append({"kind": "delay", "cell": fields[1], "from": fields[2], "to": fields[3],
                            "slew": fields[4], "load": fields[5],
                            "rise": number(fields[6], line), "fall": number(fields[7], line)})
        elif fields[0] in ("setup_rising", "hold_falling") and len(fields) == 8:
            entries.append({"kind": fields[0], "cell": fields[1], "pin": fields[2], "clock": fields[3],
                            "data_slew": fields[4], "clock_slew": fields[5],
                            "rise": number(fields[6], line), "fall": number(fields[7], line)})
        elif fields[0] == "min_pulse_width" and len(fields) == 5:
            entries.append({"kind": fields[0], "cell": fields[1], "pin": fields[2], "slew": fields[3],
                            "fall": number(fields[4], line)})
        else:
            raise CheckFailed(f"{path}: cannot read '{line}'")
    if not entries:
        raise CheckFailed(f"{path} is empty")
    return entries


def ports(model):
    text = model.read_text()
    found = re.findall(r"^\s*(input|output) (\w+);", text, re.MULTILINE)
    if not found:
        raise CheckFailed(f"{model}: no ports")
    return found


def wrapper(cell, model):
    names = [name for _, name in ports(model)]
    lines = [f"module top ({', '.join(names)});"]
    lines += [f"  {direction} {name};" for direction, name in ports(model)]
    lines.append(f"  {cell} u ({', '.join(f'.{name}({name})' for name in names)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# OpenSTA

def sta_run(sta, folder, name, library, commands):
    script = folder / f"{name}.tcl"
    script.write_text("\n".join([f"read_liberty {library}"] + commands + [""]))
    code, output = run([sta, "-no_init", "-no_splash", "-exit", str(script)], folder)
    (folder / f"{name}.log").write_text(output)
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    if complaints:
        raise CheckFailed(f"sta on {name}: " + "; ".join(complaints))
    if code != 0:
        raise CheckFailed(f"sta on {name} ended with code {code}")
    return output


# One block per edge pair: "A ^ -> Y v" followed by "Delay = 0.29" or "Check = 0.11"
def dcalc_values(output, figure, what):
    values = {}
    heading = None
    for line in output.splitlines():
        match = re.match(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$", line.strip())
        if match:
            heading = match.groups()
            continue
        match = re.match(rf"^{figure} = (\S+)$", line.strip())
        if match:
            if heading is None or heading in values:
                raise CheckFailed(f"{what}: {figure} with no edge heading of its own")
            values[heading] = number(match.group(1), what)
    return values


def compare(what, got, want, tolerance):
    if abs(got - want) > tolerance:
        raise CheckFailed(f"{what}: tool gives {got:.6f} ns, table entry is {want:.6f} ns")
    print(f"PASS {what}: {got:.6f} ns against {want:.6f} ns")


def check_sta(sta, folder, library, entries):
    sta_run(sta, folder, "read", library, [])
    print(f"PASS sta reads {library.name} with no warning")

    for index, entry in enumerate(entries):
        cell = entry["cell"]
        netlist = folder / f"{cell}_top.v"
        netlist.write_text(wrapper(cell, folder / f"{cell}.v"))
        commands = [f"read_verilog {netlist.name}", "link_design top"]
        kind = entry["kind"]

        if kind == "delay":
            source, sink = entry["from"], entry["to"]
            commands += [f"set_input_transition {entry['slew']} [get_ports {source}]",
                         f"set_load {entry['load']} [get_ports {sink}]",
                         f"report_dcalc -from u/{source} -to u/{sink} -digits 6"]
            what = f"{cell} {source} to {sink} at slew {entry['slew']}, load {entry['load']}"
            values = dcalc_values(sta_run(sta, folder, f"entry{index}", library, commands), "Delay", what)
            rises = [value for (_, _, _, edge), value in values.items() if edge == "^"]
            falls = [value for (_, _, _, edge), value in values.items() if edge == "v"]
            if len(rises) != 1 or len(falls) != 1:
                raise CheckFailed(f"{what}: expected one rising and one falling output, found {sorted(values)}")
            compare(f"{what}, output rise", rises[0], entry["rise"], STA_TOLERANCE)
            compare(f"{what}, output fall", falls[0], entry["fall"], STA_TOLERANCE)

        elif kind in ("setup_rising", "hold_falling"):
            pin, clock = entry["pin"], entry["clock"]
            edge = "^" if kind == "setup_rising" else "v"
            commands += [f"set_input_transition {entry['data_slew']} [get_ports {pin}]",
                         f"set_input_transition {entry['clock_slew']} [get_ports {clock}]",
                         f"report_dcalc {'-max' if kind == 'setup_rising' else '-min'} "
                         f"-from u/{clock} -to u/{pin} -digits 6"]
            what = f"{cell} {kind} {pin} at data slew {entry['data_slew']}, clock slew {entry['clock_slew']}"
            values = dcalc_values(sta_run(sta, folder, f"entry{index}", library, commands), "Check", what)
            for data_edge, table in (("^", "rise"), ("v", "fall")):
                key = (clock, edge, pin, data_edge)
                if key not in values:
                    raise CheckFailed(f"{what}: no check {clock} {edge} -> {pin} {data_edge}, found {sorted(values)}")
                compare(f"{what}, {table}_constraint", values[key], entry[table], STA_TOLERANCE)

        elif kind == "min_pulse_width":
            pin = entry["pin"]
            commands += [f"set_input_transition {entry['slew']} [get_ports {pin}]",
                         f"report_dcalc -max -from u/{pin} -to u/{pin} -digits 6"]
            what = f"{cell} min_pulse_width {pin} at slew {entry['slew']}"
            values = dcalc_values(sta_run(sta, folder, f"entry{index}", library, commands), "Check", what)
            key = (pin, "v", pin, "^")
            if key not in values:
                raise CheckFailed(f"{what}: no low pulse check, found {sorted(values)}")
            compare(f"{what}, fall_constraint", values[key], entry["fall"], STA_TOLERANCE)


# Yosys

def check_yosys(yosys, folder, library, models):
    commands = [f"read_liberty -lib {library}", f"read_liberty {library}"]
    commands += [f"read_verilog {model}" for model in models]
    for command in commands:
        code, output = run([yosys, "-p", command], folder)
        complaints = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
        if code != 0 or complaints:
            raise CheckFailed(f"yosys {command}: code {code}; " + "; ".join(complaints))
        print(f"PASS yosys {command}")


# Icarus Verilog

def evaluate(expression, values):
    python = expression.replace("1'b0", "0").replace("1'b1", "1")
    for name, value in values.items():
        python = re.sub(rf"\b{name}\b", str(value), python)
    # Python orders & ^ | as Verilog does; 1- stands in for ~ on single bits
    python = python.replace("~", "1-")
    if not re.fullmatch(r"[01&|^()\- ]+", python):
        raise CheckFailed(f"cannot evaluate '{expression}'")
    return eval(python)


def stimulus(model, source, sink):
    text = model.read_text()
    match = re.search(rf"^\s*assign {sink} = (.*);$", text, re.MULTILINE)
    if not match:
        raise CheckFailed(f"{model}: no assign for {sink}")
    inputs = [name for direction, name in ports(model) if direction == "input" and name != source]
    for states in itertools.product((0, 1), repeat=len(inputs)):
        side = dict(zip(inputs, states))
        if evaluate(match.group(1), {**side, source: 0}) != evaluate(match.group(1), {**side, source: 1}):
            return side
    raise CheckFailed(f"{model}: {sink} never follows {source}")


def check_iverilog(iverilog, vvp, folder, entries):
    for index, entry in enumerate(e for e in entries if e["kind"] == "delay"):
        cell, source, sink = entry["cell"], entry["from"], entry["to"]
        model = folder / f"{cell}.v"
        side = stimulus(model, source, sink)
        names = [name for _, name in ports(model)]
        bench = [
            "`timescale 1ns/1ps",
            "module bench;",
            *[f"  reg {name} = {side.get(name, 0)};" for direction, name in ports(model) if direction == "input"],
            f"  wire {sink};",
            f"  {cell} u ({', '.join(f'.{name}({name})' for name in names)});",
            f"  initial begin #10 {source} = 1; #10 {source} = 0; #10 $finish; end",
            f"  always @({sink}) $display(\"edge %0.4f %b\", $realtime, {sink});",
            "endmodule",
        ]
        path = folder / f"bench{index}.v"
        path.write_text("\n".join(bench) + "\n")

        code, output = run([iverilog, "-g2012", "-gspecify", "-o", f"bench{index}.vvp", model.name, path.name], folder)
        complaints = [line for line in output.splitlines() if line.strip() and not IVERILOG_ALLOWED.match(line)]
        if code != 0 or complaints:
            raise CheckFailed(f"iverilog on {model.name}: code {code}; " + "; ".join(complaints))
        code, output = run([vvp, "-n", f"bench{index}.vvp"], folder)
        if code != 0:
            raise CheckFailed(f"vvp on {model.name} ended with code {code}")

        # the edge at time zero is the initial settling
        edges = [(number(time, model.name), level)
                 for time, level in re.findall(r"^edge (\S+) ([01xz])$", output, re.MULTILINE)]
        edges = [(time, level) for time, level in edges if time > 1]
        if len(edges) != 2:
            raise CheckFailed(f"{cell} {source} to {sink}: expected two output edges in simulation, found {edges}")
        for (time, level), start in zip(edges, (10, 20)):
            table = "rise" if level == "1" else "fall"
            compare(f"{cell} {source} to {sink} simulated, output {table}", time - start, entry[table],
                    SIMULATION_TOLERANCE)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tool", choices=("sta", "yosys", "iverilog"), required=True)
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--program", help="liberty_sample, which writes the library, models and expected.txt")
    parser.add_argument("--library", type=Path, help="only read this library, with no sample")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    arguments = parser.parse_args()

    folder = arguments.folder.resolve()
    try:
        if shutil.which(getattr(arguments, arguments.tool)) is None:
            raise CheckFailed(f"{getattr(arguments, arguments.tool)} cannot run: not found")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        if arguments.library:
            library = arguments.library.resolve()
            if not library.is_file():
                raise CheckFailed(f"{library} does not exist")
            if arguments.tool == "sta":
                sta_run(arguments.sta, folder, "read", library, [])
            elif arguments.tool == "yosys":
                check_yosys(arguments.yosys, folder, library, [])
            else:
                raise CheckFailed("--library is read by sta or yosys only")
            print(f"PASS {arguments.tool} reads {library.name} with no warning")
            return 0

        if not arguments.program:
            raise CheckFailed("give --program or --library")
        code, output = run([arguments.program, str(folder)], folder)
        if code != 0:
            raise CheckFailed(f"{arguments.program} ended with code {code}: {output.strip()}")
        library = folder / "sample.lib"
        entries = read_expected(folder)
        models = sorted({folder / f"{entry['cell']}.v" for entry in entries})

        if arguments.tool == "sta":
            check_sta(arguments.sta, folder, library, entries)
        elif arguments.tool == "yosys":
            check_yosys(arguments.yosys, folder, library, models)
        else:
            check_iverilog(arguments.iverilog, arguments.vvp, folder, entries)
    except CheckFailed as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
