import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, netlist, runlog  # noqa: E402

# source names may hold spaces ("body thermal noise")
LINE = re.compile(r"^(.+?) = (\S+)$")


def read_densities(path):
    densities = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        value = float(text)
        if not math.isfinite(value) or value < 0:
            sys.exit(f"{path.name}: {name} = {text}, not a noise density")
        densities[name.lower()] = value
    return densities


def device_totals(densities):
    # a device's total density is the vector that its own sources extend with _name
    names = [name for name in densities if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            totals[name[len("onoise_"):]] = densities[name]
    return totals


def place(device):
    # kit devices are named like n.xdut.xcore.xin.xn1.nsg13_hv_nmos
    parts = device.split(".")
    if len(parts) < 6 or parts[1:3] != ["xdut", "xcore"]:
        return None, None
    return parts[3], parts[4]


def input_pair_names(cells):
    names = set()
    for model in netlist.MOS_MODELS:
        for gate in ("inp", "inn"):
            names.update(device.name for device in netlist.kit_devices(cells, "lr_input", model, gate=gate))
    if not names:
        raise MeasureError("lr_input has no device with its gate on inp or inn")
    return sorted(names)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runlog.require_true_operating_point(run_dir / "run.log")
    except MeasureError as error:
        sys.exit(str(error))
    densities = read_densities(run_dir / "noise_sources.txt")
    if "onoise_spectrum" not in densities:
        sys.exit("noise_sources.txt holds no onoise_spectrum")
    total = densities["onoise_spectrum"] ** 2
    totals = device_totals(densities)

    # the device totals must make up the whole output noise
    listed = sum(value ** 2 for value in totals.values())
    if not math.isclose(listed, total, rel_tol=0.01):
        sys.exit(f"device densities add up to {math.sqrt(listed):.4g} V/rtHz, the output to {math.sqrt(total):.4g}")

    # the pair devices are found by their gates in the netlist that was simulated, drawn or not
    try:
        pair_names = input_pair_names(run_dir / "cells.spice")
    except (MeasureError, OSError) as error:
        sys.exit(f"cells.spice: {error}")
    pairs = [device for device in totals if place(device) in [("xin", name) for name in pair_names]]
    summing = [device for device in totals if place(device)[0] == "xsum"]
    if len(pairs) != len(pair_names) or not summing:
        sys.exit(f"found {len(pairs)} of {len(pair_names)} input pair devices and {len(summing)} summing devices")

    pairs_power = sum(totals[device] ** 2 for device in pairs)
    summing_power = sum(totals[device] ** 2 for device in summing)
    print(f"pairs_pct = {pairs_power / total * 100:.4g}")
    print(f"summing_pct = {summing_power / total * 100:.4g}")


if __name__ == "__main__":
    main()
