#!/usr/bin/env python3
"""The loop's sizes must come from the netlist that signoff extracts: [netlist] names it and holds its sha256."""

import argparse
import hashlib
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def problems_of(sizes, netlist):
    if not sizes.is_file():
        return [f"sizes {sizes} does not exist"]
    try:
        table = tomllib.loads(sizes.read_text()).get("netlist")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        return [f"sizes {sizes} is not TOML: {error}"]
    if not isinstance(table, dict):
        return [f"sizes {sizes} has no [netlist] table, so nothing says which netlist the figures came from"]

    problems = []
    source = table.get("source")
    if source != "extracted":
        problems.append(f"sizes {sizes}: [netlist] source is {source!r}, not 'extracted'")

    recorded = table.get("sha256")
    if not isinstance(recorded, str) or not re.fullmatch(r"[0-9a-fA-F]{64}", recorded):
        problems.append(f"sizes {sizes}: [netlist] sha256 {recorded!r} is not 64 hexadecimal digits")
        recorded = None

    if not netlist.is_file():
        problems.append(f"netlist {netlist} does not exist")
    elif recorded:
        actual = hashlib.sha256(netlist.read_bytes()).hexdigest()
        if actual != recorded.lower():
            problems.append(f"sha256 of {netlist} is {actual}, but sizes {sizes} records {recorded.lower()} "
                            f"(from {table.get('file', 'a file it does not name')})")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, default=ROOT / "cells" / "sizes" / "tsz_mlfoot4_1.toml")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "tsz_mlfoot4_1.spice",
                        help="the netlist that signoff extract wrote")
    arguments = parser.parse_args()

    problems = problems_of(arguments.sizes, arguments.netlist)
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        return 1
    print(f"PASS {arguments.sizes} came from the extracted netlist {arguments.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
