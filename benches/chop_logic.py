import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from command import BenchFailure  # noqa: E402

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parent.parent)
TOP = "lr_chop_clock"
RTL = "logic/lr_chop_clock.sv"
BENCH_SOURCES = (RTL, "logic/lr_chop_clock_model.sv", "logic/lr_chop_clock_tb.sv")
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BENCH_COUNTS = ("cycles", "failures", "unknowns", "uncovered")
YOSYS_LATCHES = re.compile(r"^\$(dlatch|adlatch|sr$|_DLATCH|_SR_)")


def run(command, folder, log):
    """Run one tool, keeping its output in a log, and fail on a non-zero exit."""
    if shutil.which(command[0]) is None:
        raise BenchFailure(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailure(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def count(text, name, source):
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchFailure(f"{source}: {len(values)} '{name} = ' lines, one expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchFailure(f"{source}: {name} = {values[0]} is not a count")
    return int(values[0])


def simulate(folder):
    run(["iverilog", "-g2012", "-s", f"{TOP}_tb", "-o", "chop_logic.vvp"] + [str(ROOT / path) for path in BENCH_SOURCES],
        folder, "iverilog.log")
    text = run(["vvp", "-n", "chop_logic.vvp"], folder, "vvp.log")
    counts = {name: count(text, name, "vvp.log") for name in BENCH_COUNTS}
    if counts["cycles"] == 0:
        raise BenchFailure("the testbench checked no cycle")
    # an uncovered case means the stimulus went wrong, not the design
    if counts["uncovered"] != 0:
        raise BenchFailure(f"the testbench left {counts['uncovered']} cases uncovered, see vvp.log")
    return counts


def sequential_cells(liberty):
    flops, latches = set(), set()
    cell = None
    for line in liberty.read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell = match.group(1)
        elif cell and re.match(r"\s*ff\s*\(", line):
            flops.add(cell)
        elif cell and re.match(r"\s*latch\s*\(", line):
            latches.add(cell)
    if not flops or not latches:
        raise BenchFailure(f"{liberty} gave {len(flops)} flip-flop and {len(latches)} latch cells")
    return flops, latches


def synthesise(folder):
    if not os.environ.get("PDK_ROOT"):
        raise BenchFailure("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    if not liberty.is_file():
        raise BenchFailure(f"{liberty} is missing")
    flops, latch_cells = sequential_cells(liberty)

    script = folder / "chop_logic.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {ROOT / RTL}",
        f"synth -top {TOP}",
        "tee -q -o loops.log scc",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        "write_json chop_logic.json",
    ]) + "\n")
    run(["yosys", "-s", script.name], folder, "yosys.log")

    module = json.loads((folder / "chop_logic.json").read_text())["modules"].get(TOP)
    if module is None:
        raise BenchFailure(f"chop_logic.json holds no module {TOP}")
    cells = module["cells"].values()
    latches = [cell for cell in cells if cell["type"] in latch_cells or YOSYS_LATCHES.match(cell["type"])]
    # read_slang turns an incomplete always_comb into a logic loop rather than a $dlatch, and the loop is
    # hidden once mapped, so loops before mapping count as latches
    loops = re.findall(r"^Found (\d+) SCCs\.$", (folder / "loops.log").read_text(), re.MULTILINE)
    if len(loops) != 1:
        raise BenchFailure(f"loops.log has {len(loops)} totals of logic loops, one expected")
    unmapped = sorted({cell["type"] for cell in cells if cell["type"].startswith("$")} - {cell["type"] for cell in latches})
    if unmapped:
        raise BenchFailure(f"synthesis left unmapped cells: {', '.join(unmapped)}")

    # chop must come straight from a flip-flop's output, so that it cannot glitch
    chop = set(module["ports"]["chop"]["bits"])
    drivers = [cell["type"] for cell in cells for pin, bits in cell["connections"].items()
               if cell.get("port_directions", {}).get(pin) == "output" and chop & set(bits)]
    if len(drivers) != 1 or drivers[0] not in flops:
        raise BenchFailure(f"chop is driven by {', '.join(drivers) or 'nothing'}, not by one flip-flop")
    return len(latches) + int(loops[0]), len(cells)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchFailure("SIGNOFF_DIR is not set, so this runs only under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    counts = simulate(folder)
    latches, cells = synthesise(folder)
    print(f"failures = {counts['failures']}")
    print(f"unknowns = {counts['unknowns']}")
    print(f"cycles = {counts['cycles']}")
    print(f"latches = {latches}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, OSError, ValueError, KeyError) as error:
        sys.exit(f"chop_logic: {error}")
