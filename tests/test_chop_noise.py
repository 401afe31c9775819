import contextlib
import io
import os
import re
import runpy
import shutil
import subprocess
import sys
from unittest import mock

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure.rawfile import read_raw

POST = ROOT / "benches" / "chop_noise_post.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FCHOP_LINE = "fchop_hz = 2.500000e+05"
NAMES = {"en10_nv", "folded10_nv", "unfolded10_nv", "en10_overlap_nv", "en100k_nv", "folded100k_nv", "unfolded100k_nv",
         "en100k_overlap_nv", "unchopped10_nv"}

# the resistors of chop_noise.cir at 27 C, with ngspice's Boltzmann constant; flicker is kf (idc r)^2 / f
THERMAL = 4 * 1.38064852e-23 * 300.15
KF = 2e-11
PAIRS_OHM = 2000 + 1000 + 1000
SUMMING_OHM = 500 + 2**2 * 500
CASCODE_OHM = 1000 + 3 * 250
REST_OHM = 300 + 150 + 2000 + 1000 + 2500 + 100
PAIR_FLICKER = KF * (0.5e-3 * 2e3) ** 2
CASCODE_FLICKER = KF * (10e-6 * 1e3) ** 2

# the fold nodes of fold_sweep.cir, static conductance, R_on and the cascode's gm, top and bottom, and the CH2
# overlaps that chop_overlap.raw is written with
TOP = (7e-6, 400, 890e-6)
BOTTOM = (10e-6, 350, 1030e-6)
TOP_OVERLAP = 12e-9
BOTTOM_OVERLAP = 10e-9
# each cascode's resistance and flicker, and whether it sits at the top
CASCODES = {"xpcl": (1000, CASCODE_FLICKER, True), "xpcr": (250, 0.0, True), "xncl": (250, 0.0, False),
            "xncr": (250, 0.0, False)}


def gate(crossings, start_high):
    # a gate with 2 ns ramps whose middles fall at the given times, on 0.25 ns steps
    time = np.arange(0, 400e-9 + 1e-12, 0.25e-9)
    level = np.full(time.size, 3.3 if start_high else 0.0)
    high = start_high
    for crossing in crossings:
        ramp = np.clip((time - crossing + 1e-9) / 2e-9, 0, 1)
        high = not high
        level = np.where(time >= crossing - 1e-9, 3.3 * (ramp if high else 1 - ramp), level)
    return time, level


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: stand-in for the fold chopper's overlap", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


def overlap_raw(folder):
    # phase a falls at 60 ns and rises at 274 ns, phase b rises at 72 ns and falls at 262 ns, so the pmos paths
    # overlap by 12 ns; the complements leave the nmos paths 10 ns
    time, phase_a = gate([60e-9, 274e-9], True)
    _, phase_b = gate([72e-9, 262e-9], False)
    _, phase_an = gate([61e-9, 272e-9], False)
    _, phase_bn = gate([71e-9, 262e-9], True)
    write_raw(folder / "chop_overlap.raw", {"time": time, "v(xdut.phase_a)": phase_a, "v(xdut.phase_b)": phase_b,
                                            "v(xdut.phase_an)": phase_an, "v(xdut.phase_bn)": phase_bn})
    return (folder / "chop_overlap.raw").read_bytes()


def ratio(fchop, node, overlap):
    static, resistance, transconductance = node
    return 2 * overlap * fchop / (resistance + 2 / transconductance) / static


def overlap_power(fchop, at, cascodes):
    power = 0.0
    for ohm, flicker, top in cascodes.values():
        scale = ratio(fchop, TOP, TOP_OVERLAP) if top else ratio(fchop, BOTTOM, BOTTOM_OVERLAP)
        power += (THERMAL * ohm + flicker / at) * scale ** 2
    return power


@pytest.fixture(scope="session")
def chop_run(tmp_path_factory):
    # ngspice exits with 0 after a failed control command, so the raw file is checked by name
    folder = tmp_path_factory.mktemp("chop_noise")
    shutil.copy(CASES / "chop_noise.cir", folder)
    shutil.copy(CASES / "fold_sweep.cir", folder)
    result = subprocess.run(["ngspice", "-b", "chop_noise.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or not (folder / "chop_noise.raw").is_file():
        pytest.fail(f"chop_noise.cir did not write chop_noise.raw:\n{result.stdout}\n{result.stderr}")
    sweeps = subprocess.run(["ngspice", "-b", "fold_sweep.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if sweeps.returncode != 0 or not (folder / "fold_sweep_cnr.raw").is_file():
        pytest.fail(f"fold_sweep.cir did not write its sweeps:\n{sweeps.stdout}\n{sweeps.stderr}")
    return {"folder": folder, "raw": (folder / "chop_noise.raw").read_bytes(), "log": CLEAN_LOG + result.stdout,
            "cells": (CASES / "chop_cells.spice").read_text(), "deck": (CASES / "chop_run.sp").read_text(),
            "overlap": overlap_raw(folder),
            "sweeps": {path.name: path.read_bytes() for path in folder.glob("fold_sweep_*.raw")}}


def run_folder(folder, run, raw=None, log=None, cells=None, deck=None, overlap=None):
    files = {"chop_noise.raw": run["raw"] if raw is None else raw, "run.log": run["log"] if log is None else log,
             "cells.spice": run["cells"] if cells is None else cells, "run.sp": run["deck"] if deck is None else deck,
             "chop_overlap.raw": run["overlap"] if overlap is None else overlap, **run["sweeps"]}
    for name, content in files.items():
        if isinstance(content, bytes):
            (folder / name).write_bytes(content)
        else:
            (folder / name).write_text(content)
    return folder


def run_post(folder):
    # the script runs in this process, to keep the many rejected cases fast
    stdout, stderr = io.StringIO(), io.StringIO()
    path = list(sys.path)
    code = 0
    try:
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            runpy.run_path(str(POST), run_name="__main__")
    except SystemExit as stop:
        code = stop.code
    finally:
        sys.path[:] = path
    figures = {}
    for line in stdout.getvalue().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return code, stdout.getvalue(), figures


def figures_of(folder):
    code, output, figures = run_post(folder)
    assert not code, code
    assert set(figures) == NAMES, output
    return figures


def assert_fails(folder):
    code, output, figures = run_post(folder)
    assert code, output
    assert figures == {}


def header_edit(data, *changes):
    # the header is text up to Binary:, so a name can change length without moving the data
    header, binary, values = data.partition(b"Binary:\n")
    assert binary
    for old, new in changes:
        assert old in header
        header = header.replace(old, new)
    return header + binary + values


def folded(fchop, at, white, flicker):
    # S = A / f + B folds to B + sum over odd k of 4 / (pi k)^2 x A (1 / |k fchop - f| + 1 / (k fchop + f))
    k = np.arange(1, 2_000_001, 2)
    return white + np.sum(4 / (np.pi * k) ** 2 * flicker * (1 / np.abs(k * fchop - at) + 1 / (k * fchop + at)))


def expected(fchop, modulated_ohm, unmodulated_ohm, modulated_flicker, unmodulated_flicker, cascodes=CASCODES):
    figures = {}
    for label, at in (("10", 10.0), ("100k", 100e3)):
        chopped = folded(fchop, at, THERMAL * modulated_ohm, modulated_flicker)
        static = THERMAL * unmodulated_ohm + unmodulated_flicker / at
        overlap = overlap_power(fchop, at, cascodes)
        figures.update({f"en{label}_nv": np.sqrt(chopped + static + overlap), f"folded{label}_nv": np.sqrt(chopped),
                        f"unfolded{label}_nv": np.sqrt(static), f"en{label}_overlap_nv": np.sqrt(overlap)})
    unchopped = THERMAL * (modulated_ohm + unmodulated_ohm) + (modulated_flicker + unmodulated_flicker) / 10
    figures["unchopped10_nv"] = np.sqrt(unchopped)
    return {name: value * 1e9 for name, value in figures.items()}


AS_DRAWN = (PAIRS_OHM + SUMMING_OHM, CASCODE_OHM + REST_OHM, PAIR_FLICKER, CASCODE_FLICKER)


@pytest.mark.parametrize("fchop", [250e3, 125e3])
def test_estimate(chop_run, tmp_path, fchop):
    log = chop_run["log"].replace(FCHOP_LINE, f"fchop_hz = {fchop:.6e}")
    figures = figures_of(run_folder(tmp_path, chop_run, log=log))
    hand = expected(fchop, *AS_DRAWN)
    assert figures == pytest.approx(hand, rel=1e-3)


def test_as_a_script(chop_run, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder(tmp_path, chop_run)))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert sorted(names) == sorted(NAMES) and len(result.stdout.splitlines()) == len(NAMES)


def test_estimate_values(chop_run, tmp_path):
    # 6.5 kOhm modulated gives 10.38 nV/rtHz, and folding adds 0.8526 A / fchop at 10 Hz;
    # 7.8 kOhm and the cascode flicker stay as they are
    figures = figures_of(run_folder(tmp_path, chop_run))
    assert figures["folded10_nv"] == pytest.approx(np.sqrt(THERMAL * 6500 + 0.8526 * PAIR_FLICKER / 250e3) * 1e9,
                                                   rel=1e-3)
    assert figures["unfolded10_nv"] == pytest.approx(np.sqrt(THERMAL * 7800 + CASCODE_FLICKER / 10) * 1e9, rel=1e-3)
    assert figures["unchopped10_nv"] == pytest.approx(1414, rel=1e-3)


def test_cascodes_by_gate(chop_run, tmp_path):
    # with its gate off vbcp, xpcl is no cascode, so its noise joins the modulated share
    cells = chop_run["cells"].replace("xpcl fl_top vbcp", "xpcl fl_top vbp")
    figures = figures_of(run_folder(tmp_path, chop_run, cells=cells))
    hand = expected(250e3, PAIRS_OHM + SUMMING_OHM + 1000, CASCODE_OHM - 1000 + REST_OHM,
                    PAIR_FLICKER + CASCODE_FLICKER, 0.0, {name: CASCODES[name] for name in ("xpcr", "xncl", "xncr")})
    assert figures == pytest.approx(hand, rel=1e-3)
    assert figures["unfolded10_nv"] < expected(250e3, *AS_DRAWN)["unfolded10_nv"] / 1.5


def test_repeated_source_name(chop_run, tmp_path):
    # psp writes its flicker source twice, which must not change the totals
    raw = header_edit(chop_run["raw"], (b"onoise_r.xdut.xcore.xab.xm1.r1_1overf\t",
                                        b"onoise_r.xdut.xcore.xab.xm1.r1_thermal\t"))
    figures = figures_of(run_folder(tmp_path, chop_run, raw=raw))
    assert figures == pytest.approx(expected(250e3, *AS_DRAWN), rel=1e-3)


def test_unfinished_transient_operating_point(chop_run, tmp_path):
    assert_fails(run_folder(tmp_path, chop_run, log="Note: Transient op started\n" + chop_run["log"]))


def test_operating_point_far_from_the_input(chop_run, tmp_path):
    log = chop_run["log"].replace("op_error_mv = 1.200000e-02", "op_error_mv = 1.348000e+03")
    assert log != chop_run["log"]
    assert_fails(run_folder(tmp_path, chop_run, log=log))


def test_source_names_with_spaces(chop_run, tmp_path):
    # the kit's poly resistors name their sources "body 1/f noise" and "body thermal noise"
    raw = chop_run["raw"].replace(b"onoise_r.xdut.xcore.xab.xm1.r1_thermal\t",
                                  b"onoise_r.xdut.xcore.xab.xm1.r1_body thermal noise\t")
    assert raw != chop_run["raw"]
    figures = figures_of(run_folder(tmp_path, chop_run, raw=raw))
    assert figures == pytest.approx(expected(250e3, *AS_DRAWN), rel=1e-3)


def test_missing_folder(tmp_path):
    assert_fails(tmp_path)


@pytest.mark.parametrize("name", ["chop_noise.raw", "run.log", "cells.spice", "run.sp", "chop_overlap.raw",
                                  "fold_sweep_dpr.raw", "fold_sweep_cnl.raw"])
def test_missing_file(chop_run, tmp_path, name):
    (run_folder(tmp_path, chop_run) / name).unlink()
    assert_fails(tmp_path)


@pytest.mark.parametrize(
    "old, new",
    [
        (FCHOP_LINE, ""),
        (FCHOP_LINE, FCHOP_LINE + "\n" + FCHOP_LINE),
        (FCHOP_LINE, "fchop_hz = 0.000000e+00"),
        (FCHOP_LINE, "fchop_hz = nan"),
        (FCHOP_LINE, "fchop_hz = 2.5e+05.1"),
    ],
    ids=["missing", "twice", "zero", "nan", "garbled"],
)
def test_fchop_rejected(chop_run, tmp_path, old, new):
    assert old in chop_run["log"]
    assert_fails(run_folder(tmp_path, chop_run, log=chop_run["log"].replace(old, new)))


@pytest.mark.parametrize(
    "changes",
    [
        [(b"\tinoise_spectrum\t", b"\tinoise_other\t")],
        [(b"\tonoise_spectrum\t", b"\tonoise_other\t")],
        [(b"\tonoise_r.xdut.xbias.xm5.r1\t", b"\tnoise_r.xdut.xbias.xm5.r1\t")],
        [(b"\tonoise_r.xdut.xcore.xout.xm1.r1\t", b"\tonoise_r.xdut.xcore.xab.xm1.r1\t")],
        [(b".xcore.xin.", b".xcore.xab.")],
        [(b".xcore.xsum.xtl.", b".xcore.xab.xtl."), (b".xcore.xsum.xbl.", b".xcore.xab.xbl.")],
        [(b".xcore.xsum.xpcr.", b".xcore.xab.xpcr.")],
        [(b"Noise Spectral Density Curves", b"Integrated Noise")],
    ],
    ids=["no_input_density", "no_output_density", "device_missing", "device_twice", "no_pairs", "no_summing",
         "cascode_missing", "wrong_plot"],
)
def test_raw_rejected(chop_run, tmp_path, changes):
    assert_fails(run_folder(tmp_path, chop_run, raw=header_edit(chop_run["raw"], *changes)))


@pytest.mark.parametrize("cut", ["empty", "half", "two_plots"])
def test_raw_garbled(chop_run, tmp_path, cut):
    data = chop_run["raw"]
    raw = {"empty": b"", "half": data[:len(data) // 2], "two_plots": data + data}[cut]
    assert_fails(run_folder(tmp_path, chop_run, raw=raw))


def netlists(cells):
    return {
        "no_cascode_gates": cells.replace(" vbcp ", " vbp ").replace(" vbcn ", " vbp "),
        "cascode_not_simulated": cells.replace("xpcr gp vbcp", "x17 gp vbcp"),
        "no_summing_cell": cells.replace("lr_summing", "lr_summing_old"),
        "empty_netlist": "",
    }


@pytest.mark.parametrize("case", ["no_cascode_gates", "cascode_not_simulated", "no_summing_cell", "empty_netlist"])
def test_netlist_rejected(chop_run, tmp_path, case):
    cells = netlists(chop_run["cells"])[case]
    assert cells != chop_run["cells"]
    assert_fails(run_folder(tmp_path, chop_run, cells=cells))


def test_gain_from_the_run(chop_run):
    # the pole at 1 MHz leaves a gain of 4 at 10 Hz and 0.04 at 100 MHz, so a gain taken at one
    # frequency would refer the top of the sweep wrongly
    plot = read_raw(chop_run["folder"] / "chop_noise.raw")[0]
    gain = plot["onoise_spectrum"] / plot["inoise_spectrum"]
    assert gain[0] == pytest.approx(4, rel=1e-6)
    assert gain[-1] == pytest.approx(4 / np.hypot(1, 100), rel=1e-3)


def test_overlap_share_by_hand(chop_run, tmp_path):
    # at the top 2 x 12 ns x 250 kHz / (400 Ohm + 2 / 890 uS) over 7 uS is 0.3238, at the bottom
    # 2 x 10 ns x 250 kHz / (350 Ohm + 2 / 1030 uS) over 10 uS is 0.2189
    figures = figures_of(run_folder(tmp_path, chop_run))
    top = (THERMAL * 1250 + CASCODE_FLICKER / 10) * 0.3238 ** 2
    bottom = THERMAL * 500 * 0.2189 ** 2
    assert figures["en10_overlap_nv"] == pytest.approx(np.sqrt(top + bottom) * 1e9, rel=1e-3)
    total = figures["unfolded10_nv"] ** 2 + figures["folded10_nv"] ** 2 + figures["en10_overlap_nv"] ** 2
    assert figures["en10_nv"] == pytest.approx(np.sqrt(total), rel=1e-3)


def test_longer_overlap_raises_the_share(chop_run, tmp_path):
    # phase b rising 12 ns later doubles the top overlap
    folder = run_folder(tmp_path, chop_run)
    time, phase_a = gate([60e-9, 274e-9], True)
    _, phase_b = gate([84e-9, 262e-9], False)
    _, phase_an = gate([61e-9, 272e-9], False)
    _, phase_bn = gate([71e-9, 262e-9], True)
    write_raw(folder / "chop_overlap.raw", {"time": time, "v(xdut.phase_a)": phase_a, "v(xdut.phase_b)": phase_b,
                                            "v(xdut.phase_an)": phase_an, "v(xdut.phase_bn)": phase_bn})
    top = figures_of(folder)["en100k_overlap_nv"] ** 2 - THERMAL * 500 * 0.2189 ** 2 * 1e18
    assert top == pytest.approx((THERMAL * 1250 + CASCODE_FLICKER / 100e3) * (2 * 0.3238) ** 2 * 1e18, rel=1e-3)


def overlap_cases(run):
    return {
        "gate_missing": header_edit(run["overlap"], (b"v(xdut.phase_bn)", b"v(xdut.phase_xx)")),
        "phase_b_at_start": header_edit(run["overlap"], (b"v(xdut.phase_a)\t", b"v(xdut.phase_q)\t"),
                                        (b"v(xdut.phase_b)\t", b"v(xdut.phase_a)\t"),
                                        (b"v(xdut.phase_q)\t", b"v(xdut.phase_b)\t")),
        "garbled": run["overlap"][:len(run["overlap"]) // 2],
        "two_plots": run["overlap"] + run["overlap"],
    }


@pytest.mark.parametrize("case", ["gate_missing", "phase_b_at_start", "garbled", "two_plots"])
def test_overlap_rejected(chop_run, tmp_path, case):
    assert_fails(run_folder(tmp_path, chop_run, overlap=overlap_cases(chop_run)[case]))


@pytest.mark.parametrize("old, new", [("xdut vdd 0", "xamp vdd 0"), ("xpd dnr phase_a cpl", "xpd dnr phase_a cnl"),
                                      (".ends lr_chop_fold", ".ends lr_chop_fold\n.subckt lr_chop_fold a\n.ends")],
                         ids=["no_instance", "switch_missing", "cell_twice"])
def test_deck_rejected(chop_run, tmp_path, old, new):
    assert old in chop_run["deck"]
    assert_fails(run_folder(tmp_path, chop_run, deck=chop_run["deck"].replace(old, new)))


def test_cascode_off_the_fold_fails(chop_run, tmp_path):
    cells = chop_run["cells"].replace("xpcr gp vbcp cpr vdd", "xpcr gp vbcp gn vdd")
    assert cells != chop_run["cells"]
    assert_fails(run_folder(tmp_path, chop_run, cells=cells))
