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
NAMES = {"en10_nv", "folded10_nv", "unfolded10_nv", "en100k_nv", "folded100k_nv", "unfolded100k_nv", "unchopped10_nv"}

# the resistors of chop_noise.cir at 27 C, with ngspice's Boltzmann constant; flicker is kf (idc r)^2 / f
THERMAL = 4 * 1.38064852e-23 * 300.15
KF = 2e-11
PAIRS_OHM = 2000 + 1000 + 1000
SUMMING_OHM = 500 + 2**2 * 500
CASCODE_OHM = 1000 + 3 * 250
REST_OHM = 300 + 150 + 2000 + 1000 + 2500 + 100
PAIR_FLICKER = KF * (0.5e-3 * 2e3) ** 2
CASCODE_FLICKER = KF * (10e-6 * 1e3) ** 2


@pytest.fixture(scope="session")
def chop_run(tmp_path_factory):
    # ngspice exits with 0 after a failed control command, so the raw file is checked by name
    folder = tmp_path_factory.mktemp("chop_noise")
    shutil.copy(CASES / "chop_noise.cir", folder)
    result = subprocess.run(["ngspice", "-b", "chop_noise.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or not (folder / "chop_noise.raw").is_file():
        pytest.fail(f"chop_noise.cir did not write chop_noise.raw:\n{result.stdout}\n{result.stderr}")
    return {"folder": folder, "raw": (folder / "chop_noise.raw").read_bytes(), "log": CLEAN_LOG + result.stdout,
            "cells": (CASES / "chop_cells.spice").read_text()}


def run_folder(folder, run, raw=None, log=None, cells=None):
    files = {"chop_noise.raw": run["raw"] if raw is None else raw, "run.log": run["log"] if log is None else log,
             "cells.spice": run["cells"] if cells is None else cells}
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


def expected(fchop, modulated_ohm, unmodulated_ohm, modulated_flicker, unmodulated_flicker):
    figures = {}
    for label, at in (("10", 10.0), ("100k", 100e3)):
        chopped = folded(fchop, at, THERMAL * modulated_ohm, modulated_flicker)
        static = THERMAL * unmodulated_ohm + unmodulated_flicker / at
        figures.update({f"en{label}_nv": np.sqrt(chopped + static), f"folded{label}_nv": np.sqrt(chopped),
                        f"unfolded{label}_nv": np.sqrt(static)})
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
                    PAIR_FLICKER + CASCODE_FLICKER, 0.0)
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


@pytest.mark.parametrize("name", ["chop_noise.raw", "run.log", "cells.spice"])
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
