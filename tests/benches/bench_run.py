#!/usr/bin/env python3
"""Runs one of our plain benches on a cell netlist with ngspice, set up as signoff sets up its own runs."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mlfoot4_delay as delay_bench
LIMITS = ROOT / "signoff" / "tarsize.limits.toml"
CONFIG = ROOT / "signoff" / "tarsize.toml"
PRECHARGE = ROOT / "cells" / "sizes" / "tsz_mlfoot4_1.precharge.toml"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
FAILED_VALUE = re.compile(r"^\s*(\w+)\s*=\s*failed\s*$")
ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|^Too (?:few|many) parameters for subcircuit")


class BenchError(Exception):
    pass


def models_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise BenchError(f"no ihp-sg13g2 ngspice models under {folder}")
    return folder


def corner(name):
    """A corner of the specification, or one that signoff/tarsize.toml adds."""
    for path in (LIMITS, CONFIG):
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            if entry["name"] == name:
                return entry
    raise BenchError(f"neither {LIMITS.relative_to(ROOT)} nor {CONFIG.relative_to(ROOT)} has a corner {name}")


def header(entry):
    models = models_folder() / "models"
    process = entry["process"]
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"),
                ("RES", f"res_{entry.get('res', 'typ')}"), ("CAP", f"cap_{entry.get('cap', 'typ')}"),
                ("HBT", f"hbt_{entry.get('hbt', 'typ')}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    return lines


def cell_netlist(path):
    """The schematic as ngspice takes it: the kit's MOSFETs are subcircuits, so M lines become X lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and len(words) > 5 and words[5].lower().startswith("sg13_"):
            line = "X" + line.strip()
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if not re.search(r"(?im)^\.subckt\s+\S+", text):
        raise BenchError(f"netlist {path} holds no .subckt")
    return text


def deck_body(path):
    """The deck less its title, comments, .end and continuation breaks, as signoff reads it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"deck {path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if lines and not lines[0].startswith("."):
        lines = lines[1:]
    kept = [re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and not line.startswith("*")]
    body = []
    for line in "\n".join(kept).replace("\n+", " ").split("\n"):
        if re.match(r"\.(inc\w*|lib)\b", line, re.I):
            raise BenchError(f"deck {path} loads its own file ({line}); signoff supplies models and cells")
        if line.lower() != ".end":
            body.append(line)
    return body


def read_precharge(path):
    """low_ps of a precharge record, by the reader of benches/mlfoot4_delay.py."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"precharge record {path} does not exist")
    try:
        return delay_bench.read_precharge(path)
    except delay_bench.BenchError as error:
        raise BenchError(str(error)) from None


def spiceinit():
    osdi = sorted((models_folder() / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def write_run(deck, netlist, corner_name, folder, control=(), precharge=PRECHARGE, low_ps=None):
    """Writes run.sp, cells.spice and .spiceinit into folder, with the control lines run after the deck's analyses.

    A deck that uses low_ps gets it from the precharge record, or from low_ps where a test gives one.
    """
    entry = corner(corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cell_netlist(netlist)
    body = deck_body(deck)
    if control:
        if any(line.lower().startswith(".control") for line in body):
            raise BenchError(f"deck {deck} has its own .control block, so nothing can be added after its run")
        # In batch mode ngspice runs the deck's analyses once more after a .control block, unless it quits.
        body += [".control", "run", *control, "quit", ".endc"]

    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(spiceinit())

    # benches/mlfoot4_delay.py defines the loop's pick. Runs here judge no error_pct, so any positive
    # pick lets the deck's other measures stand.
    if any(re.search(r"\bpick_ps\b", line) for line in body):
        body = [".param pick_ps=1", *body]

    # benches/mlfoot4_delay.py also defines the CLK low phase, from the committed precharge record
    if any(re.search(r"\blow_ps\b", line) for line in body):
        if low_ps is None:
            low_ps = read_precharge(precharge)
        elif isinstance(low_ps, bool) or not isinstance(low_ps, int) or low_ps <= 0:
            raise BenchError(f"low_ps {low_ps!r} is not a positive whole number of ps")
        body = [f".param low_ps={low_ps}", *body]

    # signoff repeats vdd after the body and adds unused parameters, because ngspice loses track of a
    # parameter defined twice unless another follows. We copy both lines to keep the same deck.
    lines = [f"* {Path(deck).stem} at {corner_name}", *header(entry), ".include cells.spice", *body,
             f".param vdd={entry['vdd']}", ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100)), ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder / "run.sp"


def simulate(folder):
    folder = Path(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    return text, done.returncode


def failed_measures(text):
    names = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line) or FAILED_VALUE.match(line)
        if match:
            names.append(next(group for group in match.groups() if group).lower())
    return list(dict.fromkeys(names))


def read_figures(text, expected=(), returncode=0):
    """{name: value} of the expected figures. A failed measure, an ngspice error or a missing or garbled figure raises."""
    failed = failed_measures(text)
    if failed:
        raise BenchError("failed measure: " + ", ".join(failed))
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError("ngspice: " + errors[0][:200])
    if returncode:
        raise BenchError(f"ngspice exit code {returncode}")

    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])

    figures = {}
    for name in expected:
        values = printed.get(name.lower())
        if not values:
            raise BenchError(f"figure {name} is not in the output")
        if len(set(values)) > 1:
            raise BenchError(f"figure {name} is printed {len(values)} times with different values")
        if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
            raise BenchError(f"figure {name} reads '{values[0]}', not a number")
        figures[name] = float(values[0])
    return figures


def verdict(problems, passed="PASS"):
    """Prints each problem, or the pass line, and gives the exit code."""
    for problem in problems:
        print(f"FAIL {problem}")
    if not problems:
        print(passed)
    return 1 if problems else 0


def spec_rows(bench, names):
    """{row: (figure, max, min)} of the named [[spec]] rows of signoff/tarsize.toml, each on the bench."""
    rows = {}
    for row in tomllib.loads(CONFIG.read_text()).get("spec", []):
        if row["name"] in names:
            source, _, figure = row["figure"].partition(".")
            if source != bench:
                raise BenchError(f"row {row['name']} reads {row['figure']}, not bench {bench}")
            rows[row["name"]] = (figure, row.get("max", math.inf), row.get("min", -math.inf))
    missing = [name for name in names if name not in rows]
    if missing:
        raise BenchError(f"{CONFIG.relative_to(ROOT)} has no row {' '.join(missing)}")
    return rows


def judge_rows(figures, rows, rows_pass, rows_fail):
    """Prints each row's verdict. The problems are rows that must hold and are missed, or must miss and hold."""
    problems = []
    for name, (figure, most, least) in rows.items():
        value = figures[figure]
        holds = least <= value <= most
        print(f"row {name}: {figure} = {value:g}, {'holds' if holds else 'missed'}")
        if holds and name in rows_fail:
            problems.append(f"row {name} holds at {value:g}, and the case must miss it")
        if not holds and name in rows_pass:
            problems.append(f"row {name} is missed at {value:g}")
    return problems


def run_command_bench(command, netlist, corner_name, folder):
    """A command bench of signoff/tarsize.toml, with the SIGNOFF_* settings that signoff gives it made here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = corner(corner_name)
    header_path = folder / "header.spice"
    header_path.write_text("\n".join([f"* {corner_name}", *header(entry)]) + "\n")
    environment = dict(os.environ, SIGNOFF_CORNER=corner_name, SIGNOFF_DIR=str(folder / "run"),
                       SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_PROCESS=entry["process"], SIGNOFF_VDD=str(entry["vdd"]),
                       SIGNOFF_TEMP=str(entry["temp"]))
    return subprocess.run([sys.executable, *map(str, command)], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def command_failed(done, message):
    """Problems with a command bench run that must fail: exit code 1, no figure, and an error matching message."""
    print(f"exit code {done.returncode}")
    print(f"stderr: {done.stderr.strip()}")
    problems = []
    if done.returncode != 1:
        problems.append(f"exit code {done.returncode}, not 1")
    if re.search(r"(?m)^\w+ = ", done.stdout):
        problems.append("the run printed figures")
    if not re.search(message, done.stderr):
        problems.append(f"the error does not match '{message}'")
    return problems


def run(deck, netlist, corner_name, folder, expected=(), control=(), precharge=PRECHARGE, low_ps=None):
    write_run(deck, netlist, corner_name, folder, control, precharge, low_ps)
    text, returncode = simulate(folder)
    return read_figures(text, expected, returncode)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?", help="bench deck, as signoff's [[bench]] deck")
    parser.add_argument("--netlist", help="schematic of the cell (CDL)")
    parser.add_argument("--corner", default="tt", help="corner of signoff/tarsize.limits.toml")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--expect", nargs="*", default=[], help="figures that must be printed")
    parser.add_argument("--log", help="read this ngspice log instead of running")
    parser.add_argument("--precharge", type=Path, default=PRECHARGE, help="precharge record for a deck that uses low_ps")
    parser.add_argument("--low-ps", type=int, help="CLK low phase in ps, in place of the record's")
    arguments = parser.parse_args()

    try:
        if arguments.log:
            path = Path(arguments.log)
            if not path.is_file():
                raise BenchError(f"log {path} does not exist")
            figures = read_figures(path.read_text(errors="replace"), arguments.expect)
        else:
            if not (arguments.deck and arguments.netlist and arguments.folder):
                parser.error("a run needs a deck, --netlist and --folder")
            figures = run(arguments.deck, arguments.netlist, arguments.corner, arguments.folder, arguments.expect,
                          precharge=arguments.precharge, low_ps=arguments.low_ps)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
