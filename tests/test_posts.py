import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from closed_form import two_pole_ugf_pm
from measure.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "cases" / "posts"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FALLBACK_LOG = CLEAN_LOG.replace("completed", "failed") + "Note: Transient op started\nNote: Transient op finished successfully\n"

OUTPUTS = {
    "step.cir": ("step_rise_slow.raw", "step_fall_slow.raw", "step_reversed.raw", "step_double.raw",
                 "step_flat.raw"),
    "loop.cir": ("loop.raw", "loop_inverted.raw"),
    "loop_three.cir": ("loop_three.raw",),
    "ugf_range.cir": ("ugf_range.raw",),
    "track.cir": ("track_rising.raw", "track_falling.raw", "track_no_ctrl.raw"),
    "noise.cir": ("noise_sources.txt",),
}


@pytest.fixture(scope="session")
def posts(tmp_path_factory):
    # ngspice exits with 0 after a failed control command, so every output is checked by name
    folder = tmp_path_factory.mktemp("posts")
    for deck, outputs in OUTPUTS.items():
        shutil.copy(DECKS / deck, folder)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, check=False)
        missing = [name for name in outputs if not (folder / name).is_file()]
        if result.returncode != 0 or missing:
            pytest.fail(f"{deck} did not write {', '.join(missing) or 'its files'}:\n{result.stdout}\n{result.stderr}")
    return folder


# running the scripts

def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / f"{bench}_post.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def figures_of(bench, folder):
    result, figures = run_post(bench, folder)
    assert result.returncode == 0, result.stderr
    return figures


def assert_fails(bench, folder):
    result, figures = run_post(bench, folder)
    assert result.returncode != 0, result.stdout
    assert figures == {}


def stage(folder, name, *parts):
    # raw files are concatenated plot by plot, so joined files hold the plots of every part
    data = b"".join(part if isinstance(part, bytes) else Path(part).read_bytes() for part in parts)
    (folder / name).write_bytes(data)
    log = folder / "run.log"
    if not log.exists():
        log.write_text(CLEAN_LOG)
    return folder


def split_plots(data, count):
    starts = [match.start() for match in re.finditer(rb"Title: ", data)]
    assert len(starts) == count and starts[0] == 0
    return [data[start:end] for start, end in zip(starts, starts[1:] + [len(data)])]


def test_missing_folder(tmp_path):
    for bench in ("step", "loop", "ugf_range", "track", "noise"):
        assert_fails(bench, tmp_path)


@pytest.mark.parametrize(
    "bench, name",
    [("step", "step_rise_slow.raw"), ("loop", "loop.raw"), ("ugf_range", "ugf_range.raw"),
     ("track", "track_rising.raw")],
)
def test_truncated(posts, tmp_path, bench, name):
    data = (posts / name).read_bytes()
    assert_fails(bench, stage(tmp_path, f"{bench}.raw", data[:len(data) // 2]))


@pytest.mark.parametrize(
    "bench, name",
    [("step", "step_rise_slow.raw"), ("loop", "loop.raw"), ("track", "track_rising.raw")],
)
def test_fallback_operating_point(posts, tmp_path, bench, name):
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    assert_fails(bench, stage(tmp_path, f"{bench}.raw", posts / name))


def test_fallback_operating_point_noise(tmp_path):
    folder = noise_folder(tmp_path, noise_text(PAIRS_HEAVY))
    (folder / "run.log").write_text(FALLBACK_LOG)
    assert_fails("noise", folder)


# step response

RAMP = 10e-9
BAND = 1e-3


def settle_time(tau):
    # after a 1 V ramp of RAMP into a first-order lag, (tau / RAMP) (e^(RAMP / tau) - 1) e^(-t / tau) is left
    return tau * math.log(tau / RAMP * math.expm1(RAMP / tau) / BAND)


def slew_rate(tau):
    return 0.8 / (tau * math.log(9))


@pytest.mark.parametrize(
    "name, rise_tau, fall_tau",
    [("step_rise_slow.raw", 300e-9, 120e-9), ("step_fall_slow.raw", 100e-9, 150e-9)],
)
def test_step(posts, tmp_path, name, rise_tau, fall_tau):
    figures = figures_of("step", stage(tmp_path, "step.raw", posts / name))
    assert set(figures) == {"settle_us", "settle_rise_us", "settle_fall_us", "slew_v_us"}

    # the ramp adds about half its length to tau ln(1000)
    assert settle_time(rise_tau) - rise_tau * math.log(1000) == pytest.approx(RAMP / 2, rel=0.01)
    assert figures["settle_rise_us"] == pytest.approx(settle_time(rise_tau) * 1e6, rel=0.01)
    assert figures["settle_fall_us"] == pytest.approx(settle_time(fall_tau) * 1e6, rel=0.01)

    slower = "settle_rise_us" if rise_tau > fall_tau else "settle_fall_us"
    assert figures["settle_us"] == figures[slower]
    assert figures["slew_v_us"] == pytest.approx(slew_rate(max(rise_tau, fall_tau)) / 1e6, rel=0.01)


@pytest.mark.parametrize(
    "names",
    [["step_flat.raw"], ["step_reversed.raw"], ["step_double.raw"], ["step_rise_slow.raw", "step_fall_slow.raw"]],
    ids=["flat", "reversed", "double", "two_plots"],
)
def test_step_rejected(posts, tmp_path, names):
    assert_fails("step", stage(tmp_path, "step.raw", *(posts / name for name in names)))


# loop gain, from the stages of loop.cir

FIRST_POLE = 1 / (2 * math.pi * 100e3 * 1.6e-9)
SECOND_POLE = 1 / (2 * math.pi * 1e3 * 8e-12)
DC_GAIN = 1e-3 * 100e3 * 100e-3 * 1e3


def two_pole(freq, gain):
    return gain / ((1 + 1j * freq / FIRST_POLE) * (1 + 1j * freq / SECOND_POLE))


def unity_gain(gain):
    return two_pole_ugf_pm(gain, FIRST_POLE, SECOND_POLE)


def test_loop(posts, tmp_path):
    figures = figures_of("loop", stage(tmp_path, "loop.raw", posts / "loop.raw"))
    assert set(figures) == {"gain_db", "ugf_mhz", "pm_deg", "pole_ratio"}

    ugf, pm = unity_gain(DC_GAIN)
    total = FIRST_POLE + SECOND_POLE
    # the two pole angles add up to 135 deg where tan(a + b) = -1
    pole = (total + math.sqrt(total**2 + 4 * FIRST_POLE * SECOND_POLE)) / 2

    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(1.0, DC_GAIN))), abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["pole_ratio"] == pytest.approx(pole / ugf, rel=0.01)


def test_loop_gain_margin(posts, tmp_path):
    figures = figures_of("loop", stage(tmp_path, "loop.raw", posts / "loop_three.raw"))
    assert set(figures) == {"gain_db", "ugf_mhz", "pm_deg", "pole_ratio", "gain_margin_db"}

    poles = (FIRST_POLE, SECOND_POLE, 1 / (2 * math.pi * 1e3 * 3.98e-12))

    def response(frequency):
        return DC_GAIN / np.prod([1 + 1j * frequency / pole for pole in poles])

    def phase(frequency):
        return sum(math.degrees(math.atan(frequency / pole)) for pole in poles)

    low, high = SECOND_POLE / 10, SECOND_POLE * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) < 180 else (low, middle)
    margin = -20 * math.log10(abs(response(low)))
    assert margin > 3
    assert figures["gain_margin_db"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize(
    "names", [["loop_inverted.raw"], ["loop.raw", "loop.raw"]], ids=["inverted", "two_plots"])
def test_loop_rejected(posts, tmp_path, names):
    assert_fails("loop", stage(tmp_path, "loop.raw", *(posts / name for name in names)))


# unity-gain frequency over 57 loop gains, first-stage scales of ugf_range.cir

SCALES = tuple(0.5 + 2 * ((0.3 + index * 0.6180339887) % 1) for index in range(57))


def ugf_plots(posts):
    return split_plots((posts / "ugf_range.raw").read_bytes(), len(SCALES))


@pytest.mark.parametrize("order", ["deck", "ascending", "descending"])
def test_ugf_range(posts, tmp_path, order):
    ugf = [unity_gain(DC_GAIN * scale)[0] / 1e6 for scale in SCALES]
    plots = ugf_plots(posts)
    if order == "deck":
        positions = list(range(len(SCALES)))
        assert 0 < np.argmin(ugf) < len(ugf) - 1 and 0 < np.argmax(ugf) < len(ugf) - 1
    else:
        positions = sorted(range(len(SCALES)), key=lambda index: SCALES[index], reverse=order == "descending")

    figures = figures_of("ugf_range", stage(tmp_path, "ugf_range.raw", *(plots[index] for index in positions)))
    assert set(figures) == {"ugf_min_mhz", "ugf_max_mhz", "spread_pct"}

    low, high = figures["ugf_min_mhz"], figures["ugf_max_mhz"]
    assert low == pytest.approx(min(ugf), rel=0.01)
    assert high == pytest.approx(max(ugf), rel=0.01)
    assert figures["spread_pct"] == pytest.approx((high - low) / low * 100, rel=1e-3)
    assert figures["spread_pct"] == pytest.approx((max(ugf) - min(ugf)) / min(ugf) * 100, rel=0.01)


@pytest.mark.parametrize("count", [56, 58])
def test_ugf_range_plot_count(posts, tmp_path, count):
    plots = ugf_plots(posts)
    assert_fails("ugf_range", stage(tmp_path, "ugf_range.raw", *(plots + plots)[:count]))


# dc tracking, sources of track.cir

@pytest.mark.parametrize(
    "name, error_mv, start_ua, end_ua",
    [("track_rising.raw", 4.0, 22.6, 31.3), ("track_falling.raw", 2.0, 35.4, 26.7)],
)
def test_track(posts, tmp_path, name, error_mv, start_ua, end_ua):
    plot = read_raw(posts / name)[0]
    error = plot["v(out)"] - plot["v(inp)"]
    assert 0 < np.argmax(np.abs(error)) < error.size - 1

    figures = figures_of("track", stage(tmp_path, "track.raw", posts / name))
    assert set(figures) == {"error_mv", "ctrl_min_ua", "ctrl_max_ua", "ctrl_spread_pct"}

    low, high = sorted((start_ua, end_ua))
    assert figures["error_mv"] == pytest.approx(error_mv, rel=1e-3)
    assert figures["ctrl_min_ua"] == pytest.approx(low, rel=1e-4)
    assert figures["ctrl_max_ua"] == pytest.approx(high, rel=1e-4)
    assert figures["ctrl_spread_pct"] == pytest.approx((high - low) / low * 100, rel=1e-4)


@pytest.mark.parametrize(
    "names", [["track_no_ctrl.raw"], ["track_rising.raw", "track_falling.raw"]], ids=["no_ctrl", "two_plots"])
def test_track_rejected(posts, tmp_path, names):
    assert_fails("track", stage(tmp_path, "track.raw", *(posts / name for name in names)))


# noise contributions

NUMBER_LINE = re.compile(r"[\w.]+ = -?\d\.\d{10}e[+-]\d\d")

# psp lists flicker twice, the first one at zero
PSP_SOURCES = (
    ("flicker", 0.0), ("flicker", 0.6), ("ibd", 0.0), ("ibs", 0.0), ("idid", 0.8), ("ididedge", 0.0),
    ("igd", 0.0), ("igig", 0.0), ("igs", 0.0), ("rbulk", 0.0), ("rdrain", 0.0), ("rgate", 0.0),
    ("rjund", 0.0), ("rjuns", 0.0), ("rsource", 0.0), ("rwell", 0.0),
)
PAIRS = {"xn1": "nmos", "xn2": "nmos", "xnb1": "nmos", "xnb2": "nmos",
         "xp1": "pmos", "xp2": "pmos", "xpb1": "pmos", "xpb2": "pmos"}


def kit(path, kind):
    return f"n.xdut.xcore.{path}.nsg13_hv_{kind}"


def case_powers(pairs, summing, bias, resistor):
    # powers in (nV)^2/Hz
    powers = {kit(f"xin.{name}", kind): power for (name, kind), power in zip(PAIRS.items(), pairs)}
    for name, kind, power in zip(("xbl", "xbr", "xkl", "xkr"), ("nmos", "nmos", "pmos", "pmos"), summing):
        powers[kit(f"xsum.{name}", kind)] = power
    powers["n.xdut.xbias.xm5.nsg13_hv_nmos"] = bias
    powers["r.xdut.xcore.xout.xccn.r1"] = resistor
    powers["rload"] = 0.0
    return powers


PAIRS_HEAVY = case_powers((6, 6, 1, 1, 5, 5, 3, 3), (4, 4, 1, 1), 9, 1)
SUMMING_HEAVY = case_powers((2, 1, 1, 1, 2, 1, 1, 1), (12, 9, 6, 3), 7, 3)


def noise_text(powers, spectrum_power=None, spectrum=True):
    if spectrum_power is None:
        spectrum_power = sum(powers.values())
    output = math.sqrt(spectrum_power) * 1e-9
    lines = [("en_nv", output * 1e9), ("frequency", 1e5), ("inoise_spectrum", output)]
    for device, power in powers.items():
        density = math.sqrt(power) * 1e-9
        lines.append((f"onoise_{device}", density))
        sources = (("1overf", 0.0), ("thermal", 1.0)) if device.startswith("r") else PSP_SOURCES
        lines.extend((f"onoise_{device}_{source}", share * density) for source, share in sources)
    if spectrum:
        lines.append(("onoise_spectrum", output))
    lines.sort(key=lambda line: line[0])
    return "".join(f"{name} = {value:.10e}\n" for name, value in lines)


# the simulated netlist names the pair devices by their gates
INPUT_CELL = "".join(
    [".subckt lr_input vdd vss inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn\n"]
    + [f"{name} d{index} {('inn', 'inp')[index % 2]} s vss sg13_hv_{kind} w=1u l=1u\n"
       for index, (name, kind) in enumerate(PAIRS.items())]
    + ["xswn d vswn s vss sg13_hv_nmos w=1u l=1u\n", ".ends lr_input\n"])


def noise_folder(folder, text, cells=INPUT_CELL):
    (folder / "noise_sources.txt").write_text(text)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.log").write_text(CLEAN_LOG)
    return folder


def test_noise_format(posts):
    generated = (posts / "noise_sources.txt").read_text().splitlines()
    written = noise_text(PAIRS_HEAVY).splitlines()
    for line in generated + written:
        assert NUMBER_LINE.fullmatch(line), line


def test_noise_resistors(posts, tmp_path):
    # noise.cir, 7.5 of 20 kOhm in the pairs and 7 in the summing stage
    text = (posts / "noise_sources.txt").read_text()
    figures = figures_of("noise", noise_folder(tmp_path, text))
    assert figures == {"pairs_pct": 37.5, "summing_pct": 35.0}


@pytest.mark.parametrize(
    "powers, pairs_pct, summing_pct", [(PAIRS_HEAVY, 60.0, 20.0), (SUMMING_HEAVY, 20.0, 60.0)],
    ids=["pairs_heavy", "summing_heavy"])
def test_noise(tmp_path, powers, pairs_pct, summing_pct):
    figures = figures_of("noise", noise_folder(tmp_path, noise_text(powers)))
    assert figures == {"pairs_pct": pairs_pct, "summing_pct": summing_pct}


def test_noise_share_of_output(tmp_path):
    # a spectrum 0.8 % above the device sum is accepted, and the shares are of the spectrum
    figures = figures_of("noise", noise_folder(tmp_path, noise_text(PAIRS_HEAVY, spectrum_power=50.4)))
    assert figures == {"pairs_pct": pytest.approx(30 / 50.4 * 100, abs=0.01),
                       "summing_pct": pytest.approx(10 / 50.4 * 100, abs=0.01)}


def without(powers, *names):
    return {device: power for device, power in powers.items() if not any(name in device for name in names)}


def renamed(powers, old, new):
    return {device.replace(old, new): power for device, power in powers.items()}


@pytest.mark.parametrize(
    "text",
    [
        noise_text(PAIRS_HEAVY, spectrum=False),
        noise_text(without(PAIRS_HEAVY, ".xbias."), spectrum_power=50),
        noise_text(PAIRS_HEAVY, spectrum_power=50 * 1.05),
        noise_text(PAIRS_HEAVY, spectrum_power=50 * 0.95),
        noise_text(renamed(PAIRS_HEAVY, ".xpb2.", ".xmpb.")),
        noise_text(without(PAIRS_HEAVY, ".xsum.")),
        noise_text(PAIRS_HEAVY).replace("onoise_rload_1overf = 0.0000000000e+00", "onoise_rload_1overf = nan"),
        noise_text(PAIRS_HEAVY).replace("onoise_rload_1overf = 0.0000000000e+00",
                                        "onoise_rload_1overf = -1.0000000000e-09"),
        noise_text(PAIRS_HEAVY).replace("onoise_rload_1overf = 0.0000000000e+00", "onoise_rload_1overf = 1.0e-09.5"),
        "",
    ],
    ids=["no_spectrum", "device_missing", "spectrum_high", "spectrum_low", "seven_pairs", "no_summing",
         "nan", "negative", "garbled", "empty"],
)
def test_noise_rejected(tmp_path, text):
    assert_fails("noise", noise_folder(tmp_path, text))


@pytest.mark.parametrize(
    "cells",
    ["", INPUT_CELL.replace(" inn ", " vswn ").replace(" inp ", " vswn "), INPUT_CELL.replace("xpb2", "xpb3")],
    ids=["no_netlist", "no_pair_gates", "pair_not_simulated"],
)
def test_noise_netlist_rejected(tmp_path, cells):
    assert_fails("noise", noise_folder(tmp_path, noise_text(PAIRS_HEAVY), cells=cells))
