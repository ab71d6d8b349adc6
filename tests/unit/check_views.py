#!/usr/bin/env python3
"""Checks every cell the tool writes: OpenROAD reads its LEF cleanly, and LEF pins and size match the GDS."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from decimal import Decimal
from pathlib import Path

import klayout.db as db

KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef"
PIN = (8, 2)
PIN_TEXT = (8, 25)
BOUNDARY = (189, 4)
OPENROAD_PROBLEM = re.compile(r"^\[(WARNING|ERROR)")


class Problems(list):
    def add(self, cell, message):
        self.append(f"{cell}: {message}")


def nm(text):
    value = Decimal(text) * 1000
    if value != value.to_integral_value():
        raise ValueError(f"{text} um is not a whole number of nm")
    return int(value)


def read_lef(path):
    """Returns {macro: {"size", "origin", "pins": {name: [rect]}}} with rects in nm."""
    words = []
    for line in path.read_text().splitlines():
        words += line.split("#")[0].replace(";", " ; ").split()

    macros = {}
    macro = pin = None
    macro_name = pin_name = None
    in_obs = False
    i = 0
    while i < len(words):
        word = words[i]
        following = words[i + 1] if i + 1 < len(words) else ""
        if word == "MACRO":
            macro_name = following
            macro = macros.setdefault(macro_name, {"size": None, "origin": (0, 0), "pins": {}})
            i += 2
        elif macro is None:
            i += 1
        elif word == "SIZE":
            macro["size"] = (nm(words[i + 1]), nm(words[i + 3]))
            i += 5
        elif word == "ORIGIN":
            macro["origin"] = (nm(words[i + 1]), nm(words[i + 2]))
            i += 4
        elif word == "PIN":
            pin_name = following
            pin = macro["pins"].setdefault(pin_name, [])
            i += 2
        elif word == "OBS":
            in_obs = True
            i += 1
        elif word == "RECT":
            if pin is not None and not in_obs:
                pin.append(tuple(nm(value) for value in words[i + 1:i + 5]))
            i += 6
        elif word == "END":
            if in_obs:
                in_obs = False
                i += 1
            elif pin is not None and following == pin_name:
                pin = pin_name = None
                i += 2
            elif pin is None and following == macro_name:
                macro = macro_name = None
                i += 2
            else:
                i += 1
        else:
            i += 1
    return macros


def read_gds(path, cell_name, problems):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        problems.add(cell_name, f"{path.name} has no cell {cell_name}")
        return None
    scale = round(layout.dbu * 1000)
    if abs(layout.dbu * 1000 - scale) > 1e-9 or scale < 1:
        problems.add(cell_name, f"database unit {layout.dbu} um is not a whole number of nm")
        return None

    def shapes(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            yield found.shape(), found.trans()
            found.next()

    pin_boxes = []
    for shape, trans in shapes(PIN):
        if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
            pin_boxes.append(shape.bbox().transformed(trans))
        else:
            problems.add(cell_name, f"Metal1.pin shape {shape} is not a rectangle")
    labels = []
    for shape, trans in shapes(PIN_TEXT):
        if shape.is_text():
            text = shape.text.transformed(trans)
            labels.append((text.string, db.Point(text.x, text.y)))
    boundaries = [shape.bbox().transformed(trans) for shape, trans in shapes(BOUNDARY)]

    def to_nm(box):
        return (box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)

    # net of each pin shape from the label on its connected group
    groups = list(db.Region(pin_boxes).merged().each())
    group_nets = []
    for group in groups:
        names = sorted({name for name, point in labels if group.inside(point)})
        if not names:
            problems.add(cell_name, f"pin shapes around {to_nm(group.bbox())} carry no label")
        elif len(names) > 1:
            problems.add(cell_name, f"pin shapes around {to_nm(group.bbox())} carry labels {', '.join(names)}")
        group_nets.append(names[0] if len(names) == 1 else None)
    for name, point in labels:
        if not any(group.inside(point) for group in groups):
            problems.add(cell_name, f"label {name} at {point} lies on no pin shape")
    nets = {}
    for box in pin_boxes:
        for group, net in zip(groups, group_nets):
            if net and group.inside(box.center()):
                nets.setdefault(net, []).append(to_nm(box))

    return {
        "pins": nets,
        "boundaries": [to_nm(box) for box in boundaries],
    }


def check_openroad(cell_name, lef, pdk_root, scratch, problems):
    openroad = shutil.which("openroad")
    if not openroad:
        problems.add(cell_name, "openroad is not on PATH")
        return None
    script = scratch / f"{cell_name}.tcl"
    script.write_text(
        f"read_lef {{{pdk_root / KIT_LEF / 'sg13g2_tech.lef'}}}\n"
        f"read_lef {{{pdk_root / KIT_LEF / 'sg13g2_stdcell.lef'}}}\n"
        f"read_lef {{{lef}}}\n"
        "set db [ord::get_db]\n"
        f"set master [$db findMaster {cell_name}]\n"
        'if {$master == "NULL" || $master == ""} { puts "no master"; exit 1 }\n'
        "set scale [[$db getTech] getDbUnitsPerMicron]\n"
        "set site [$master getSite]\n"
        'set site_name [expr {$site == "NULL" ? "none" : [$site getName]}]\n'
        'puts "master [$master getWidth] [$master getHeight] $scale $site_name"\n'
        'foreach term [$master getMTerms] { puts "pin [$term getName]" }\n')
    result = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    (scratch / f"{cell_name}.openroad.txt").write_text(log)
    for line in log.splitlines():
        if OPENROAD_PROBLEM.match(line):
            problems.add(cell_name, f"OpenROAD: {line}")
    if result.returncode != 0:
        problems.add(cell_name, f"OpenROAD exited with {result.returncode}")
        print(log)
        return None

    reading = {"pins": set()}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["master"] and len(fields) == 5:
            per_nm = int(fields[3]) / 1000
            reading["size"] = (int(fields[1]) / per_nm, int(fields[2]) / per_nm)
            reading["site"] = fields[4]
        elif fields[:1] == ["pin"] and len(fields) == 2:
            reading["pins"].add(fields[1])
    if "size" not in reading:
        problems.add(cell_name, "OpenROAD did not report the master")
        return None
    return reading


def check_cell(cell_name, out, pdk_root, scratch, problems):
    gds_path = out / "gds" / f"{cell_name}.gds"
    lef_path = out / "lef" / f"{cell_name}.lef"
    for path in (gds_path, lef_path):
        if not path.is_file():
            problems.add(cell_name, f"the tool wrote no {path.relative_to(out)}")
            return

    openroad = check_openroad(cell_name, lef_path, pdk_root, scratch, problems)

    macros = read_lef(lef_path)
    if set(macros) != {cell_name}:
        problems.add(cell_name, f"LEF holds macros {sorted(macros)}")
        return
    macro = macros[cell_name]
    layout = read_gds(gds_path, cell_name, problems)
    if layout is None:
        return

    # pins, per net
    lef_pins = macro["pins"]
    gds_pins = layout["pins"]
    for net in sorted(set(lef_pins) | set(gds_pins)):
        lef_rects = Counter(lef_pins.get(net, []))
        gds_rects = Counter(gds_pins.get(net, []))
        if not lef_rects:
            problems.add(cell_name, f"net {net} has Metal1.pin shapes but no LEF pin")
        for rect in sorted((lef_rects - gds_rects).elements()):
            problems.add(cell_name, f"LEF pin {net} RECT {rect} has no Metal1.pin shape")
        for rect in sorted((gds_rects - lef_rects).elements()):
            problems.add(cell_name, f"Metal1.pin shape {rect} of {net} is not in LEF pin {net}")

    # size against the boundary
    if len(layout["boundaries"]) != 1:
        problems.add(cell_name, f"{len(layout['boundaries'])} prBoundary shapes, expected one")
    elif macro["size"] is None:
        problems.add(cell_name, "LEF has no SIZE")
    else:
        x, y = (-value for value in macro["origin"])
        width, height = macro["size"]
        if layout["boundaries"][0] != (x, y, x + width, y + height):
            problems.add(cell_name, f"LEF SIZE {width} by {height} at origin {macro['origin']} "
                         f"differs from prBoundary {layout['boundaries'][0]}")

    if openroad:
        if openroad["size"] != macro["size"]:
            problems.add(cell_name, f"OpenROAD reads size {openroad['size']}, LEF says {macro['size']}")
        if openroad["site"] != "CoreSite":
            problems.add(cell_name, f"OpenROAD reads site {openroad['site']}")
        if openroad["pins"] != set(lef_pins):
            problems.add(cell_name, f"OpenROAD reads pins {sorted(openroad['pins'])}")

    print(f"{cell_name}: {sum(len(rects) for rects in lef_pins.values())} pin rectangles on "
          f"{len(lef_pins)} pins, size {macro['size']}")


def run_tool(args, out):
    listing = subprocess.run([str(args.tool), "--list"], capture_output=True, text=True)
    names = listing.stdout.split()
    if listing.returncode != 0 or not names:
        sys.exit(f"{args.tool} --list failed: {listing.stderr.strip()}")
    command = [str(args.tool), "--template", str(args.template), "--sizes", str(args.sizes), "--out", str(out),
               *names]
    print(" ".join(command))
    result = subprocess.run(command)
    if result.returncode != 0:
        sys.exit(f"tool exited with {result.returncode}")
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tool", type=Path)
    parser.add_argument("--template", type=Path)
    parser.add_argument("--sizes", type=Path, help="sizes folder; TARSIZE_SIZES in the environment takes precedence")
    parser.add_argument("--views", type=Path, help="check this earlier tool output instead of running the tool")
    args = parser.parse_args()
    if not args.views and not (args.tool and args.template and args.sizes):
        parser.error("give --tool, --template and --sizes, or --views")
    if os.environ.get("TARSIZE_SIZES"):
        args.sizes = Path(os.environ["TARSIZE_SIZES"])
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    pdk_root = Path(os.environ["PDK_ROOT"])

    problems = Problems()
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        if args.views:
            out = args.views
            names = sorted(path.stem for path in (out / "lef").glob("*.lef"))
        else:
            out = scratch / "out"
            names = run_tool(args, out)
        if not names:
            problems.add(out, "no cells to check")
        for name in names:
            check_cell(name, out, pdk_root, scratch, problems)

    for problem in problems:
        print(f"FAIL {problem}")
    print(f"{len(names)} cells checked, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
