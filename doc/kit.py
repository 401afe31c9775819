"""Plain ngspice runs of the laurel-rail schematic for the documentation scripts."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ("lr_input", "lr_summing", "lr_classab", "lr_output", "lr_bias", "lr_core", "lr_amp")

# the corners of the locked limits file: process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 3.3, 27, "typ"),
    "ss_cold": ("ss", 3.0, -40, "wcs"),
    "ss_hot": ("ss", 3.0, 125, "wcs"),
    "ff_hot": ("ff", 3.6, 125, "bcs"),
    "ff_cold": ("ff", 3.0, -40, "bcs"),
}


def header(corner, cells=None):
    """Model and cell lines for one corner; cells maps a cell name to a replacement file."""
    process, vdd, temp, passives = CORNERS[corner]
    lines = [
        f".lib {KIT}/models/cornerMOShv.lib mos_{process}",
        f".lib {KIT}/models/cornerCAP.lib cap_{passives}",
        f".lib {KIT}/models/cornerRES.lib res_{passives}",
    ]
    cells = cells or {}
    lines += [f".include {cells.get(cell, ROOT / 'cells' / (cell + '.spice'))}" for cell in CELLS]
    lines += [f".param vdd={vdd}", f".temp {temp}"]
    return lines


def run(deck_lines, timeout=600):
    """Run one deck in a folder of its own and return ngspice's standard output."""
    with tempfile.TemporaryDirectory() as work:
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {KIT}/osdi/{lib}.osdi" for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        Path(work, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(work, "deck.sp").write_text("\n".join(deck_lines) + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def versions():
    """signoff's and ngspice's version lines, for the records."""
    signoff = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True).stdout.strip()
    match = re.search(r"ngspice-(\S+)", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    if not match:
        raise RuntimeError("ngspice -v printed no version")
    return signoff, f"ngspice {match[1]}"
