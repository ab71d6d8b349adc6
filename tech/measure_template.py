#!/usr/bin/env python3
"""Measure the standard-cell row template from the kit cells and write tech/template.toml."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LIBRARY = "sg13g2_stdcell"
CELLS = ["sg13g2_inv_1", "sg13g2_fill_1"]
ONE_SITE_CELL = "sg13g2_fill_1"
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "boundary": "prBoundary.boundary",
}


def fail(message):
    sys.exit(f"measure_template: {message}")


def read_layer_table(lyp_path):
    table = {}
    for entry in ElementTree.parse(lyp_path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in table:
            fail(f"layer {name} not found in {lyp_path}")
        layers[key] = table[name]
    return layers


def single_box(region, what, cell_name):
    polygons = list(region.each_merged())
    if len(polygons) != 1 or not polygons[0].is_box():
        fail(f"{cell_name}: expected one box for {what}, found {len(polygons)} shape(s)")
    return polygons[0].bbox()


def full_width_band(region, width, y, what, cell_name):
    # Split into horizontal slabs so a rail with a finger attached still yields its full-width part.
    slabs = db.Region()
    for polygon in region.each_merged():
        for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = trapezoid.bbox()
            if box.left <= 0 and box.right >= width:
                slabs.insert(box)
    for band in slabs.each_merged():
        box = band.bbox()
        if box.bottom < y < box.top:
            return box
    fail(f"{cell_name}: no full-width {what} across y = {y} dbu")


def overhang(box, width, what, cell_name):
    left, right = -box.left, box.right - width
    if left != right:
        fail(f"{cell_name}: {what} reaches {left} dbu past the left side but {right} dbu past the right")
    return left


def tie_contacts(contacts, tie, site, width, what, cell_name):
    inside = [polygon.bbox() for polygon in contacts.interacting(db.Region(tie)).each_merged()]
    if not inside:
        fail(f"{cell_name}: no contacts in the {what} tie")

    sizes = {(box.width(), box.height()) for box in inside}
    if len(sizes) != 1 or any(x != y for x, y in sizes):
        fail(f"{cell_name}: {what} tie contacts are not squares of one size: {sorted(sizes)}")

    sites = sorted(box.left // site for box in inside)
    if sites != list(range(width // site)):
        fail(f"{cell_name}: expected one {what} tie contact in each of {width // site} sites, found sites {sites}")

    in_site = {(box.left % site, box.left % site + box.width()) for box in inside}
    if len(in_site) != 1:
        fail(f"{cell_name}: {what} tie contacts sit at different places within their sites: {sorted(in_site)}")

    centres = {box.center().y for box in inside}
    if len(centres) != 1:
        fail(f"{cell_name}: {what} tie contacts have different centres {sorted(centres)}")
    return sizes.pop()[0], in_site.pop(), centres.pop()


def pin_datatypes(layout, cell, layers, rail, net, cell_name):
    metal = layers["metal1"][0]
    pin = text = None
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != metal or info.datatype == layers["metal1"][1]:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                if shape.text_string == net and rail.contains(shape.text_pos):
                    text = info.datatype
            elif shape.bbox() == rail and shape.polygon.is_box():
                pin = info.datatype
    if pin is None:
        fail(f"{cell_name}: no pin box on Metal1 (layer {metal}) matches the {net} rail")
    if text is None:
        fail(f"{cell_name}: no {net} label on Metal1 (layer {metal}) inside the {net} rail")
    return pin, text


def outline(layout, cell_name, layers):
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"cell {cell_name} not found in the library")
    index = layout.find_layer(*layers["boundary"])
    region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    box = single_box(region, LAYER_NAMES["boundary"], cell_name)
    if box.left != 0 or box.bottom != 0:
        fail(f"{cell_name}: {LAYER_NAMES['boundary']} does not start at the origin: {box}")
    return cell, box.width(), box.height()


def measure(layout, cell_name, layers, site):
    cell, width, height = outline(layout, cell_name, layers)
    if width % site:
        fail(f"{cell_name}: width {width} dbu is not a whole number of {site} dbu sites")

    # Layer regions
    regions = {}
    for key in ("activ", "psd", "nwell", "cont", "metal1"):
        index = layout.find_layer(*layers[key])
        regions[key] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        if regions[key].is_empty():
            fail(f"{cell_name}: no shapes on {LAYER_NAMES[key]} {layers[key][0]}/{layers[key][1]}")

    # Supply rails
    vss = full_width_band(regions["metal1"], width, 0, "Metal1 VSS rail", cell_name)
    vdd = full_width_band(regions["metal1"], width, height, "Metal1 VDD rail", cell_name)

    # Substrate and well ties
    substrate = full_width_band(regions["activ"], width, 0, "substrate tie Activ", cell_name)
    well = full_width_band(regions["activ"], width, height, "well tie Activ", cell_name)
    tie_psd = single_box(regions["psd"].interacting(db.Region(substrate)), "pSD over the substrate tie", cell_name)
    if not regions["psd"].interacting(db.Region(well)).is_empty():
        fail(f"{cell_name}: pSD covers the well tie Activ")

    contact_size, contact_x, vss_y = tie_contacts(regions["cont"], substrate, site, width, "substrate", cell_name)
    well_contact = tie_contacts(regions["cont"], well, site, width, "well", cell_name)
    if well_contact[:2] != (contact_size, contact_x):
        fail(f"{cell_name}: substrate and well tie contacts differ in size or place within the site")

    # NWell and PMOS implant
    nwell = single_box(regions["nwell"].interacting(db.Region(well)), "NWell under the well tie", cell_name)
    pmos_psd = single_box(regions["psd"].interacting(regions["nwell"]), "pSD over the PMOS region", cell_name)

    return {
        "height": height,
        "vss": (vss.bottom, vss.top),
        "vdd": (vdd.bottom, vdd.top),
        "substrate_activ": (substrate.bottom, substrate.top),
        "substrate_psd": (tie_psd.bottom, tie_psd.top),
        "substrate_psd_overhang": overhang(tie_psd, width, "substrate tie pSD", cell_name),
        "well_activ": (well.bottom, well.top),
        "contact_size": contact_size,
        "contact_x": contact_x,
        "vss_y": vss_y,
        "vdd_y": well_contact[2],
        "nwell": (nwell.bottom, nwell.top),
        "nwell_overhang": overhang(nwell, width, "NWell", cell_name),
        "pmos_psd": (pmos_psd.bottom, pmos_psd.top),
        "pmos_psd_overhang": overhang(pmos_psd, width, "PMOS pSD", cell_name),
        "vss_pins": pin_datatypes(layout, cell, layers, vss, "VSS", cell_name),
        "vdd_pins": pin_datatypes(layout, cell, layers, vdd, "VDD", cell_name),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "template.toml"))
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / args.kit
    gds_path = kit / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"
    lyp_path = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (gds_path, lyp_path):
        if not path.is_file():
            fail(f"file not found: {path}")

    layers = read_layer_table(lyp_path)
    layout = db.Layout()
    layout.read(str(gds_path))
    dbu = layout.dbu

    # Per-cell measurements
    site = outline(layout, ONE_SITE_CELL, layers)[1]
    measured = {name: measure(layout, name, layers, site) for name in CELLS}

    # Cross-check the cells
    reference = measured[CELLS[0]]
    for name in CELLS[1:]:
        for key, value in measured[name].items():
            if value != reference[key]:
                fail(f"{CELLS[0]} and {name} disagree on {key}: {reference[key]} vs {value} dbu")

    pins = {reference["vss_pins"], reference["vdd_pins"]}
    if pins != {(layers["metal1_pin"][1], layers["metal1_text"][1])}:
        fail(f"rail pin and label datatypes {sorted(pins)} do not match {LAYER_NAMES['metal1_pin']} "
             f"and {LAYER_NAMES['metal1_text']} in the layer properties")

    # Output
    def um(value):
        return repr(round(value * dbu, 3))

    def pair(values):
        return f"[{um(values[0])}, {um(values[1])}]"

    cell_list = ", ".join(f'"{name}"' for name in CELLS)
    text = f"""# Generated by tech/measure_template.py from the kit cells named below; do not edit.
[source]
kit = "{args.kit}"
library = "{LIBRARY}"
cells = [{cell_list}]

[row]
height = {um(reference["height"])}
site_width = {um(site)}

[rails]
vss = {pair(reference["vss"])}
vdd = {pair(reference["vdd"])}

[substrate_tie]
activ = {pair(reference["substrate_activ"])}
psd = {pair(reference["substrate_psd"])}
psd_overhang = {um(reference["substrate_psd_overhang"])}

[well_tie]
activ = {pair(reference["well_activ"])}

[tie_contact]
size = {um(reference["contact_size"])}
x = {pair(reference["contact_x"])}
vss_y = {um(reference["vss_y"])}
vdd_y = {um(reference["vdd_y"])}

[nwell]
y = {pair(reference["nwell"])}
overhang = {um(reference["nwell_overhang"])}

[pmos_psd]
y = {pair(reference["pmos_psd"])}
overhang = {um(reference["pmos_psd_overhang"])}

[pins]
layer = "{LAYER_NAMES["metal1"].split(".")[0]}"
drawing = {layers["metal1"][1]}
pin = {layers["metal1_pin"][1]}
text = {layers["metal1_text"][1]}
"""
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
