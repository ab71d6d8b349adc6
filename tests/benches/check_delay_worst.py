#!/usr/bin/env python3
"""benches/mlfoot4_delay.sp must name the slow state of a netlist with one slow branch."""

import argparse
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
STATES = [f"bit{bit}_{side}_rest{rest}" for rest in (0, 1) for side in ("a1b0", "a0b1") for bit in range(4)]

# The slow branches of the cases are slower by tens of ps, so a closer runner-up means the case
# no longer tests the choice.
LEAD_PS = 10.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="a tsz_mlfoot4_1 case with one slow state")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bit", required=True, type=int, help="bit of the slow state")
    parser.add_argument("--a", required=True, type=int, choices=(0, 1), help="A of the slow state (B is the other)")
    parser.add_argument("--rest", required=True, type=int, choices=(0, 1), help="level at which the other bits match")
    parser.add_argument("--rest-lead-ps", type=float, default=LEAD_PS,
                        help="lead required over the same branch with the other bits at the other level")
    arguments = parser.parse_args()
    branch = f"bit{arguments.bit}_a{arguments.a}b{1 - arguments.a}"
    slow = f"{branch}_rest{arguments.rest}"
    twin = f"{branch}_rest{1 - arguments.rest}"

    expected = ["delay_ps", "worst_bit", "worst_a", "worst_rest", *(f"{state}_ps" for state in STATES)]
    try:
        figures = bench_run.run(ROOT / "benches" / "mlfoot4_delay.sp", arguments.netlist, arguments.corner,
                                arguments.folder, expected)
    except bench_run.BenchError as error:
        print(f"FAIL {error} (log in {arguments.folder})")
        return 1

    delays = {state: figures[f"{state}_ps"] for state in STATES}
    for state, delay in delays.items():
        print(f"{state}_ps = {delay:.3f}")
    named = (figures["worst_bit"], figures["worst_a"], figures["worst_rest"])
    print(f"bench: delay_ps = {figures['delay_ps']:.3f}, worst_bit = {named[0]:g}, worst_a = {named[1]:g}, "
          f"worst_rest = {named[2]:g}")

    # A weakened transistor slows its branch at either level of the other bits, so its twin may
    # trail by only a few ps, and such a case gives its own smaller lead for the twin.
    problems = []
    runner_up = max(delay for state, delay in delays.items() if state not in (slow, twin))
    if delays[slow] < runner_up + LEAD_PS:
        problems.append(f"the case is not what it claims: {slow} leads the other branches by "
                        f"{delays[slow] - runner_up:.1f} ps")
    if delays[slow] < delays[twin] + arguments.rest_lead_ps:
        problems.append(f"the case is not what it claims: {slow} leads {twin} by {delays[slow] - delays[twin]:.1f} ps")
    if named != (arguments.bit, arguments.a, arguments.rest):
        problems.append(f"the bench names bit {named[0]:g} with A = {named[1]:g} and rest {named[2]:g}, not {slow}")
    if figures["delay_ps"] != delays[slow]:
        problems.append(f"delay_ps {figures['delay_ps']:g} is not {slow}_ps {delays[slow]:g}")
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
