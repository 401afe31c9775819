import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.kit_rules import WIDE_SPACE_RULES, count_violations

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "kit_rules_cases.py"
BENCH = ROOT / "benches" / "kit_rules.py"

# case: (LU.b count, wide-line counts of the rules that fire)
EXPECTED = {
    "lu_tie_15": (0, {}),
    "lu_tie_25": (1, {}),
    "lu_reach_19_99": (0, {}),
    "lu_reach_20_01": (1, {}),
    "lu_in_nwell": (0, {}),
    "lu_in_pwell_block": (0, {}),
    "lu_nsd_block": (0, {}),
    "lu_no_tie": (1, {}),
    "lu_tie_in_nwell": (1, {}),
    "lu_diagonal_near": (0, {}),
    "lu_diagonal_far": (1, {}),
    "lu_long_strip": (1, {}),
    "lu_strip_both_ends": (0, {}),
    "lu_two_areas": (2, {}),
    "lu_abutted": (0, {}),
    "m1_space_021": (0, {"M1.e": 1}),
    "m1_space_023": (0, {}),
    "m1_short_run": (0, {}),
    "m1_run_100": (0, {}),
    "m1_both_wide": (0, {"M1.e": 1}),
    "m1_width_030": (0, {}),
    "m1_notch": (0, {"M1.e": 1}),
    "m1_shielded": (0, {"M1.e": 2, "M1.f": 2}),
    "m1_both_rules": (0, {"M1.e": 1, "M1.f": 1}),
    "m2_space_023": (0, {"M2.e": 1}),
    "m2_space_025": (0, {}),
    "m4_space_023": (0, {"M4.e": 1}),
    "m5_space_023": (0, {"M5.e": 1}),
    "m3_wide_050": (0, {"M3.f": 1}),
    "m3_wide_070": (0, {}),
    "m3_run_9": (0, {}),
    "m3_width_10": (0, {}),
    "tm2_space_4": (0, {"TM2.bR": 1}),
    "tm2_space_6": (0, {}),
    "tm2_short_run": (0, {}),
    "hier_pair": (1, {"M1.e": 1}),
}
FAULTY = {
    "no_top": "0 top cells",
    "two_tops": "2 top cells",
    "no_activ": "no shapes on Activ",
}


@pytest.fixture(scope="session")
def kit_cases(tmp_path_factory):
    # GDS is never committed, so the generator draws the cases for each session
    folder = tmp_path_factory.mktemp("kit_cases")
    result = subprocess.run([sys.executable, str(GENERATOR), str(folder)], capture_output=True, text=True,
                            check=False)
    if result.returncode != 0:
        pytest.fail(f"the case generator failed:\n{result.stdout}\n{result.stderr}")
    return folder


def run_bench(folder, *cells, netlist=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    options = ["--netlist", str(netlist)] if netlist else []
    return subprocess.run([sys.executable, str(BENCH), "--gds-dir", str(folder), *options, *cells], cwd=ROOT,
                          env=environment, capture_output=True, text=True, check=False)


# the cases

def test_case_set(kit_cases):
    written = {path.stem for path in kit_cases.glob("*.gds")}
    assert written == set(EXPECTED) | set(FAULTY)


def test_generator_stays_out_of_checkout():
    folder = ROOT / "build" / "kit_rules_refused"
    result = subprocess.run([sys.executable, str(GENERATOR), str(folder)], capture_output=True, text=True,
                            check=False)
    assert result.returncode != 0
    assert "inside the checkout" in result.stderr
    assert not folder.exists()


@pytest.mark.parametrize("name", EXPECTED)
def test_counts(kit_cases, name):
    lu_b, firing = EXPECTED[name]
    found = count_violations(kit_cases / f"{name}.gds")
    assert found.lu_b == lu_b
    assert found.wide_space == {rule.name: firing.get(rule.name, 0) for rule in WIDE_SPACE_RULES}
    assert found.wide_space_total == sum(firing.values())
    assert len(found.markers) == lu_b + sum(firing.values())


def test_markers(kit_cases):
    # the strip is reached up to x = 19 um, and the shielded line has a gap on either side
    strip = count_violations(kit_cases / "lu_long_strip.gds").markers
    assert len(strip) == 1 and strip[0][0] == "LU.b"
    assert strip[0][1] == pytest.approx((19 + 36) / 2, abs=0.01)

    shielded = count_violations(kit_cases / "m1_shielded.gds").markers
    places = sorted((rule, round(x, 3), round(y, 3)) for rule, x, y in shielded)
    assert places == [(rule, 6.0, y) for rule in ("M1.e", "M1.f") for y in (12.09, 12.43)]


# inputs that must fail

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        count_violations(tmp_path / "absent.gds")


@pytest.mark.parametrize("kind", ["text", "empty", "truncated"])
def test_garbled_file(kit_cases, tmp_path, kind):
    whole = (kit_cases / "m1_space_021.gds").read_bytes()
    content = {"text": b"this is no layout\n", "empty": b"", "truncated": whole[:len(whole) // 2]}[kind]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(MeasureError):
        count_violations(path)


@pytest.mark.parametrize("name", FAULTY)
def test_faulty_layout(kit_cases, name):
    with pytest.raises(MeasureError, match=FAULTY[name]):
        count_violations(kit_cases / f"{name}.gds")


# the bench

def test_bench_lines(kit_cases):
    result = run_bench(kit_cases, "lu_tie_25", "m1_shielded", "tm2_space_4", "lu_two_areas")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "lu_b_violations = 3",
        "wide_space_violations = 5",
        "lu_tie_25_lu_b = 1",
        "lu_tie_25_wide_space = 0",
        "m1_shielded_lu_b = 0",
        "m1_shielded_wide_space = 4",
        "tm2_space_4_lu_b = 0",
        "tm2_space_4_wide_space = 1",
        "lu_two_areas_lu_b = 2",
        "lu_two_areas_wide_space = 0",
    ]
    assert "tm2_space_4: TM2.bR at (30.000, 8.000) um" in result.stderr


def test_bench_clean(kit_cases):
    result = run_bench(kit_cases, "lu_tie_15", "m2_space_025")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["lu_b_violations = 0", "wide_space_violations = 0"]


@pytest.mark.parametrize("cells", [["lu_tie_15", "absent"], ["no_activ", "lu_tie_15"], ["two_tops"],
                                   ["lu_tie_15", "lu_tie_15"], []])
def test_bench_fails(kit_cases, cells):
    result = run_bench(kit_cases, *cells)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_netlist(kit_cases, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lu_tie_15 a\n.ends\n.SUBCKT m2_space_025 a\n.ends\n")
    result = run_bench(kit_cases, "lu_tie_15", "m2_space_025", netlist=netlist)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("text", [".subckt lu_tie_15 a\n.ends\n", ""], ids=["cell_absent", "empty"])
def test_bench_netlist_fails(kit_cases, tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = run_bench(kit_cases, "lu_tie_15", "m2_space_025", netlist=netlist)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_netlist_missing(kit_cases, tmp_path):
    result = run_bench(kit_cases, "lu_tie_15", netlist=tmp_path / "absent.spice")
    assert result.returncode != 0
    assert result.stdout == ""
