#!/usr/bin/env python3
"""Writes a copy of a tsz_mlfoot4_1 netlist whose A0 complement pulls an0 down slowly."""

import argparse
import re
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    if not args.netlist.exists():
        sys.exit(f"FAIL netlist {args.netlist} does not exist")

    # the NMOS of the A0 complement: drain or source an0, gate A0, the other VSS
    lines = args.netlist.read_text().splitlines()
    found = 0
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and words[5] == "sg13_lv_nmos" \
                and words[2] == "A0" and {words[1], words[3]} == {"an0", "VSS"}:
            lines[k] = re.sub(r"\bl=\S+", "l=1u", re.sub(r"\bw=\S+", "w=0.15u", line))
            found += 1
    if found != 1:
        sys.exit(f"FAIL {args.netlist}: {found} NMOS devices from A0 to an0, not one")
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, "Cslow an0 VSS 30f")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("* tsz_mlfoot4_1 with a weak A0 complement (0.15/1.00 um) and 30 fF on an0, so a rising A0 kills late\n"
                        + "\n".join(lines[1:]) + "\n")


if __name__ == "__main__":
    main()
