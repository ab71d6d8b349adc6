#!/usr/bin/env python3
"""Writes a copy of a precharge record with one sweep value moved, as a test input for check_sweep_record.py."""

import argparse
import re
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path)
    parser.add_argument("copy", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--state", required=True)
    parser.add_argument("--by-ps", required=True, type=float)
    arguments = parser.parse_args()

    text = arguments.record.read_text()
    table = text.find(f"[sweep.{arguments.corner}]")
    match = re.compile(rf"^{re.escape(arguments.state)} = ([0-9.]+)$", re.M).search(text, max(table, 0))
    if table < 0 or not match:
        print(f"FAIL {arguments.record} has no {arguments.state} under [sweep.{arguments.corner}]")
        return 1
    moved = f"{float(match[1]) + arguments.by_ps:.2f}"
    arguments.copy.parent.mkdir(parents=True, exist_ok=True)
    arguments.copy.write_text(text[:match.start(1)] + moved + text[match.end(1):])
    print(f"{arguments.state} at {arguments.corner}: {match[1]} ps written as {moved} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
