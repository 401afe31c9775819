#!/usr/bin/env python3
"""Draw the datasheet's typical curves into doc/plots/, with their captions in doc/plots/plots.rst.

Generated output of runs at tt on the extracted leaves (make datasheet-plots), not run in CI:
    python3 doc/datasheet_plots.py
"""
import datetime
import re
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import kit  # noqa: E402

sys.path.insert(0, str(kit.ROOT))
from measure import loop, rawfile  # noqa: E402

CONFIG = "signoff/laurel_rail.toml"
BENCHES = ("loop", "ugf_range", "noise", "step", "offset")
DRAWN_LEAVES = ("lr_input", "lr_summing", "lr_classab", "lr_output")
WORK = kit.ROOT / "build/doc/datasheet"
PLOTS = kit.ROOT / "doc/plots"
JOBS = 3
SAMPLES = 50
VDD = kit.CORNERS["tt"][1]
COMMON_MODES = (("0.2 V", "0.2"), ("mid-supply", "vdd/2"), ("vdd - 0.2 V", "vdd-0.2"))
INPUTS = ("cells", "layout", "measure", "benches", "signoff/laurel_rail.toml", "signoff/laurel_rail.limits.toml")

# the ugf_range bench sweeps this many common modes evenly from 0.2 V to vdd - 0.2 V
UGF_POINTS = 57

NOISE_SWEEP = "dec 20 10 100meg"
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+) tt((?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2,
                     "figure.figsize": (6.4, 4.0), "figure.dpi": 100, "savefig.dpi": 100})


def run(command):
    result = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"datasheet_plots: {' '.join(command)} exited with {result.returncode}\n"
                 f"{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def simulate():
    """Run the benches in signoff and return their printed figures as {(bench, where): {name: value}}."""
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt", "-j", str(JOBS), "--out",
               str((WORK / "sim").relative_to(kit.ROOT))]
    stdout = run(command)
    if not re.search(r"^Not a sign-off\. Schematic of lr_bias; runs in \S+$", stdout, re.M):
        sys.exit("datasheet_plots: signoff sim did not report the extracted leaves with the schematic of lr_bias")
    figures = {}
    for line in stdout.splitlines():
        if match := FIGURE_LINE.match(line):
            pairs = dict(item.split("=", 1) for item in match[3].split(", "))
            figures[(match[1], match[2].strip())] = {name: float(value) for name, value in pairs.items()}
    return " ".join(command[:-2]), figures


def extract():
    folder = WORK / "extracted"
    command = ["signoff", "extract", CONFIG, *DRAWN_LEAVES, "--out", str((WORK / "extract").relative_to(kit.ROOT)),
               "--to", str(folder.relative_to(kit.ROOT))]
    run(command)
    leaves = {cell: folder / f"{cell}.spice" for cell in DRAWN_LEAVES}
    missing = [cell for cell, path in leaves.items() if not path.is_file()]
    if missing:
        sys.exit(f"datasheet_plots: signoff extract left no netlist of {', '.join(missing)}")
    return " ".join(command[:-4]), leaves


def run_folder(bench, expression=None, sample=None):
    name = "tt" if expression is None else f"tt_vicm_{expression.replace('/', '_')}"
    if sample is not None:
        name += f"_sample_{sample}"
    folder = WORK / "sim/spec" / bench / name
    if not folder.is_dir():
        sys.exit(f"datasheet_plots: signoff sim left no folder {folder.relative_to(kit.ROOT)}")
    return folder


def noise_spectrum(leaves):
    """Run the noise bench's deck on the extracted leaves with its one frequency widened to a sweep."""
    raw = WORK / "noise_spectrum.raw"
    raw.unlink(missing_ok=True)
    control = "\n".join([".control", f"noise v(out) vin {NOISE_SWEEP}", "setplot noise1",
                         f"write {raw} inoise_spectrum", ".endc"])
    text, count = CONTROL.subn(lambda _: control, (kit.ROOT / "benches/noise.sp").read_text())
    if count != 1:
        sys.exit(f"datasheet_plots: benches/noise.sp has {count} control sections, one expected")
    with open(kit.ROOT / CONFIG, "rb") as handle:
        options = tomllib.load(handle)["spice"]["options"]
    body = []
    for line in text.splitlines()[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if line.strip().lower() == ".end" or (include and include[1].startswith("cells/")):
            continue
        body.append(f".include {kit.ROOT / include[1]}" if include else line)
    kit.run(["laurel-rail input noise spectrum"] + kit.header("tt", leaves) + [f".option {options}"] + body)
    plot = rawfile.read_raw(raw)[0]
    return plot["frequency"].real, np.abs(plot["inoise_spectrum"])


def loop_plot(figures):
    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True)
    for label, expression in COMMON_MODES:
        plot = rawfile.read_raw(run_folder("loop", expression) / "loop.raw")[0]
        frequency, gain = plot["frequency"].real, plot["loop_gain"]
        values = figures[("loop", f"vicm={expression}")]
        text = f"{label}: {values['ugf_mhz']:.1f} MHz, {values['pm_deg']:.0f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=text)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-270, 10)
    phase.set_yticks([-270, -180, -90, 0])
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(frequency[0], frequency[-1])
    return fig


def ugf_plot():
    plots = [plot for plot in rawfile.read_raw(run_folder("ugf_range") / "ugf_range.raw") if "loop_gain" in plot]
    if len(plots) != UGF_POINTS:
        sys.exit(f"datasheet_plots: ugf_range.raw holds {len(plots)} sweeps, {UGF_POINTS} expected")
    vicm = np.linspace(0.2, VDD - 0.2, UGF_POINTS)
    ugf = np.array([loop.loop_figures(plot["frequency"].real, plot["loop_gain"])["ugf_hz"] for plot in plots]) / 1e6
    fig, axes = plt.subplots()
    axes.plot(vicm, ugf, marker=".", markersize=4)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("unity-gain frequency (MHz)")
    axes.set_xlim(0, VDD)
    axes.set_ylim(0, ugf.max() * 1.15)
    return fig, ugf


def noise_plot(frequency, density, at_100k):
    fig, axes = plt.subplots()
    axes.loglog(frequency, density * 1e9)
    axes.plot([1e5], [at_100k], "o", color="black", markersize=4)
    axes.annotate(f"{at_100k:.1f} nV/rtHz at 100 kHz", (1e5, at_100k), textcoords="offset points", xytext=(6, 10))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", alpha=0.3)
    return fig


def edge_windows(time, source):
    # the pwl corners are samples, so each edge starts at the last sample still on the old level
    low, high = source.min(), source.max()
    rise = int(np.flatnonzero(source > low + 1e-6)[0]) - 1
    fall = rise + int(np.flatnonzero(source[rise:] > high - 1e-6)[0])
    fall += int(np.flatnonzero(source[fall:] < high - 1e-6)[0]) - 1
    return (rise, fall), (fall, time.size - 1)


def step_plot(figures):
    plot = rawfile.read_raw(run_folder("step") / "step.raw")[0]
    time, source, out = plot["time"].real, plot["v(src)"].real, plot["v(out)"].real
    values = figures[("step", "")]
    rise, fall = edge_windows(time, source)
    fig, axes = plt.subplots(2, 2, sharex=True, sharey="row")
    for column, (name, (first, last), settle) in enumerate(
            (("rising", rise, values["settle_rise_us"]), ("falling", fall, values["settle_fall_us"]))):
        start = time[first]
        window = slice(max(first - 50, 0), last + 1)
        shifted = (time[window] - start) * 1e6
        final = out[last]
        axes[0, column].plot(shifted, source[window], label="input", color="gray")
        axes[0, column].plot(shifted, out[window], label="output")
        axes[0, column].set_title(f"{name} edge, {settle * 1e3:.0f} ns to 0.1 %")
        axes[1, column].plot(shifted, (out[window] - final) * 1e3)
        for level in (-1, 1):
            axes[1, column].axhline(level, color="black", linewidth=0.6, linestyle="--")
        axes[1, column].axvline(settle, color="black", linewidth=0.6)
        axes[1, column].set_xlabel("time from the input edge (us)")
    axes[0, 0].set_ylabel("voltage (V)")
    axes[0, 0].legend(loc="center right")
    axes[1, 0].set_ylabel("output error (mV)")
    axes[1, 0].set_ylim(-5, 5)
    axes[0, 0].set_xlim(-0.05, 0.6)
    return fig


def offsets():
    samples = {}
    for label, expression in COMMON_MODES:
        values = []
        for sample in range(1, SAMPLES + 1):
            folder = run_folder("offset", expression, sample)
            if not re.search(rf"^\.option seed={sample}\b", (folder / "run.sp").read_text(), re.M):
                sys.exit(f"datasheet_plots: the deck of sample {sample} at vicm={expression} is not at seed {sample}")
            log = (folder / "run.log").read_text()
            found = re.findall(r"^vos_mv = (\S+)$", log, re.M)
            if len(found) != 1:
                sys.exit(f"datasheet_plots: sample {sample} at vicm={expression} printed {len(found)} offsets")
            values.append(float(found[0]))
        samples[label] = np.array(values)
    return samples


def offset_plot(samples):
    fig, axes = plt.subplots(1, len(samples), sharex=True, sharey=True)
    reach = np.ceil(max(np.abs(values).max() for values in samples.values()) * 2) / 2
    bins = np.arange(-reach, reach + 0.25, 0.25)
    for panel, (label, values) in zip(axes, samples.items()):
        panel.hist(values, bins=bins, edgecolor="white", linewidth=0.5)
        panel.set_title(f"{label}, sigma {np.std(values, ddof=1):.2f} mV")
        panel.set_xlabel("input offset (mV)")
    axes[0].set_ylabel(f"samples of {SAMPLES}")
    return fig


def save(fig, name):
    fig.tight_layout()
    fig.savefig(PLOTS / name, metadata={"Software": None})
    plt.close(fig)


def figure(name, caption):
    # a command in double backquotes stays on one line
    caption = re.sub(r"``.*?``", lambda match: match[0].replace(" ", "\u00a0"), caption)
    lines = textwrap.wrap(caption, width=112, break_on_hyphens=False)
    return [f".. figure:: plots/{name}", ""] + ["   " + line.replace("\u00a0", " ") for line in lines] + [""]


def main():
    if not all((kit.ROOT / "build/gds" / f"{cell}.gds").is_file() for cell in DRAWN_LEAVES):
        sys.exit("datasheet_plots: build/gds lacks the drawn leaves; run make gds first")
    commit = kit.git("rev-parse", "--short", "HEAD").strip()
    changes = [line[3:] for line in kit.git("status", "--porcelain", "--untracked-files=no", "--", *INPUTS).splitlines()]
    signoff, ngspice = kit.versions()
    date = datetime.date.today().isoformat()
    PLOTS.mkdir(parents=True, exist_ok=True)

    # runs
    sim_command, figures = simulate()
    extract_command, leaves = extract()
    frequency, density = noise_spectrum(leaves)
    at_100k = float(np.exp(np.interp(np.log(1e5), np.log(frequency), np.log(density)))) * 1e9
    printed = figures[("noise", "")]["en_nv"]
    if abs(at_100k / printed - 1) > 0.01:
        sys.exit(f"datasheet_plots: the spectrum gives {at_100k:.4g} nV/rtHz at 100 kHz and the noise bench "
                 f"{printed:.4g}")

    # plots
    save(loop_plot(figures), "loop_gain.png")
    fig, ugf = ugf_plot()
    save(fig, "ugf_range.png")
    save(noise_plot(frequency, density, at_100k), "noise.png")
    save(step_plot(figures), "step.png")
    samples = offsets()
    save(offset_plot(samples), "offset.png")

    # captions
    changed = f", with uncommitted changes to {', '.join(changes)}" if changes else ""
    where = (f"on commit {commit}{changed} ({date}, {signoff}, {ngspice}) at tt (3.3 V, 27 C), with the extracted "
             "leaves of the drawn core and the schematic of lr_bias")
    run = f"Run: ``{sim_command}`` {where}."
    loops = [figures[("loop", f"vicm={expression}")] for _, expression in COMMON_MODES]
    step = figures[("step", "")]
    spread = figures[("ugf_range", "")]["spread_pct"]
    out = [".. Generated by doc/datasheet_plots.py (make datasheet-plots). Do not edit by hand.",
           ".. Image paths are relative to doc/, where the datasheet includes this file.", ""]
    out += figure("loop_gain.png", (
        "Loop gain of the unity-gain follower with 5 kOhm and 50 pF to mid-supply, at input common modes of 0.2 V, "
        "mid-supply and vdd - 0.2 V. The loop is broken at the inverting input for AC and closed for DC. "
        f"The open-loop gain is {loops[0]['gain_db']:.1f} dB at 0.2 V, {loops[1]['gain_db']:.1f} dB at mid-supply "
        f"and {loops[2]['gain_db']:.1f} dB at vdd - 0.2 V, and the legend gives the unity-gain frequency and phase "
        "margin. " + run))
    out += figure("ugf_range.png", (
        f"Unity-gain frequency of the same loop at {UGF_POINTS} input common modes from 0.2 V to vdd - 0.2 V. It "
        f"spans {ugf.min():.1f} MHz to {ugf.max():.1f} MHz, a variation of {spread:.1f} %. " + run))
    out += figure("noise.png", (
        "Input-referred noise density of the unity-gain follower with its input at mid-supply through a noiseless "
        "1 kOhm source. Run: the deck of the noise bench with its single frequency replaced by a sweep from 10 Hz "
        f"to 100 MHz, run by doc/datasheet_plots.py through doc/kit.py on the leaves from ``{extract_command}`` "
        f"{where}. The point at 100 kHz agrees within 1 % with the noise bench in ``{sim_command}`` "
        f"({printed:.2f} nV/rtHz)."))
    out += figure("step.png", (
        "Unity-gain follower with 5 kOhm and 50 pF to mid-supply, driven through 1 kOhm by a 1 V step about "
        "mid-supply with 10 ns edges. The lower panels show the output less its final value, with the 0.1 % band "
        f"dashed. Slew rate is {step['slew_v_us']:.1f} V/us on the slower edge. " + run))
    out += figure("offset.png", (
        f"Input offset of the unity-gain follower with 5 kOhm and 50 pF to mid-supply, {SAMPLES} mismatch samples "
        f"at each input common mode, from the kit's mismatch sections with seeds 1 to {SAMPLES}, one a sample. " + run))
    (PLOTS / "plots.rst").write_text("\n".join(out).rstrip() + "\n")


if __name__ == "__main__":
    main()
