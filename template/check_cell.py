import os
import sys

import klayout.db as db

REQUIRED = {
    "site": ["name", "width", "height"],
    "vss_rail": ["layer", "y0", "y1"],
    "vdd_rail": ["layer", "y0", "y1"],
    "sub_tie": ["activ_y0", "activ_y1", "psd_y0", "psd_y1", "psd_overhang",
                "cont_size", "cont_pitch", "cont_x0", "cont_y"],
    "well_tie": ["activ_y0", "activ_y1", "cont_size", "cont_pitch", "cont_x0", "cont_y"],
    "nwell": ["y0", "y1", "overhang"],
    "psd": ["y0", "y1", "overhang"],
    "boundary": ["layer"],
    "layers": ["Activ", "Cont", "Metal1", "pSD", "NWell", "prBoundary"],
}
NAMES = {("site", "name"), ("vss_rail", "layer"), ("vdd_rail", "layer"), ("boundary", "layer")}


class SpecError(Exception):
    pass


def tcl_words(text, where):
    words = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        if text[index] == "{":
            depth = 1
            start = index + 1
            while depth:
                index += 1
                if index >= len(text):
                    raise SpecError(f"{where}: unbalanced braces")
                depth += {"{": 1, "}": -1}.get(text[index], 0)
            words.append(text[start:index])
            index += 1
            continue
        start = index
        while index < len(text) and not text[index].isspace():
            if text[index] in '{}"[]$\\':
                raise SpecError(f"{where}: cannot parse {text[start:].split()[0]!r}")
            index += 1
        words.append(text[start:index])
    return words


def tcl_dict(text, where):
    words = tcl_words(text, where)
    if len(words) % 2:
        raise SpecError(f"{where}: odd number of words")
    return dict(zip(words[0::2], words[1::2]))


def read_spec(path):
    if not os.path.isfile(path):
        raise SpecError(f"{path}: no such file")
    with open(path) as spec_file:
        text = "".join(line for line in spec_file if not line.lstrip().startswith("#"))
    top = tcl_dict(text, path)
    spec = {}
    for group, keys in REQUIRED.items():
        if group not in top:
            raise SpecError(f"{path}: missing key {group}")
        entries = tcl_dict(top[group], f"{path} {group}")
        spec[group] = {}
        for key in keys:
            if key not in entries:
                raise SpecError(f"{path}: missing key {group} {key}")
            value = entries[key]
            if (group, key) in NAMES:
                if not value or len(value.split()) != 1:
                    raise SpecError(f"{path}: {group} {key} {value!r} is not a name")
                spec[group][key] = value
            elif group == "layers":
                try:
                    layer, datatype = (int(word) for word in value.split())
                except ValueError:
                    raise SpecError(f"{path}: layers {key} {value!r} is not a layer and datatype")
                spec[group][key] = (layer, datatype)
            else:
                try:
                    spec[group][key] = float(value)
                except ValueError:
                    raise SpecError(f"{path}: {group} {key} {value!r} is not a number")
    for group in ("vss_rail", "vdd_rail", "boundary"):
        if spec[group]["layer"] not in spec["layers"]:
            raise SpecError(f"{path}: {group} layer {spec[group]['layer']} is not in layers")
    return spec


class Cell:
    def __init__(self, path, spec):
        self.spec = spec
        self.layout = db.Layout()
        self.layout.read(path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{len(tops)} top cells")
        self.cell = tops[0]
        self.name = self.cell.name
        self.reasons = []

    def dbu(self, value):
        scaled = value / self.layout.dbu
        if abs(scaled - round(scaled)) > 1e-6:
            raise SpecError(f"{value} is off the {self.layout.dbu} um grid")
        return int(round(scaled))

    def um(self, value):
        return format(value * self.layout.dbu, ".6g")

    def region(self, layer):
        index = self.layout.find_layer(*self.spec["layers"][layer])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def band(self, region, what, x0, x1, y0, y1):
        if not (db.Region(db.Box(x0, y0, x1, y1)) - region).is_empty():
            self.reasons.append(f"{what} does not cover x {self.um(x0)}..{self.um(x1)} y {self.um(y0)}..{self.um(y1)}")
            return
        outside = {
            "bottom": db.Box(x0, y0 - 1, x1, y0),
            "top": db.Box(x0, y1, x1, y1 + 1),
            "left": db.Box(x0 - 1, y0, x0, y1),
            "right": db.Box(x1, y0, x1 + 1, y1),
        }
        for edge, box in outside.items():
            if (db.Region(box) - region).is_empty():
                self.reasons.append(f"{what} runs past its {edge} edge")

    def contacts(self, contacts, what, width, group):
        tie = self.spec[group]
        y0, y1 = self.dbu(tie["activ_y0"]), self.dbu(tie["activ_y1"])
        size, pitch = self.dbu(tie["cont_size"]), self.dbu(tie["cont_pitch"])
        x, centre = self.dbu(tie["cont_x0"]), self.dbu(tie["cont_y"])
        if size <= 0 or pitch <= size:
            raise SpecError(f"{group} contact size {tie['cont_size']} and pitch {tie['cont_pitch']} do not make a row")
        expected = db.Region()
        while x + size <= width:
            expected.insert(db.Box(x, centre - size // 2, x + size, centre + size - size // 2))
            x += pitch
        found = contacts & db.Region(db.Box(0, y0, width, y1))
        difference = (found ^ expected).merged()
        if not difference.is_empty():
            boxes = [polygon.bbox() for polygon in difference.each()][:3]
            places = ", ".join(f"x {self.um(box.left)} y {self.um(box.bottom)}" for box in boxes)
            self.reasons.append(f"{what} Cont row differs from the {self.um(pitch)} pitch at {places}")

    def check(self):
        spec = self.spec
        site_width = self.dbu(spec["site"]["width"])
        height = self.dbu(spec["site"]["height"])

        # outline
        boundary = self.region(spec["boundary"]["layer"])
        outline = boundary.bbox()
        if boundary.is_empty():
            self.reasons.append("no prBoundary")
            return
        if not boundary.merged().is_box() or outline.left != 0 or outline.bottom != 0 or outline.top != height:
            self.reasons.append(f"prBoundary {outline.to_dtype(self.layout.dbu)} is not the outline 0 0 W {self.um(height)}")
        width = outline.right
        if width <= 0 or width % site_width:
            self.reasons.append(f"width {self.um(width)} is not a whole number of {self.um(site_width)} sites")

        # rails
        for group, label in (("vss_rail", "VSS rail"), ("vdd_rail", "VDD rail")):
            rail = spec[group]
            self.band(self.region(rail["layer"]), label, 0, width, self.dbu(rail["y0"]), self.dbu(rail["y1"]))

        # ties
        activ = self.region("Activ")
        contacts = self.region("Cont")
        for group, label in (("sub_tie", "substrate tie"), ("well_tie", "well tie")):
            tie = spec[group]
            self.band(activ, f"{label} Activ", 0, width, self.dbu(tie["activ_y0"]), self.dbu(tie["activ_y1"]))
            self.contacts(contacts, label, width, group)

        # wells and implants
        psd = self.region("pSD")
        tie = spec["sub_tie"]
        overhang = self.dbu(tie["psd_overhang"])
        self.band(psd, "substrate tie pSD", -overhang, width + overhang, self.dbu(tie["psd_y0"]), self.dbu(tie["psd_y1"]))
        overhang = self.dbu(spec["psd"]["overhang"])
        self.band(psd, "PMOS pSD", -overhang, width + overhang, self.dbu(spec["psd"]["y0"]), self.dbu(spec["psd"]["y1"]))
        overhang = self.dbu(spec["nwell"]["overhang"])
        self.band(self.region("NWell"), "NWell", -overhang, width + overhang,
                  self.dbu(spec["nwell"]["y0"]), self.dbu(spec["nwell"]["y1"]))


def main():
    if len(sys.argv) < 3:
        print("usage: check_cell.py SPEC.tcl CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    try:
        spec = read_spec(sys.argv[1])
    except SpecError as error:
        print(f"check_cell: {error}", file=sys.stderr)
        return 2

    failed = False
    for path in sys.argv[2:]:
        name = os.path.splitext(os.path.basename(path))[0]
        if not os.path.isfile(path):
            print(f"FAIL {name}: {path} not found")
            failed = True
            continue
        try:
            cell = Cell(path, spec)
            name = cell.name
            cell.check()
            reasons = cell.reasons
        except SpecError as error:
            reasons = [f"spec: {error}"]
        except RuntimeError as error:
            reasons = [f"cannot read {path}: {error}"]
        if reasons:
            print(f"FAIL {name}: {'; '.join(reasons)}")
            failed = True
        else:
            print(f"PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
