#!/usr/bin/env python3
"""The single-side margins of benches/mlfoot4_noise.sp against DC sweeps of the same stimulus."""

import argparse
import os
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
DC_DECK = ROOT / "tests" / "cases" / "mlfoot4" / "single_dc.sp"

# The DC sweep holds every level for ever, so the cell has all the time it needs to lose PN, and
# its margin can only be lower than or equal to that of a 5 ns pulse. The bench prints the last
# amplitude that passed, found to 1/640 of VDD (0.16 points) and cut to one decimal, so it may lie up to
# 0.26 points under the true transient margin. Hence the bench may sit 0.3 points under the DC
# figure. Above it we allow 2 points. On the stand-in schematic the DC crossing of the A side fell
# between the bench's last pass and first failure at tt, ss and fs_hot, so 5 ns of hold is as good as
# DC there, and 2 points leaves room for a slower node while a factor of 2 or a pass test of the
# wrong sense still fails. A shorter hold is not caught, because at tt a 1 ns hold moved the margin
# by only 0.3 points.
BELOW = 0.3
ABOVE = 2.0

# bench figure, DC figure, MISS with no noise, swept inputs
SIDES = [("single_margin_pct", "dc_single_pct", "miss_a_at_zero", "A"),
         ("single_b_margin_pct", "dc_single_b_pct", "miss_b_at_zero", "B")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="CDL of tsz_mlfoot4_1; TARSIZE_MLFOOT4_NETLIST takes precedence")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    netlist = os.environ.get("TARSIZE_MLFOOT4_NETLIST") or arguments.netlist

    try:
        bench = bench_run.run(ROOT / "benches" / "mlfoot4_noise.sp", netlist, arguments.corner,
                              arguments.folder / "bench", [side[0] for side in SIDES])
        sweep = bench_run.run(DC_DECK, netlist, arguments.corner, arguments.folder / "dc",
                              [name for side in SIDES for name in side[1:3]])
    except bench_run.BenchError as error:
        print(f"FAIL {error} (logs under {arguments.folder})")
        return 1

    vdd = bench_run.corner(arguments.corner)["vdd"]
    print(f"netlist {netlist} at {arguments.corner}")
    problems = []
    for figure, dc_figure, quiet, inputs in SIDES:
        transient, held = bench[figure], sweep[dc_figure]
        print(f"bench {figure} = {transient:g}, DC crossing of 0.1 VDD with every {inputs} swept = {held:.3f}% of VDD")
        if sweep[quiet] >= 0.1 * vdd:
            problems.append(f"the DC sweep of the {inputs} inputs does not start precharged: MISS = {sweep[quiet]:g} V")
        elif not held - BELOW <= transient <= held + ABOVE:
            problems.append(f"{figure} is not within {BELOW} points under to {ABOVE} points over the DC figure")
    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
