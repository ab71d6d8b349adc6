#!/usr/bin/env python3
"""The worst-state choices of benches/mlfoot4_delay.sp (slowest delay, lowest MISS at the end of
evaluate), with each of its eight states the slowest in turn."""

import argparse
import re
import sys
from pathlib import Path

import bench_run

ROOT = bench_run.ROOT
CELL = ROOT / "tests" / "cases" / "mlfoot4" / "rc_cell.spice"
STATES = [(bit, a) for a in (1, 0) for bit in range(4)]


def state_name(bit, a):
    return f"bit{bit}_a{a}b{1 - a}"


def weights(slow):
    """The slow state gets weight 3 and the others distinct weights from 1.0 to 1.6, in a rotating order."""
    table = {}
    for k, (bit, a) in enumerate(STATES):
        pin = f"weight_{'a' if a else 'b'}{bit}"
        table[pin] = 3.0 if (bit, a) == slow else 1.0 + 0.1 * ((k - STATES.index(slow)) % 8 - 1)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    arguments = parser.parse_args()
    template = CELL.read_text()
    if not re.search(r"(?m)^\.param weight_a0=", template):
        print(f"FAIL {CELL} has no .param line of weights")
        return 1

    # each state slowest, then a tie of all eight, which goes to bit 0 with A high
    cases = [(state_name(*slow), weights(slow), slow) for slow in STATES]
    cases.append(("tie", {f"weight_{side}{bit}": 1.0 for side in "ab" for bit in range(4)}, (0, 1)))

    problems = []
    for label, table, (bit, a) in cases:
        folder = arguments.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        line = ".param " + " ".join(f"{pin}={value:g}" for pin, value in table.items())
        netlist = folder / "rc_cell.spice"
        netlist.write_text(re.sub(r"(?m)^\.param weight_a0=.*$", line, template))
        try:
            figures = bench_run.run(ROOT / "benches" / "mlfoot4_delay.sp", netlist, "tt", folder / "run",
                                    ["delay_ps", "worst_bit", "worst_a", f"{state_name(bit, a)}_ps",
                                     "miss_low_pct", f"{state_name(bit, a)}_end"])
        except bench_run.BenchError as error:
            problems.append(f"{label}: {error}")
            continue
        named = (int(figures["worst_bit"]), int(figures["worst_a"]))
        print(f"{label}: delay_ps = {figures['delay_ps']:.3f}, worst_bit = {named[0]}, worst_a = {named[1]}")
        if named != (bit, a):
            problems.append(f"{label}: the bench names {state_name(*named)}, not {state_name(bit, a)}")
        if figures["delay_ps"] != figures[f"{state_name(bit, a)}_ps"]:
            problems.append(f"{label}: delay_ps is not the delay of {state_name(bit, a)}")
        lowest = 100 * figures[f"{state_name(bit, a)}_end"] / 1.2
        if abs(figures["miss_low_pct"] - lowest) > 1e-6 * lowest:
            problems.append(f"{label}: miss_low_pct is {figures['miss_low_pct']}, not the {lowest} of {state_name(bit, a)}")

    return bench_run.verdict(problems)


if __name__ == "__main__":
    sys.exit(main())
