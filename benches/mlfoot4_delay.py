#!/usr/bin/env python3
"""Bench mlfoot4_delay at the corner signoff names, against the sizing loop's pick for that corner,
with the CLK low phase of the cell's precharge record."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

DECK = Path(__file__).resolve().parent / "mlfoot4_delay.sp"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PICK = re.compile(r"\.param\s+(pick_\w+_ps)\s*=\s*(\S+)", re.I)
MEASURE = re.compile(r"\.meas(?:ure)?\s+\w+\s+(\w+)", re.I)
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.meas\w*\s+\w+\s+(\w+).*failed!)", re.I)
ERROR = re.compile(r"^\s*(?:error|fatal)\b|^\s*undefined parameter|expression err|simulation\(s\) aborted|"
                   r"interrupted due to error|timestep too small|no such command|is not a valid .* line, ignored|"
                   r"unable to open|could not find|unknown subckt|too (?:few|many) parameters for subcircuit",
                   re.I)


class BenchError(Exception):
    pass


def signoff_setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def existing_file(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{what} {path} does not exist")
    return path


def read_picks(path):
    """{parameter: value} of the picks include, which must hold nothing but comments and .param lines."""
    picks = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = PICK.fullmatch(line)
        if not match:
            raise BenchError(f"picks {path} line {number} is not '.param pick_CORNER_ps = number': {line[:80]}")
        name, text = match[1].lower(), match[2]
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)) or float(text) <= 0:
            raise BenchError(f"picks {path} line {number}: {name} = '{text}' is not a positive number")
        if name in picks:
            raise BenchError(f"picks {path} sets {name} twice")
        picks[name] = float(text)
    if not picks:
        raise BenchError(f"picks {path} holds no pick")
    return picks


def read_precharge(path):
    """low_ps of the precharge record, the CLK low phase in ps, which must be a positive integer."""
    try:
        record = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"precharge record {path} is not TOML: {error}") from None
    stimulus = record.get("stimulus")
    if not isinstance(stimulus, dict):
        raise BenchError(f"precharge record {path} has no [stimulus] table")
    if "low_ps" not in stimulus:
        raise BenchError(f"precharge record {path} has no low_ps in [stimulus]")
    low_ps = stimulus["low_ps"]
    if isinstance(low_ps, bool) or not isinstance(low_ps, int) or low_ps <= 0:
        raise BenchError(f"precharge record {path}: low_ps = {low_ps!r} is not a positive whole number of ps")
    return low_ps


def deck_body(path):
    """The deck without its title line and .end, and the names of its measures in order."""
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            break
        if re.match(r"\s*\.(inc\w*|lib)\b", line, re.I):
            raise BenchError(f"deck {path} loads its own file ({line.strip()}); "
                             "the run deck supplies models and cells")
        body.append(line)
    measures = [match[1].lower() for match in map(MEASURE.match, body) if match]
    if "error_pct" not in measures:
        raise BenchError(f"deck {path} has no error_pct measure")
    return body, measures


def spiceinit(folder):
    """The kit's ngspice set-up, with one thread."""
    pdk_root = signoff_setting("PDK_ROOT")
    kit = existing_file(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", "kit set-up")
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def run_ngspice(folder, deck="run.sp"):
    """ngspice in batch on the deck (folder/run.sp unless named) with the folder's .spiceinit, logged to
    folder/run.log: the log and exit code."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    return (folder / "run.log").read_text(errors="replace"), done.returncode


def read_figures(text, measures, returncode):
    printed = {}
    failed = []
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.append((match[1] or match[2]).lower())
        match = RESULT.match(line)
        if match:
            printed.setdefault(match[1].lower(), match[2])

    failed += [name for name, value in printed.items() if value.lower() == "failed"]
    failed = list(dict.fromkeys(failed))
    if failed:
        raise BenchError("failed measure: " + ", ".join(failed))
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError("ngspice: " + errors[0][:200])
    if returncode:
        raise BenchError(f"ngspice exit code {returncode}")

    figures = {}
    for name in measures:
        value = printed.get(name)
        if value is None:
            raise BenchError(f"measure {name} is not in the output")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise BenchError(f"measure {name} reads '{value}', not a number")
        figures[name] = value
    return figures


def run(picks_path, precharge_path):
    corner = signoff_setting("SIGNOFF_CORNER")
    if not re.fullmatch(r"[A-Za-z]\w*", corner):
        raise BenchError(f"corner '{corner}' cannot name a pick")
    folder = Path(signoff_setting("SIGNOFF_DIR")).resolve()
    header = existing_file(signoff_setting("SIGNOFF_HEADER"), "header")
    netlist = existing_file(signoff_setting("SIGNOFF_NETLIST"), "netlist")
    picks_path = existing_file(picks_path, "picks")
    pick = f"pick_{corner.lower()}_ps"
    if pick not in read_picks(picks_path):
        raise BenchError(f"picks {picks_path} has no {pick}, so corner {corner} has nothing to agree with")
    low_ps = read_precharge(existing_file(precharge_path, "precharge record"))
    body, measures = deck_body(existing_file(DECK, "deck"))

    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    lines = [f"mlfoot4_delay at {corner}", f".include {header}", f".include {netlist}", f".include {picks_path}",
             f".param pick_ps = {{{pick}}}", f".param low_ps = {low_ps}", *body, ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    text, returncode = run_ngspice(folder)
    try:
        return read_figures(text, measures, returncode)
    except BenchError as error:
        raise BenchError(f"{error} (log in {folder / 'run.log'})") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--picks", required=True, help="the loop's include of picked delays")
    parser.add_argument("--precharge", required=True, help="the precharge record, whose [stimulus] low_ps sets CLK low")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.picks, arguments.precharge)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
