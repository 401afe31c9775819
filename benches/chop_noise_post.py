import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise_post  # noqa: E402
from measure import MeasureError, chop, chopnoise, netlist, rawfile, runlog  # noqa: E402
from noise_post import place  # noqa: E402

FCHOP = re.compile(r"^fchop_hz = (\S+)$")
PLOT = "noise spectral density curves"
FREQUENCIES = (("10", 10.0), ("100k", 100e3))
OVERLAP_RAW = "chop_overlap.raw"


def chop_frequency(log):
    found = [match.group(1) for line in log.read_text(errors="replace").splitlines()
             if (match := FCHOP.match(line.strip()))]
    if len(found) != 1:
        raise MeasureError(f"{log.name} holds {len(found)} lines 'fchop_hz = number', exactly one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log.name}: fchop_hz = {found[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{log.name}: fchop_hz = {found[0]} is not a chop frequency")
    return value


def read_noise(path):
    # psp lists its flicker source twice, the first one at zero, and read_raw refuses a repeated
    # name, so every repeat is renamed NAME#2 and so on in a copy before reading
    data = path.read_bytes()
    renamed = unique_names(data)
    if renamed == data:
        return rawfile.read_raw(path)
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / path.name
        copy.write_bytes(renamed)
        return rawfile.read_raw(copy)


def unique_names(data):
    ends = [index for index in (data.find(b"\nBinary:\n"), data.find(b"\nValues:\n")) if index >= 0]
    start = data.find(b"\nVariables:\n")
    if not ends or start < 0 or start > min(ends):
        return data
    end = min(ends)
    lines = data[start + len(b"\nVariables:\n"):end].split(b"\n")

    # fields are tab-separated, and the kit's resistors name their sources with spaces ("body 1/f noise")
    seen = {}
    for index, line in enumerate(lines):
        fields = line.split(b"\t")
        if len(fields) < 4 or not fields[1].strip().isdigit():
            continue
        name = fields[2].replace(b" ", b"_")
        seen[name.lower()] = seen.get(name.lower(), 0) + 1
        if seen[name.lower()] > 1:
            name += b"#%d" % seen[name.lower()]
        fields[2] = name
        lines[index] = b"\t".join(fields)
    return data[:start + len(b"\nVariables:\n")] + b"\n".join(lines) + data[end:]


def real_vector(plot, name):
    if name not in plot:
        raise MeasureError(f"chop_noise.raw has no vector {name}")
    vector = np.asarray(plot[name])
    if vector.dtype.kind != "f":
        raise MeasureError(f"{name} is not real, so the plot is not a noise density")
    if not np.all(np.isfinite(vector)) or np.any(vector < 0):
        raise MeasureError(f"{name} holds nan, inf or a negative value, so it is not a noise density")
    return vector


def device_totals(plot):
    return {device: real_vector(plot, "onoise_" + device) for device in noise_post.device_totals(plot.vectors)}


def cascode_names(cells):
    """The summing cascodes by name, each with the fold node that its source reaches in phase a."""
    nodes = {sources[0]: node for node, sources in chop.FOLD_NODES.items()}
    names = {}
    for model in netlist.MOS_MODELS:
        for gate in ("vbcp", "vbcn"):
            for device in netlist.kit_devices(cells, "lr_summing", model, gate=gate):
                ends = [net for net in (device.nodes[0], device.nodes[2]) if net in nodes]
                if len(ends) != 1:
                    raise MeasureError(f"cascode {device.name} of lr_summing has {len(ends)} ends on "
                                       f"{', '.join(nodes)}, one expected")
                names[device.name] = nodes[ends[0]]
    if not names:
        raise MeasureError("lr_summing has no device with its gate on vbcp or vbcn")
    return names


def shares(plot, cascodes):
    freq = real_vector(plot, plot.scale)
    input_density = real_vector(plot, "inoise_spectrum")
    output_density = real_vector(plot, "onoise_spectrum")
    totals = device_totals(plot)
    if not totals:
        raise MeasureError("chop_noise.raw holds no device densities")
    if np.any(input_density == 0) or np.any(output_density == 0):
        raise MeasureError("the input or output density is zero, so the gain to the output is unknown")

    # the device totals must make up the whole output noise at every frequency
    listed = sum(total ** 2 for total in totals.values())
    error = np.abs(listed / output_density ** 2 - 1)
    if np.any(error > 0.01):
        worst = int(np.argmax(error))
        raise MeasureError(f"device densities add up to {math.sqrt(listed[worst]):.4g} V/rtHz at {freq[worst]:.4g} Hz, "
                           f"the output to {output_density[worst]:.4g}")

    # the cascodes are found by their gates in the netlist that was simulated, drawn or not
    places = {device: place(device) for device in totals}
    missing = sorted(name for name in cascodes if ("xsum", name) not in places.values())
    if missing:
        raise MeasureError(f"cascodes {', '.join(missing)} of cells.spice have no noise density under xdut.xcore.xsum")
    inputs = {device for device, (block, _) in places.items() if block == "xin"}
    summing = {device for device, (block, name) in places.items() if block == "xsum" and name not in cascodes}
    if not inputs or not summing:
        raise MeasureError(f"found {len(inputs)} modulated devices under xdut.xcore.xin and {len(summing)} under "
                           "xdut.xcore.xsum, at least one each expected")

    # each device is referred to the input by the gain at each frequency
    gain = output_density / input_density
    referred = {device: (total / gain) ** 2 for device, total in totals.items()}
    modulated = sum(referred[device] for device in sorted(inputs | summing))
    unmodulated = sum(referred[device] for device in sorted(set(referred) - inputs - summing))
    cascode_shares = {device: referred[device] for device, (block, name) in places.items()
                      if block == "xsum" and name in cascodes}
    return freq, modulated, unmodulated, input_density ** 2, cascode_shares


def overlap_ratios(run_dir, fchop):
    """g_ov / g_f of each fold node, from the run's own transient and forced sweeps at its chop period."""
    text = (run_dir / "run.sp").read_text() + "\n" + (run_dir / "cells.spice").read_text()
    switches = chop.fold_switches(chop.variant_devices(text))
    plots = rawfile.read_raw(run_dir / OVERLAP_RAW)
    if len(plots) != 1:
        raise MeasureError(f"{OVERLAP_RAW} holds {len(plots)} plots, one expected")
    plot = plots[0]
    gates = {gate for pair in switches.values() for gate, _ in pair}
    missing = sorted(gate for gate in gates if f"v({gate})" not in plot)
    if "time" not in plot or missing:
        raise MeasureError(f"{OVERLAP_RAW} holds no time or no waveform of {', '.join(missing)}")
    times = chop.overlap_times(plot["time"].real, {gate: plot[f"v({gate})"].real for gate in gates}, switches)

    sweeps = chop.fold_sweeps(run_dir)
    ratios = {}
    for node in chop.FOLD_NODES:
        found = chop.fold_node(node, sweeps, times[node], 1 / fchop)
        if not found.static > 0:
            raise MeasureError(f"the static conductance of {node} is {found.static:.4g} S, not above zero")
        ratios[node] = found.overlap / found.static
    return ratios


def overlap_density(freq, cascode_shares, cascodes, ratios, at):
    """The cascodes' share at frequency at, each scaled in power by the square of its fold node's g_ov / g_f."""
    return sum(chopnoise.density_at(freq, share, at) * ratios[cascodes[place(device)[1]]] ** 2
               for device, share in sorted(cascode_shares.items()))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = run_dir / "run.log"
        runlog.require_follower_operating_point(log, runlog.printed_figure(log, "op_error_mv"))
        fchop = chop_frequency(run_dir / "run.log")
        cascodes = cascode_names(run_dir / "cells.spice")
        plots = read_noise(run_dir / "chop_noise.raw")
        if len(plots) != 1:
            raise MeasureError(f"chop_noise.raw holds {len(plots)} plots, one expected")
        if plots[0].name.lower() != PLOT:
            raise MeasureError(f"chop_noise.raw holds the plot '{plots[0].name}', not the noise densities")
        freq, modulated, unmodulated, unchopped, cascode_shares = shares(plots[0], cascodes)
        ratios = overlap_ratios(run_dir, fchop)

        # the overlap's share acts alike in both phases, so it is added unfolded, and the static-phase .noise
        # cannot see it
        figures = {}
        for label, frequency in FREQUENCIES:
            folded = chopnoise.folded_density(freq, modulated, fchop, frequency)
            unfolded = chopnoise.density_at(freq, unmodulated, frequency)
            overlap = overlap_density(freq, cascode_shares, cascodes, ratios, frequency)
            figures[f"en{label}_nv"] = math.sqrt(folded + unfolded + overlap)
            figures[f"folded{label}_nv"] = math.sqrt(folded)
            figures[f"unfolded{label}_nv"] = math.sqrt(unfolded)
            figures[f"en{label}_overlap_nv"] = math.sqrt(overlap)
        figures["unchopped10_nv"] = math.sqrt(chopnoise.density_at(freq, unchopped, 10.0))
    except (MeasureError, rawfile.RawFileError, KeyError, OSError) as error:
        sys.exit(str(error))

    for name, value in figures.items():
        print(f"{name} = {value * 1e9:.4g}")


if __name__ == "__main__":
    main()
