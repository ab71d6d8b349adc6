#!/usr/bin/env python3
"""Reads a GDS with KLayout and compares it item by item with the listing gds_sample wrote."""

import argparse
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

import klayout.db as db


def read_listing(path):
    items = []
    cell = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "cell" and len(fields) == 2:
            cell = fields[1]
            items.append(line)
        elif fields[0] in ("rect", "label", "instance") and cell:
            items.append(f"{cell}: {' '.join(fields)}")
        else:
            raise ValueError(f"{path}:{number}: unreadable line '{line}'")
    return items


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    items = [f"dbu {layout.dbu:g}"]
    for cell in layout.each_cell():
        items.append(f"cell {cell.name}")
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            where = f"{cell.name}: {{}} {info.layer} {info.datatype}"
            for shape in cell.shapes(index).each():
                if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                    box = shape.bbox()
                    items.append(f"{where.format('rect')} {box.left} {box.bottom} {box.right} {box.top}")
                elif shape.is_text():
                    text = shape.text
                    items.append(f"{where.format('label')} {text.x} {text.y} {text.string}")
                else:
                    items.append(f"{where.format('unexpected shape')} {shape}")
        for instance in cell.each_inst():
            if instance.is_complex() or instance.is_regular_array():
                items.append(f"{cell.name}: unexpected instance {instance}")
                continue
            trans = instance.trans
            items.append(f"{cell.name}: instance {instance.cell.name} {int(trans.is_mirror())} "
                         f"{90 * trans.angle} {trans.disp.x} {trans.disp.y}")
    return items


def compare(gds, listing):
    expected = Counter(["dbu 0.001"] + read_listing(listing))
    found = Counter(read_gds(gds))
    missing = expected - found
    extra = found - expected
    for item in sorted(missing.elements()):
        print(f"listed but not in the GDS: {item}")
    for item in sorted(extra.elements()):
        print(f"in the GDS but not listed: {item}")

    # an empty pair would compare equal and prove nothing
    if sum(expected.values()) < 3:
        print(f"{listing}: listing holds no items")
        return 1
    print(f"{sum(found.values())} items read back, {sum(missing.values()) + sum(extra.values())} differences")
    return 1 if missing or extra else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--program", type=Path, help="run this sample writer into a scratch folder first")
    parser.add_argument("gds", type=Path, nargs="?")
    parser.add_argument("listing", type=Path, nargs="?")
    args = parser.parse_args()

    if args.program:
        with tempfile.TemporaryDirectory() as scratch:
            gds = Path(scratch) / "sample.gds"
            listing = Path(scratch) / "sample.txt"
            result = subprocess.run([str(args.program), str(gds), str(listing)])
            if result.returncode != 0:
                print(f"{args.program} failed with exit code {result.returncode}")
                return 1
            return compare(gds, listing)

    if not args.gds or not args.listing:
        parser.error("give --program or both GDS and LISTING")
    return compare(args.gds, args.listing)


if __name__ == "__main__":
    sys.exit(main())
