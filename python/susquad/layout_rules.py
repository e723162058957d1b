import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from susquad.errors import MeasurementError

KIT_LAYER_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

# LU.b of the SG13G2 layout rules, section 7.2
TIE_REACH_UM = 20.0

# 128 vertices on the circle keep the grown ties within 6 nm of a true 20 um disc, never beyond it
DISC_VERTICES = 128

SHOWN_LOCATIONS = 3


class LayoutRuleError(MeasurementError):
    pass


@dataclass(frozen=True)
class WideSpacing:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float

    def describe(self):
        metal = LAYER_NAMES[self.layer].split(".")[0]
        return (
            f"space {self.space_um:g} um beside {metal} wider than {self.width_um:g} um, "
            f"run above {self.run_um:g} um"
        )


# M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the SG13G2 layout rules, sections 5.16, 5.17 and 5.25
def _wide_spacing_rules():
    rules = [WideSpacing("M1.e", "metal1", 0.3, 1.0, 0.22), WideSpacing("M1.f", "metal1", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        rules.append(WideSpacing(f"M{number}.e", f"metal{number}", 0.39, 1.0, 0.24))
        rules.append(WideSpacing(f"M{number}.f", f"metal{number}", 10.0, 10.0, 0.6))
    rules.append(WideSpacing("TM2.bR", "topmetal2", 5.0, 50.0, 5.0))
    return tuple(rules)


WIDE_SPACING = _wide_spacing_rules()


@dataclass
class RuleResult:
    name: str
    description: str
    locations: list = field(default_factory=list)
    note: str = ""

    @property
    def violations(self):
        return len(self.locations)

    def line(self, shown=SHOWN_LOCATIONS):
        verdict = "pass" if not self.locations else "FAIL"
        text = f"{self.name:<7} {verdict}  {self.violations:>4}  {self.description}"
        if self.note:
            text += f" ({self.note})"
        if self.locations:
            points = " ".join(f"({x:.3f}, {y:.3f})" for x, y in self.locations[:shown])
            more = f" and {self.violations - shown} more" if self.violations > shown else ""
            text += f", at {points}{more}"
        return text


# layer table

def kit_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutRuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return Path(root) / KIT_LAYER_TABLE


def read_layer_table(path):
    """{key: (layer, datatype)} for every key of LAYER_NAMES, from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"{path}: layer table not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayoutRuleError(f"{path}: layer table is not readable ({error})") from None

    sources = {}
    for properties in tree.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        if name and source:
            sources.setdefault(name, source)

    table = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise LayoutRuleError(f"{path}: layer table has no {name}")
        # a source reads "1/0" or "1/0@1"
        numbers = sources[name].split("@")[0].split("/")
        try:
            table[key] = (int(numbers[0]), int(numbers[1]))
        except (IndexError, ValueError):
            raise LayoutRuleError(f"{path}: {name} has no layer/datatype source, got {sources[name]!r}") from None
    return table


# layout

def read_top_cell(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: layout is not readable ({error})") from None

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutRuleError(f"{path}: name the top cell, the file has these top cells: {names}")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise LayoutRuleError(f"{path}: no cell named {top}")
    return layout, cell


def flat_regions(layout, cell, table):
    regions = {}
    for key, (layer, datatype) in table.items():
        index = layout.find_layer(layer, datatype)
        regions[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise LayoutRuleError(f"{cell.name} contains no shape on any layer of the table")
    return regions


def _center_um(box, dbu):
    return (box.center().x * dbu, box.center().y * dbu)


def _disc(radius):
    points = []
    for step in range(DISC_VERTICES):
        angle = 2.0 * math.pi * step / DISC_VERTICES
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.b

def nplus_and_ties(regions):
    """N+ active and contacted substrate ties, both outside NWell and PWell:block, as the kit's deck derives them."""
    wells = regions["nwell"] | regions["pwell_block"]
    nplus = regions["activ"] - (regions["psd"] | regions["nsd_block"]) - wells
    ptap = (regions["activ"] & regions["psd"]) - wells
    return nplus.merged(), ptap.merged().interacting(regions["cont"])


def check_latchup(regions, dbu, reach_um=TIE_REACH_UM):
    nplus, ties = nplus_and_ties(regions)
    reach = ties.minkowski_sum(_disc(round(reach_um / dbu))) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()

    result = RuleResult(
        "LU.b",
        f"N+ active outside NWell within {reach_um:g} um of a substrate tie",
        note=f"N+ {nplus.area() * dbu * dbu:.1f} um2, {ties.count()} contacted ties",
    )
    result.locations = sorted(_center_um(polygon.bbox(), dbu) for polygon in far.each())
    return result


# wide-line spacing

def _overlap(low, high, spans):
    return sum(max(0.0, min(high, end) - max(low, start)) for start, end in spans)


class OutlineIndex:
    """Edges of a region, to measure how much of another edge lies on them."""

    def __init__(self, region):
        self.vertical = defaultdict(list)
        self.horizontal = defaultdict(list)
        self.oblique = []
        for edge in region.edges().each():
            if edge.dx() == 0:
                self.vertical[edge.p1.x].append(sorted((edge.p1.y, edge.p2.y)))
            elif edge.dy() == 0:
                self.horizontal[edge.p1.y].append(sorted((edge.p1.x, edge.p2.x)))
            else:
                self.oblique.append(edge)

    def shared_length(self, edge):
        if edge.dx() == 0:
            return _overlap(*sorted((edge.p1.y, edge.p2.y)), self.vertical.get(edge.p1.x, ()))
        if edge.dy() == 0:
            return _overlap(*sorted((edge.p1.x, edge.p2.x)), self.horizontal.get(edge.p1.y, ()))

        # A check clips an oblique edge at points snapped to the grid, which can leave its ends
        # a grid step off the outline, so oblique edges are matched within 1.5 dbu.
        length = math.hypot(edge.dx(), edge.dy())
        unit_x, unit_y = edge.dx() / length, edge.dy() / length

        def along(point):
            return (point.x - edge.p1.x) * unit_x + (point.y - edge.p1.y) * unit_y

        spans = [
            sorted((along(other.p1), along(other.p2)))
            for other in self.oblique
            if other.distance_abs(edge.p1) <= 1.5 and other.distance_abs(edge.p2) <= 1.5
        ]
        return _overlap(0.0, length, spans)


def check_wide_spacing(metal, rule, dbu, exclude=None):
    half_width = round(rule.width_um / 2 / dbu)
    run = round(rule.run_um / dbu)
    space = round(rule.space_um / dbu)

    # shrinking by half the width and growing back keeps the parts strictly wider than the width
    source = metal - exclude if exclude is not None else metal
    wide = source.sized(-half_width).sized(half_width) & metal

    # Measure the space on the metal alone and keep the pairs that face a wide part over the run.
    # A two-layer separation check against the wide part misses the space between two wide lines,
    # because the wide part's edges lie on the metal's own edges and shield every pair.
    pairs = metal.space_check(space, metrics=db.Metrics.Projection, min_projection=run + 1)
    pairs = pairs.interacting(wide)
    outline = OutlineIndex(wide)
    facing = db.EdgePairs()
    for pair in pairs.each():
        if max(outline.shared_length(pair.first), outline.shared_length(pair.second)) > run:
            facing.insert(pair)

    markers = facing.polygons().merged()
    result = RuleResult(rule.name, rule.describe())
    result.locations = sorted(_center_um(polygon.bbox(), dbu) for polygon in markers.each())
    return result


# whole layout

def check_layout(path, top=None, layer_table=None):
    table = read_layer_table(layer_table if layer_table is not None else kit_layer_table())
    layout, cell = read_top_cell(path, top)
    regions = flat_regions(layout, cell, table)
    dbu = layout.dbu

    results = [check_latchup(regions, dbu)]
    for rule in WIDE_SPACING:
        # the kit leaves inductors out of the wide TopMetal2 lines
        exclude = regions["ind"] if rule.layer == "topmetal2" else None
        results.append(check_wide_spacing(regions[rule.layer], rule, dbu, exclude))
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m susquad.layout_rules",
        description="LU.b and wide-line spacing of an SG13G2 layout.",
    )
    parser.add_argument("gds", help="layout file (GDS or OASIS)")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    parser.add_argument("--layer-table", help="KLayout layer properties file (default: the kit's sg13g2.lyp)")
    parser.add_argument("--show", type=int, default=SHOWN_LOCATIONS, help="locations printed per rule")
    arguments = parser.parse_args(argv)

    try:
        top, results = check_layout(arguments.gds, arguments.top, arguments.layer_table)
    except LayoutRuleError as error:
        print(f"layout rules not checked: {error}", file=sys.stderr)
        return 2

    print(f"layout rules of {top} in {arguments.gds}")
    for result in results:
        print(result.line(arguments.show))
    total = sum(result.violations for result in results)
    failed = sum(1 for result in results if result.violations)
    if total:
        print(f"FAIL: {total} violations of {failed} rules")
        return 1
    print(f"PASS: {len(results)} rules clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
