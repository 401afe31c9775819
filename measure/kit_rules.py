"""Latch-up spacing (LU.b) and the wide-line space rules, counted on a drawn GDS."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import MeasureError

__all__ = ["MeasureError", "Counts", "SpaceRule", "TIE_REACH_UM", "WIDE_SPACE_RULES", "count_violations"]

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0
CIRCLE_VERTICES = 256
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: tuple
    space_um: float
    wider_than_um: float
    run_above_um: float


UPPER_METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

WIDE_SPACE_RULES = (
    SpaceRule("M1.e", (8, 0), 0.22, 0.3, 1.0),
    SpaceRule("M1.f", (8, 0), 0.6, 10.0, 10.0),
    *(SpaceRule(f"M{n}.e", layer, 0.24, 0.39, 1.0) for n, layer in UPPER_METALS.items()),
    *(SpaceRule(f"M{n}.f", layer, 0.6, 10.0, 10.0) for n, layer in UPPER_METALS.items()),
    SpaceRule("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
)


@dataclass(frozen=True)
class Counts:
    lu_b: int
    wide_space: dict
    markers: tuple

    @property
    def wide_space_total(self):
        return sum(self.wide_space.values())


def count_violations(path):
    """Count LU.b and wide-line space violations in the flattened top cell of a GDS file.

    lu_b is the number of merged N+ areas outside the wells with any part farther than
    20 um from every substrate tie. wide_space maps each rule of WIDE_SPACE_RULES to its
    number of violating gaps. markers lists (rule, x_um, y_um) for every violation.
    """
    layout, top = _read_top_cell(path)
    flat = _Flat(layout, top)

    activ = flat.region(ACTIV)
    if activ.is_empty():
        raise MeasureError(f"{path}: no shapes on Activ {ACTIV[0]}/{ACTIV[1]}, so the layout cannot be judged")

    markers = []
    lu_b = _latch_up(flat, activ, markers)
    wide_space = {rule.name: _wide_space(flat, rule, markers) for rule in WIDE_SPACE_RULES}
    return Counts(lu_b, wide_space, tuple(markers))


def _read_top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise MeasureError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MeasureError(f"{path}: {len(tops)} top cells ({names}), exactly one expected")
    return layout, tops[0]


class _Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def dbu(self, um):
        return int(round(um / self.layout.dbu))

    def um(self, point):
        return point.x * self.layout.dbu, point.y * self.layout.dbu


def _latch_up(flat, activ, markers):
    # the layers as the kit's KLayout DRC deck derives them (nactiv, pactiv, pwell, ptap)
    nplus = activ - (flat.region(PSD) + flat.region(NSD_BLOCK))
    pplus = activ & flat.region(PSD)
    wells = flat.region(NWELL) + flat.region(PWELL_BLOCK)
    areas = (nplus - wells).merged()
    ties = (pplus - wells).merged()

    # the ties are grown by a 256-gon inscribed in a circle 1 dbu short of 20 um, so the
    # reach lies within 3 nm below 20 um and never beyond it
    radius = flat.dbu(TIE_REACH_UM) - 1
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
        for k in range(CIRCLE_VERTICES)])
    reach = ties.minkowski_sum(circle)

    # every part counts, not only the nearest one as in the kit's own LU.b
    far = areas - reach
    violating = areas.interacting(far)
    for area in violating.each():
        part = (far & db.Region(area)).bbox().center()
        markers.append(("LU.b", *flat.um(part)))
    return violating.count()


def _wide_space(flat, rule, markers):
    metal = flat.region(rule.layer).merged()
    if metal.is_empty():
        return 0
    half = flat.dbu(rule.wider_than_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # shielding is switched off and redone below, because a line's own edge lying on its
    # wide part shields that part from every neighbour, which hides two wide lines
    pairs = metal.separation_check(wide, flat.dbu(rule.space_um), False, db.Metrics.Projection, None,
                                   flat.dbu(rule.run_above_um) + 1, None, False)
    gaps = pairs.polygons(0)
    gaps.merged_semantics = False
    open_gaps = gaps.not_overlapping(metal)

    # two wide lines report each gap once from either side, so the gaps are merged
    found = open_gaps.merged()
    for gap in found.each():
        markers.append((rule.name, *flat.um(gap.bbox().center())))
    return found.count()
