import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

SAMPLE_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_nand4_1"]
LAYER_SOURCES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}


class KitError(Exception):
    pass


def um(value, dbu):
    return format(value * dbu, ".6g")


def shown(values, dbu):
    return " ".join(um(item, dbu) if isinstance(item, int) else item for item in values)


def read_layers(lyp_path):
    sources = {}
    for properties in ElementTree.parse(lyp_path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name and source:
            sources[name] = source
    layers = {}
    for layer, entry in LAYER_SOURCES.items():
        if entry not in sources:
            raise KitError(f"{lyp_path}: no layer {entry}")
        layer_number, datatype = sources[entry].split("@")[0].split("/")
        layers[layer] = (int(layer_number), int(datatype))
    return layers


def read_lef(lef_path):
    sites = {}
    macros = {}
    site = macro = pin = layer = None
    in_properties = False
    with open(lef_path) as lef:
        for line in lef:
            words = line.replace(";", " ").split()
            if not words:
                continue
            keyword = words[0]
            if keyword == "PROPERTYDEFINITIONS" or in_properties:
                in_properties = words != ["END", "PROPERTYDEFINITIONS"]
            elif keyword == "SITE" and macro is None:
                site = words[1]
            elif keyword == "MACRO":
                macro = {"name": words[1], "pins": {}}
                macros[words[1]] = macro
            elif keyword == "SIZE" and macro is None and site:
                sites[site] = (float(words[1]), float(words[3]))
            elif keyword == "SIZE" and macro is not None:
                macro["size"] = (float(words[1]), float(words[3]))
            elif keyword == "SITE" and macro is not None:
                macro["site"] = words[1]
            elif keyword == "PIN" and macro is not None:
                pin = words[1]
                macro["pins"][pin] = []
            elif keyword == "LAYER" and pin is not None:
                layer = words[1]
            elif keyword == "RECT" and pin is not None:
                macro["pins"][pin].append((layer, *map(float, words[1:5])))
            elif keyword == "END" and len(words) > 1:
                if words[1] == pin:
                    pin = None
                elif macro is not None and words[1] == macro["name"]:
                    macro = None
                elif words[1] == site:
                    site = None
    return sites, macros


def full_width_bands(region, x0, x1, y0, y1):
    # a connected hole projects onto y as its bounding box, so the bands
    # left between the holes' y ranges are covered over the whole x span
    holes = db.Region(db.Box(x0, y0, x1, y1)) - region
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in holes.each_merged())
    bands = []
    y = y0
    for bottom, top in spans:
        if bottom > y:
            bands.append((y, bottom))
        y = max(y, top)
    if y < y1:
        bands.append((y, y1))
    return bands


def band_at(region, x0, x1, y, margin, what, dbu):
    bands = full_width_bands(region, x0, x1, y - margin, y + margin)
    found = [band for band in bands if band[0] <= y <= band[1]]
    if not found:
        raise KitError(f"no {what} across the cell at y = {um(y, dbu)}")
    bottom, top = found[0]
    if bottom == y - margin or top == y + margin:
        raise KitError(f"{what} reaches the search limit")
    return bottom, top


def overhang(region, width, bottom, top, what, dbu):
    extent = (region & db.Region(db.Box(-width, bottom, 2 * width, top))).bbox()
    if not (db.Region(db.Box(extent.left, bottom, extent.right, top)) - region).is_empty():
        raise KitError(f"{what} is not one band from x = {um(extent.left, dbu)} to {um(extent.right, dbu)}")
    if -extent.left != extent.right - width:
        raise KitError(f"{what} overhangs {um(-extent.left, dbu)} on the left "
                       f"and {um(extent.right - width, dbu)} on the right")
    return -extent.left


def contact_row(contacts, width, bottom, top, what, dbu):
    row = contacts & db.Region(db.Box(0, bottom, width, top))
    boxes = sorted((polygon.bbox() for polygon in row.each_merged()), key=lambda box: box.left)
    if not boxes:
        raise KitError(f"{what} has no contacts")
    size = boxes[0].width()
    centre = boxes[0].center().y
    for box in boxes:
        if not box.width() == box.height() == size or box.center().y != centre:
            raise KitError(f"{what} contact {box.to_dtype(dbu)} differs from {boxes[0].to_dtype(dbu)}")
    if len(boxes) < 2:
        raise KitError(f"{what} has one contact, no pitch")
    pitch = boxes[1].left - boxes[0].left
    left = boxes[0].left
    for index, box in enumerate(boxes):
        if box.left != left + index * pitch:
            raise KitError(f"{what} contact {box.to_dtype(dbu)} is off the {um(pitch, dbu)} pitch")
    if boxes[-1].left + pitch + size <= width:
        raise KitError(f"{what} stops short of the cell side")
    return size, pitch, left, centre


def read_cell(layout, layers, macro, site_width, site_height):
    dbu = layout.dbu
    name = macro["name"]
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"{name}: not in the GDS")

    def region(layer):
        index = layout.find_layer(*layers[layer])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    def to_dbu(value):
        return int(round(value / dbu))

    if macro.get("site") != "CoreSite":
        raise KitError(f"{name}: site {macro.get('site')}, not CoreSite")
    width, height = (to_dbu(value) for value in macro["size"])
    if height != to_dbu(site_height) or width % to_dbu(site_width):
        raise KitError(f"{name}: size {macro['size']} is not whole sites")

    features = {}
    boundary = region("prBoundary")
    if boundary.merged().count() != 1 or boundary.bbox() != db.Box(0, 0, width, height) or not boundary.is_box():
        raise KitError(f"{name} boundary: {boundary.bbox().to_dtype(dbu)} is not the outline "
                       f"0 0 {um(width, dbu)} {um(height, dbu)}")

    # rails
    metal1 = region("Metal1")
    for pin, y in (("VSS", 0), ("VDD", height)):
        rects = [rect for rect in macro["pins"].get(pin, []) if rect[1] <= 0 and rect[3] >= macro["size"][0]]
        if len(rects) != 1:
            raise KitError(f"{name} {pin} rail: {len(rects)} full-width LEF rects")
        lef_layer, _, lef_bottom, _, lef_top = rects[0]
        bottom, top = band_at(metal1, 0, width, y, height // 2, f"{name} {pin} rail", dbu)
        if lef_layer != "Metal1" or (bottom, top) != (to_dbu(lef_bottom), to_dbu(lef_top)):
            raise KitError(f"{name} {pin} rail: LEF {lef_layer} {lef_bottom}..{lef_top}, GDS Metal1 {um(bottom, dbu)}..{um(top, dbu)}")
        features[f"{pin.lower()}_rail"] = ("Metal1", bottom, top)

    # ties
    activ = region("Activ")
    contacts = region("Cont")
    psd = region("pSD")
    for tie, y in (("sub_tie", 0), ("well_tie", height)):
        bottom, top = band_at(activ, 0, width, y, height // 4, f"{name} {tie} Activ", dbu)
        features[tie] = (bottom, top) + contact_row(contacts, width, bottom, top, f"{name} {tie} Cont", dbu)
    psd_bottom, psd_top = band_at(psd, 0, width, 0, height // 4, f"{name} sub_tie pSD", dbu)
    features["sub_tie_psd"] = (psd_bottom, psd_top, overhang(psd, width, psd_bottom, psd_top, f"{name} sub_tie pSD", dbu))

    # wells and implants
    nwell = region("NWell")
    nwell_bottom, nwell_top = band_at(nwell, 0, width, height, height, f"{name} NWell", dbu)
    features["nwell"] = (nwell_bottom, nwell_top, overhang(nwell, width, nwell_bottom, nwell_top, f"{name} NWell", dbu))
    psd_bands = [band for band in full_width_bands(psd, 0, width, 0, height) if band[0] > psd_top]
    if len(psd_bands) != 1:
        raise KitError(f"{name} pSD: {len(psd_bands)} bands over the PMOS area")
    pmos_bottom, pmos_top = psd_bands[0]
    features["psd"] = (pmos_bottom, pmos_top, overhang(psd, width, pmos_bottom, pmos_top, f"{name} pSD", dbu))
    return features


def write_spec(path, dbu, site_name, site_width, site_height, layers, features):
    vss = features["vss_rail"]
    vdd = features["vdd_rail"]
    sub = features["sub_tie"]
    sub_psd = features["sub_tie_psd"]
    well = features["well_tie"]

    def values(*pairs):
        return " ".join(f"{key} {um(value, dbu)}" for key, value in pairs)

    lines = [
        "# generated by template/read_kit.py from sg13g2_stdcell.lef and sg13g2_stdcell.gds; do not edit",
        f"# kit cells read: {' '.join(SAMPLE_CELLS)}",
        f"site {{name {site_name} width {format(site_width, '.6g')} height {format(site_height, '.6g')}}}",
        f"vss_rail {{layer {vss[0]} {values(('y0', vss[1]), ('y1', vss[2]))}}}",
        f"vdd_rail {{layer {vdd[0]} {values(('y0', vdd[1]), ('y1', vdd[2]))}}}",
        "sub_tie {" + values(("activ_y0", sub[0]), ("activ_y1", sub[1]), ("psd_y0", sub_psd[0]), ("psd_y1", sub_psd[1]),
                             ("psd_overhang", sub_psd[2]), ("cont_size", sub[2]), ("cont_pitch", sub[3]),
                             ("cont_x0", sub[4]), ("cont_y", sub[5])) + "}",
        "well_tie {" + values(("activ_y0", well[0]), ("activ_y1", well[1]), ("cont_size", well[2]),
                              ("cont_pitch", well[3]), ("cont_x0", well[4]), ("cont_y", well[5])) + "}",
        "nwell {" + values(*zip(("y0", "y1", "overhang"), features["nwell"])) + "}",
        "psd {" + values(*zip(("y0", "y1", "overhang"), features["psd"])) + "}",
        "boundary {layer prBoundary}",
        "layers {" + " ".join(f"{layer} {{{number} {datatype}}}" for layer, (number, datatype) in layers.items()) + "}",
    ]
    with open(path, "w") as spec:
        spec.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit-root", default=None)
    parser.add_argument("output")
    arguments = parser.parse_args()

    kit_root = arguments.kit_root
    if kit_root is None:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set and no --kit-root was given")
        kit_root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    if not os.path.isdir(kit_root):
        raise KitError(f"kit root {kit_root} does not exist")
    library = os.path.join(kit_root, "libs.ref", "sg13g2_stdcell")
    lef_path = os.path.join(library, "lef", "sg13g2_stdcell.lef")
    gds_path = os.path.join(library, "gds", "sg13g2_stdcell.gds")
    lyp_path = os.path.join(kit_root, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    for path in (lef_path, gds_path, lyp_path):
        if not os.path.isfile(path):
            raise KitError(f"{path} is missing")

    layers = read_layers(lyp_path)
    sites, macros = read_lef(lef_path)
    for name in SAMPLE_CELLS:
        if name not in macros:
            raise KitError(f"{name}: not in the LEF")
    site_names = {macros[name].get("site") for name in SAMPLE_CELLS}
    if len(site_names) != 1 or None in site_names:
        raise KitError(f"{lef_path}: the sample cells stand on sites {sorted(map(str, site_names))}, not on one")
    site = site_names.pop()
    if site not in sites:
        raise KitError(f"{lef_path}: no SITE {site}")
    site_width, site_height = sites[site]
    layout = db.Layout()
    layout.read(gds_path)

    reference = None
    for name in SAMPLE_CELLS:
        features = read_cell(layout, layers, macros[name], site_width, site_height)
        if reference is None:
            reference = features
            continue
        for feature, value in features.items():
            if value != reference[feature]:
                raise KitError(f"{name} {feature}: {shown(value, layout.dbu)} differs from "
                               f"{SAMPLE_CELLS[0]} {shown(reference[feature], layout.dbu)}")

    write_spec(arguments.output, layout.dbu, site, site_width, site_height, layers, reference)


if __name__ == "__main__":
    try:
        main()
    except (KitError, RuntimeError, ElementTree.ParseError) as error:
        print(f"read_kit: {error}", file=sys.stderr)
        sys.exit(1)
