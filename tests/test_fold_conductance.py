import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import MeasureError
from measure.chop import (FOLD_NODES, conducting, fold_node, fold_sweeps, fold_switches, longest_overlap,
                          overlap_conductance, overlap_times, slope)
from measure.rawfile import RawFileError
from measure.stress import Device

sys.path.insert(0, str(ROOT / "benches"))

import fold_conductance  # noqa: E402

# the loads, switches and cascodes of fold_sweep.cir
KNOWN = {"dnl": (7e-6, 400, 890e-6), "dnr": (7e-6, 400, 890e-6), "dpl": (10e-6, 350, 1030e-6),
         "dpr": (10e-6, 350, 1030e-6)}
PERIOD = 4e-6


@pytest.fixture(scope="session")
def sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fold_sweep")
    shutil.copy(CASES / "fold_sweep.cir", folder)
    result = subprocess.run(["ngspice", "-b", "fold_sweep.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or not (folder / "fold_sweep_cnr.raw").is_file():
        pytest.fail(f"fold_sweep.cir did not write its sweeps:\n{result.stdout}\n{result.stderr}")
    return folder


@pytest.mark.parametrize("node", sorted(FOLD_NODES))
def test_known_conductances(sweeps, node):
    static, resistance, transconductance = KNOWN[node]
    found = fold_node(node, fold_sweeps(sweeps), 12e-9, PERIOD)
    assert found.static == pytest.approx(static, rel=1e-6)
    assert found.resistance == pytest.approx(resistance, rel=1e-6)
    assert found.transconductance == pytest.approx(transconductance, rel=1e-6)
    overlap = 2 * 12e-9 / (PERIOD * (resistance + 2 / transconductance))
    assert found.overlap == pytest.approx(overlap, rel=1e-6)
    assert found.total == pytest.approx(static + overlap, rel=1e-6)


def test_overlap_formula():
    # 11.3 ns of overlap through 408 Ohm and two cascodes of 890 uS, about 2.1 uS
    assert overlap_conductance(11.3e-9, 4e-6, 408, 890e-6) == pytest.approx(2 * 11.3e-9 / (4e-6 * 2655.2), rel=1e-4)
    assert overlap_conductance(0.0, 4e-6, 408, 890e-6) == 0.0


@pytest.mark.parametrize("args", [(-1e-9, 4e-6, 400, 1e-3), (1e-9, 0.0, 400, 1e-3), (1e-9, 4e-6, -400, 1e-3),
                                  (1e-9, 4e-6, 400, 0.0), (float("nan"), 4e-6, 400, 1e-3), (1e-9, "4u", 400, 1e-3)])
def test_overlap_formula_rejected(args):
    with pytest.raises(MeasureError):
        overlap_conductance(*args)


def test_missing_sweep_fails(sweeps, tmp_path):
    for path in sweeps.glob("*.raw"):
        if path.name != "fold_sweep_cpl.raw":
            shutil.copy(path, tmp_path)
    with pytest.raises(RawFileError, match="fold_sweep_cpl"):
        fold_sweeps(tmp_path)


def test_missing_current_fails(sweeps):
    found = fold_sweeps(sweeps)
    del found["dnl"][1]["fl_top"]
    with pytest.raises(MeasureError, match="fl_top"):
        fold_node("dnl", found, 0.0, PERIOD)
    with pytest.raises(MeasureError, match="no sweep"):
        fold_node("dpl", {"dpl": found["dpl"]}, 0.0, PERIOD)
    with pytest.raises(MeasureError, match="not a fold node"):
        fold_node("gp", found, 0.0, PERIOD)


def test_phase_b_fails(sweeps):
    # swapping the cascode sources' currents puts the on switch of dnl on cpr
    found = fold_sweeps(sweeps)
    voltage, currents = found["dnl"]
    currents = dict(currents, cpl=currents["cpr"], cpr=currents["cpl"])
    found["dnl"] = (voltage, currents)
    with pytest.raises(MeasureError, match="phase a"):
        fold_node("dnl", found, 0.0, PERIOD)


def test_garbled_sweep_fails(sweeps, tmp_path):
    for path in sweeps.glob("*.raw"):
        shutil.copy(path, tmp_path)
    data = (tmp_path / "fold_sweep_dnr.raw").read_bytes()
    (tmp_path / "fold_sweep_dnr.raw").write_bytes(data[:len(data) - 20])
    with pytest.raises(RawFileError):
        fold_sweeps(tmp_path)


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 1, 1], [0, 1, 2]), ([0, 1, 2], [0, 1]),
                                  ([0, 1, 2], [0, np.nan, 2])])
def test_slope_rejected(x, y):
    with pytest.raises(MeasureError):
        slope(x, y)


# gates of a make-before-break pair: the phase-a pmos gate rises at 100 ns and falls at 400 ns, the phase-b one
# falls 10 ns before it rises and rises 12 ns after it falls, so the paths overlap by 10 ns and 12 ns around the
# middle of each 2 ns edge

def gate(edges, start_high):
    time = np.arange(0, 600e-9, 0.25e-9)
    level = np.full(time.size, 3.3 if start_high else 0.0)
    for index, edge in enumerate(edges):
        ramp = np.clip((time - edge + 1e-9) / 2e-9, 0, 1)
        rising = (index % 2 == 0) != start_high
        level = np.where(time >= edge - 1e-9, 3.3 * ramp if rising else 3.3 * (1 - ramp), level)
    return time, level


def test_conducting_intervals():
    time, level = gate([100e-9, 400e-9], False)
    assert conducting(time, level, False) == [(0.0, pytest.approx(100e-9)), (pytest.approx(400e-9), time[-1])]
    assert conducting(time, level, True) == [(pytest.approx(100e-9), pytest.approx(400e-9))]


def test_known_overlap():
    time, phase_a = gate([100e-9, 400e-9], False)
    _, phase_b = gate([90e-9, 412e-9], True)
    switches = {"dnl": (("a", False), ("b", False))}
    times = overlap_times(time, {"a": phase_a, "b": phase_b}, switches)
    assert times["dnl"] == pytest.approx(12e-9, rel=1e-6)
    assert longest_overlap([(0, 1)], [(2, 3)]) == 0.0


def test_break_before_make_has_no_overlap():
    time, phase_a = gate([100e-9, 400e-9], False)
    _, phase_b = gate([110e-9, 390e-9], True)
    times = overlap_times(time, {"a": phase_a, "b": phase_b}, {"dnl": (("a", False), ("b", False))})
    assert times["dnl"] == 0.0


def test_overlap_rejected():
    time, phase_a = gate([100e-9, 400e-9], False)
    _, phase_b = gate([90e-9, 412e-9], True)
    # the gates swapped start in phase b, a gate left out is missing, and a gate that never moves does not switch
    with pytest.raises(MeasureError, match="phase a"):
        overlap_times(time, {"a": phase_b, "b": phase_a}, {"dnl": (("a", False), ("b", False))})
    with pytest.raises(MeasureError, match="no waveform"):
        overlap_times(time, {"a": phase_a}, {"dnl": (("a", False), ("b", False))})
    with pytest.raises(MeasureError, match="never switches"):
        overlap_times(time, {"a": phase_a, "b": np.full(time.size, 3.3)}, {"dnl": (("a", False), ("b", False))})


def switch(name, drain, gate_net, source, model):
    return Device(f"xdut.xcore.xchfold.{name}", "lr_chop_fold", model, 0.5e-6, f"xdut.xcore.{drain}", gate_net,
                  f"xdut.xcore.{source}")


SWITCHES = [switch("xpa", "dnl", "xdut.ga", "cpl", "sg13_hv_pmos"),
            switch("xpb", "dnr", "xdut.ga", "cpr", "sg13_hv_pmos"),
            switch("xpc", "cpr", "xdut.gb", "dnl", "sg13_hv_pmos"),
            switch("xpd", "dnr", "xdut.gb", "cpl", "sg13_hv_pmos"),
            switch("xna", "dpl", "xdut.gan", "cnl", "sg13_hv_nmos"),
            switch("xnb", "dpr", "xdut.gan", "cnr", "sg13_hv_nmos"),
            switch("xnc", "dpl", "xdut.gbn", "cnr", "sg13_hv_nmos"),
            switch("xnd", "dpr", "xdut.gbn", "cnl", "sg13_hv_nmos")]


def test_switches_by_their_nets():
    found = fold_switches(SWITCHES)
    assert found == {"dnl": (("xdut.ga", False), ("xdut.gb", False)), "dnr": (("xdut.ga", False), ("xdut.gb", False)),
                     "dpl": (("xdut.gan", True), ("xdut.gbn", True)), "dpr": (("xdut.gan", True), ("xdut.gbn", True))}


def test_missing_switch_fails():
    with pytest.raises(MeasureError, match="dpr and cnl"):
        fold_switches(SWITCHES[:-1])
    split = SWITCHES[:-1] + [switch("xnd", "dpr", "xdut.other", "cnl", "sg13_hv_nmos"),
                             switch("xne", "dpr", "xdut.gbn", "cnl", "sg13_hv_nmos")]
    with pytest.raises(MeasureError, match="2 gate nets"):
        fold_switches(split)


def test_bench_finds_the_drawn_switches(tmp_path):
    # the cells as they stand, with the leaves in place of the netlist that signoff gives
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))
                                 if path.stem not in fold_conductance.TOP_FILES_STEMS))
    found = fold_conductance.fold_switches(netlist)
    assert set(found) == set(FOLD_NODES)
    for phase_a, phase_b in found.values():
        assert phase_a[0] != phase_b[0] and phase_a[1] == phase_b[1]
