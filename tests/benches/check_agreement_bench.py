#!/usr/bin/env python3
"""benches/mlfoot4_delay.py at one corner, run outside signoff with the SIGNOFF_* settings made here."""

import argparse
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
SCRIPT = ROOT / "benches" / "mlfoot4_delay.py"
STATES = [f"bit{bit}_{side}_rest{rest}" for rest in (0, 1) for side in ("a1b0", "a0b1") for bit in range(4)]
KEPT = ["delay_ps", "worst_bit", "worst_a", "worst_rest", "miss_low_pct", "error_pct",
        *(f"{state}_ps" for state in STATES)]

# ngspice prints six significant digits
ROUNDING = 5e-6


def run_script(netlist, picks, precharge, corner, folder):
    return bench_run.run_command_bench([SCRIPT, "--picks", picks, "--precharge", precharge], netlist, corner, folder)


def check_pass(done, pick, side):
    if done.returncode:
        return [f"exit code {done.returncode}: {done.stderr.strip()}"]
    try:
        figures = bench_run.read_figures(done.stdout, KEPT)
    except bench_run.BenchError as error:
        return [str(error)]
    delay = figures["delay_ps"]
    expected = 100 * abs(delay - pick) / pick
    print(f"delay_ps = {delay:g}, pick {pick:g} ps, error_pct = {figures['error_pct']:g}, expected {expected:.4f}")

    problems = []
    if (pick > delay) != (side == "above"):
        problems.append(f"the case is not what it claims: the pick {pick:g} ps is not {side} the delay {delay:g} ps")
    tolerance = 100 * delay * ROUNDING / pick + expected * ROUNDING
    if abs(figures["error_pct"] - expected) > tolerance:
        problems.append(f"error_pct {figures['error_pct']:g} is not the expected {expected:.4f}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path, help="SIGNOFF_NETLIST of the run")
    parser.add_argument("--picks", required=True, type=Path, help="picks include for the script")
    parser.add_argument("--precharge", type=Path, default=bench_run.PRECHARGE, help="precharge record for the script")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", required=True, type=Path, help="run folder; SIGNOFF_DIR is its run/")
    expectation = parser.add_mutually_exclusive_group(required=True)
    expectation.add_argument("--pick", type=float, help="the corner's pick in the picks file, in ps")
    expectation.add_argument("--fails", metavar="REGEX", help="the run must fail with an error matching this")
    parser.add_argument("--side", choices=("above", "below"), help="where the pick lies against the delay")
    arguments = parser.parse_args()
    if arguments.pick is not None and not arguments.side:
        parser.error("--pick needs --side")

    done = run_script(arguments.netlist, arguments.picks, arguments.precharge, arguments.corner, arguments.folder)
    if arguments.fails:
        problems = bench_run.command_failed(done, arguments.fails)
    else:
        problems = check_pass(done, arguments.pick, arguments.side)
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
