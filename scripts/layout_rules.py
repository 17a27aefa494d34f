#!/usr/bin/env python3
"""Our own check of two IHP SG13G2 rules on a GDS: LU.b and the space beside wide metal."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TIE_REACH_UM = 20.0

# name, layer, space, line wider than, parallel run over (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[(f"M{n}.{suffix}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for suffix, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class CannotCheck(Exception):
    pass


def kit_layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def kit_layers(path):
    """{'Metal1.drawing': (8, 0), ...} from the kit's layer properties."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotCheck(f"cannot read the kit's layer properties {path}: {error}")
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(number), int(datatype))
    return layers


def layer_numbers(path):
    layers = kit_layers(path)
    wanted = {
        "Activ": "Activ.drawing", "pSD.drawing": "pSD.drawing", "nSD.block": "nSD.block",
        "NWell": "NWell.drawing", "PWell.block": "PWell.block",
        **{layer: f"{layer}.drawing" for layer in dict.fromkeys(rule[1] for rule in WIDE_SPACE_RULES)},
    }
    missing = [kit_name for kit_name in wanted.values() if kit_name not in layers]
    if missing:
        raise CannotCheck(f"{path} has no layer {', '.join(missing)}")
    return {key: layers[kit_name] for key, kit_name in wanted.items()}


def open_top(gds, top_name):
    if not Path(gds).is_file():
        raise CannotCheck(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CannotCheck(f"cannot read {gds}: {str(error).splitlines()[0]}")
    if top_name:
        if not layout.has_cell(top_name):
            raise CannotCheck(f"{gds} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CannotCheck(f"{gds} must have exactly one top cell or be given --top (top cells: {names})")
    return layout, tops[0]


class Checker:
    def __init__(self, layout, top, numbers):
        self.layout, self.top, self.numbers = layout, top, numbers
        self.dbu = layout.dbu
        self.indexes = {key: layout.find_layer(*pair) for key, pair in numbers.items()}

    def region(self, key):
        index = self.indexes[key]
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, um):
        return int(round(um / self.dbu))

    def cells_at(self, key, box):
        """Names of the cells whose shapes on the layer touch the box."""
        index = self.indexes[key]
        if index is None:
            return self.top.name
        names = set()
        shapes = db.RecursiveShapeIterator(self.layout, self.top, index, box.enlarged(1, 1), False)
        while not shapes.at_end():
            names.add(shapes.cell().name)
            shapes.next()
        return ",".join(sorted(names)) or self.top.name

    def place(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"

    # The kit's deck derives the wells and ties as follows (ihp-sg13g2.drc, common derivations):
    #   pwell = extent - PWell.block - NWell (we leave out DigiSub's 1 nm outline, which only splits nets)
    #   nactiv = Activ - (pSD + nSD.block),  nact_fet = nactiv & pwell   (N+ area outside an NWell)
    #   pactiv = Activ & pSD,                ptap = pactiv & pwell       (substrate tie)
    # Its LU.b flags an N+ polygon only when no part of it is in reach. We flag every part that is
    # out of reach, measured as a true distance with a polygon inscribed in the 20 um circle.
    def tie_reach(self):
        activ, psd = self.region("Activ"), self.region("pSD.drawing")
        extent = db.Region(self.top.bbox().enlarged(1, 1))
        pwell = extent - self.region("PWell.block") - self.region("NWell")
        nactiv = activ - (psd + self.region("nSD.block"))
        n_plus = (nactiv & pwell).merged()
        ties = (activ & psd & pwell).merged()

        radius = self.to_dbu(TIE_REACH_UM)
        sides = 128
        disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                    round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
        reach = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()

        found = []
        for piece in (n_plus - reach).each_merged():
            box = piece.bbox()
            found.append(("LU.b", self.cells_at("Activ", box), self.place(box),
                          f"N+ area {box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f} um "
                          f"farther than {TIE_REACH_UM:g} um from a substrate tie"))
        return found

    def wide_space(self, rule):
        name, layer, space, width, run = rule
        metal = self.region(layer)
        half = self.to_dbu(width) // 2
        wide = (metal.sized(-half).sized(half) & metal).merged()
        if wide.is_empty():
            return []
        pairs = metal.separation_check(wide, self.to_dbu(space), metrics=db.Metrics.Projection,
                                       min_projection=self.to_dbu(run) + 1)
        found = []
        for pair in pairs.each():
            box = pair.bbox()
            found.append((name, self.cells_at(layer, box), self.place(box),
                          f"space {pair.distance() * self.dbu:.3f} um < {space:g} um beside a {layer} line "
                          f"wider than {width:g} um, run {self.overlap(pair) * self.dbu:.3f} um"))
        return found

    @staticmethod
    def overlap(pair):
        first, second = pair.first, pair.second
        if first.dx() == 0 and second.dx() == 0:
            low = max(min(first.y1, first.y2), min(second.y1, second.y2))
            high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        else:
            low = max(min(first.x1, first.x2), min(second.x1, second.x2))
            high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        return max(high - low, 0)

    def run(self):
        found = self.tie_reach()
        for rule in WIDE_SPACE_RULES:
            found += self.wide_space(rule)
        return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        numbers = layer_numbers(kit_layer_file())
        layout, top = open_top(args.gds, args.top)
        found = Checker(layout, top, numbers).run()
    except CannotCheck as error:
        print(f"layout_rules: cannot check: {error}", file=sys.stderr)
        return 2

    for rule, cells, place, text in found:
        print(f"{rule:7} {cells} at {place} um: {text}")
    print(f"{len(found)} violations in {top.name}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
