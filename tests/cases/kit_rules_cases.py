"""Writes the small GDS cases of the kit-rule measurement into a folder outside the checkout."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    def write(self, folder):
        self.layout.write(str(Path(folder) / f"{self.name}.gds"))


def metal_case(name, layer, lines):
    # every layout needs Activ, so a lone substrate tie sits well away from the metal
    case = Case(name)
    case.tie(-10, -10, -9, -9)
    for line in lines:
        case.box(layer, *line)
    return case


def latch_up_cases():
    cases = []

    for gap in (15, 25):
        case = Case(f"lu_tie_{gap}")
        case.nplus(0, 0, 2, 2)
        case.tie(2 + gap, 0, 3 + gap, 1)
        cases.append(case)

    # the far edge of the N+ square lies 19.99 um or 20.01 um from the tie
    for name, reach in (("lu_reach_19_99", 19.99), ("lu_reach_20_01", 20.01)):
        case = Case(name)
        case.nplus(0, 0, 1, 1)
        case.tie(reach, 0, reach + 1, 1)
        cases.append(case)

    case = Case("lu_in_nwell")
    case.nplus(0, 0, 2, 2)
    case.box(NWELL, -1, -1, 3, 3)
    cases.append(case)

    case = Case("lu_in_pwell_block")
    case.nplus(0, 0, 2, 2)
    case.box(PWELL_BLOCK, -1, -1, 3, 3)
    cases.append(case)

    case = Case("lu_nsd_block")
    case.nplus(0, 0, 2, 2)
    case.box(NSD_BLOCK, -0.5, -0.5, 2.5, 2.5)
    cases.append(case)

    case = Case("lu_no_tie")
    case.nplus(0, 0, 2, 2)
    cases.append(case)

    case = Case("lu_tie_in_nwell")
    case.nplus(0, 0, 2, 2)
    case.tie(7, 0, 8, 1)
    case.box(NWELL, 6, -1, 9, 2)
    cases.append(case)

    # from the far corner of the N+ square to the near corner of the tie, 19.09 um and 20.51 um
    for name, offset in (("lu_diagonal_near", 13.5), ("lu_diagonal_far", 14.5)):
        case = Case(name)
        case.nplus(0, 0, 0.5, 0.5)
        case.tie(offset, offset, offset + 1, offset + 1)
        cases.append(case)

    # a 36 um strip, 1 um from one tie or from a tie at each end
    case = Case("lu_long_strip")
    case.nplus(0, 0, 36, 1)
    case.tie(-2, 0, -1, 1)
    cases.append(case)

    case = Case("lu_strip_both_ends")
    case.nplus(0, 0, 36, 1)
    case.tie(-2, 0, -1, 1)
    case.tie(37, 0, 38, 1)
    cases.append(case)

    case = Case("lu_two_areas")
    case.nplus(0, 0, 2, 2)
    case.nplus(0, 30, 2, 32)
    case.tie(-40, 0, -39, 1)
    cases.append(case)

    # one Activ shape, half of it under pSD
    case = Case("lu_abutted")
    case.box(ACTIV, 0, 0, 4, 1)
    case.box(PSD, 2, -0.3, 4.3, 1.3)
    cases.append(case)

    return cases


def wide_space_cases():
    cases = []

    # a 0.5 um line beside a 0.16 um line
    for name, gap, run in (("m1_space_021", 0.21, 2), ("m1_space_023", 0.23, 2), ("m1_short_run", 0.21, 0.8),
                           ("m1_run_100", 0.21, 1.0)):
        cases.append(metal_case(name, METAL1, [(0, 0, 2, 0.5), (0, 0.5 + gap, run, 0.66 + gap)]))

    cases.append(metal_case("m1_both_wide", METAL1, [(0, 0, 2, 0.5), (0, 0.71, 2, 1.21)]))
    cases.append(metal_case("m1_width_030", METAL1, [(0, 0, 2, 0.3), (0, 0.51, 2, 0.67)]))
    cases.append(metal_case("m1_notch", METAL1, [(0, 0, 0.5, 2.5), (0.71, 0, 1.21, 2.5), (0, 2, 1.21, 2.5)]))

    # a 0.16 um line between two 12 um lines, 0.18 um from each
    cases.append(metal_case("m1_shielded", METAL1, [(0, 0, 12, 12), (0, 12.18, 12, 12.34), (0, 12.52, 12, 24.52)]))
    cases.append(metal_case("m1_both_rules", METAL1, [(0, 0, 12, 12), (0, 12.21, 12, 24.21)]))

    for name, layer, gap in (("m2_space_023", METAL2, 0.23), ("m2_space_025", METAL2, 0.25),
                             ("m4_space_023", METAL4, 0.23), ("m5_space_023", METAL5, 0.23)):
        cases.append(metal_case(name, layer, [(0, 0, 2, 0.5), (0, 0.5 + gap, 2, 0.7 + gap)]))

    for name, gap, width, run in (("m3_wide_050", 0.5, 12, 12), ("m3_wide_070", 0.7, 12, 12),
                                  ("m3_run_9", 0.5, 12, 9), ("m3_width_10", 0.5, 10, 12)):
        cases.append(metal_case(name, METAL3, [(0, 0, run, width), (0, width + gap, run, 2 * width + gap)]))

    for name, gap, run in (("tm2_space_4", 4, 60), ("tm2_space_6", 6, 60), ("tm2_short_run", 4, 40)):
        cases.append(metal_case(name, TOPMETAL2, [(0, 0, run, 6), (0, 6 + gap, run, 12 + gap)]))

    return cases


def hierarchy_cases():
    # two levels below the top: a leaf with an N+ square and a 0.5 um Metal1 line, placed
    # twice 0.71 um apart in a pair, which the top places beside a tie 24 um away
    case = Case("hier_pair")
    leaf = case.layout.create_cell("leaf")
    leaf.shapes(case.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    leaf.shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 2, 2, 2.5))
    pair = case.layout.create_cell("pair")
    for offset in (0, 0.71):
        pair.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(0, offset)))
    case.cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(0, 0)))
    case.tie(25, 0, 26, 1)
    return [case]


def faulty_cases():
    cases = []

    case = Case("no_activ")
    case.box(METAL1, 0, 0, 2, 0.5)
    cases.append(case)

    case = Case("two_tops")
    case.nplus(0, 0, 2, 2)
    case.layout.create_cell("second_top")
    cases.append(case)

    case = Case("no_top")
    case.layout.delete_cell(case.cell.cell_index())
    cases.append(case)

    return cases


def write_cases(folder):
    """Write every case as FOLDER/NAME.gds and return the names of the valid and the faulty ones."""
    folder = Path(folder).resolve()
    if folder == ROOT or ROOT in folder.parents:
        raise ValueError(f"{folder} lies inside the checkout, where no GDS is kept")
    folder.mkdir(parents=True, exist_ok=True)

    valid = latch_up_cases() + wide_space_cases() + hierarchy_cases()
    faulty = faulty_cases()
    for case in valid + faulty:
        case.write(folder)
    return [case.name for case in valid], [case.name for case in faulty]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit_rules_cases.py FOLDER")
    try:
        valid, faulty = write_cases(sys.argv[1])
    except (ValueError, OSError) as error:
        sys.exit(f"kit_rules_cases: {error}")
    print(f"{len(valid)} cases and {len(faulty)} faulty layouts in {sys.argv[1]}")
