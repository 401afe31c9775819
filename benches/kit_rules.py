"""Counts LU.b and wide-line space violations in the drawn GDS of the named cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.kit_rules import count_violations  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="kit_rules", description="Each cell is read from GDS_DIR/CELL.gds.")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build" / "gds",
                        help="folder of the GDS files, build/gds by default (tests give their own cases)")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist that must define every cell, $SIGNOFF_NETLIST under signoff")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args()

    # the netlist that signoff extracted from the same GDS must hold each cell, so the counts are of this layout
    if arguments.netlist is not None:
        try:
            defined = set(re.findall(r"^\.subckt\s+(\S+)", arguments.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        except OSError as error:
            sys.exit(f"kit_rules: {error}")
        absent = [cell for cell in arguments.cells if cell not in defined]
        if absent:
            sys.exit(f"kit_rules: {arguments.netlist} defines no {', '.join(absent)}")

    repeated = sorted({cell for cell in arguments.cells if arguments.cells.count(cell) > 1})
    if repeated:
        sys.exit(f"kit_rules: cell named twice: {', '.join(repeated)}")

    # every cell is measured before anything is printed, so a failure leaves no partial sum
    counts = {}
    failures = []
    for cell in arguments.cells:
        try:
            counts[cell] = count_violations(arguments.gds_dir / f"{cell}.gds")
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        sys.exit("kit_rules: " + "\nkit_rules: ".join(failures))

    # places go to stderr, so stdout holds only figures
    for cell, found in counts.items():
        for rule, x, y in found.markers:
            print(f"{cell}: {rule} at ({x:.3f}, {y:.3f}) um", file=sys.stderr)

    print(f"lu_b_violations = {sum(found.lu_b for found in counts.values())}")
    print(f"wide_space_violations = {sum(found.wide_space_total for found in counts.values())}")
    for cell, found in counts.items():
        print(f"{cell}_lu_b = {found.lu_b}")
        print(f"{cell}_wide_space = {found.wide_space_total}")


if __name__ == "__main__":
    main()
