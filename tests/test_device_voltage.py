import numpy as np
import pytest

from measure import MeasureError
from measure.stress import THICK, THIN, Device, assess, flatten, rating, subcircuits

# a top cell over one leaf, with a passive, a continuation line and a dummy
NETLIST = """.subckt top vdd vss a b
xleaf vdd vss a mid leaf
xcap mid vss cap_cmim w=10u l=10u
.ends top
.subckt leaf vdd vss in out
X0 out in vss vss sg13_hv_nmos w=1u l=0.6u
X1 vdd in out vdd sg13_hv_pmos w=2u
+ l=0.4u
X2 vss vss vss vss sg13_hv_nmos w=1u l=2u
C0 out vss 1f
.ends
"""

TIME = np.array([0.0, 1e-6, 2e-6, 3e-6])
SUPPLY = np.full(4, 3.6)


def device(path, model="sg13_hv_nmos", length=1e-6, nets=("d", "g", "s")):
    return Device(path, "leaf", model, length, *nets)


def test_flatten_names_nodes_as_ngspice():
    found = flatten(subcircuits(NETLIST), "top", ["vdd", "0", "inp", "out"], "xdut")
    assert [(item.path, item.drain, item.gate, item.source) for item in found] == [
        ("xdut.xleaf.x0", "xdut.mid", "inp", "0"),
        ("xdut.xleaf.x1", "vdd", "inp", "xdut.mid"),
        ("xdut.xleaf.x2", "0", "0", "0"),
    ]
    assert [item.length for item in found] == pytest.approx([0.6e-6, 0.4e-6, 2e-6])


def test_rating_by_length():
    assert rating("sg13_hv_nmos", 0.6e-6) == THICK
    assert rating("sg13_hv_nmos", 0.45e-6) == THIN
    assert rating("sg13_hv_pmos", 0.5e-6) == THICK
    assert rating("sg13_hv_pmos", 0.4e-6) == THIN
    assert rating("sg13_lv_nmos", 0.13e-6) == THIN


def test_margin_of_known_waveforms():
    voltages = {
        "d": np.array([0.0, 3.0, 0.2, 0.0]),
        "g": np.array([0.0, 0.0, 3.4, 1.0]),
        "s": np.zeros(4),
        "vdd": SUPPLY,
    }
    rows = assess(TIME, voltages, [device("xdut.x1")])
    assert (rows[0].kind, rows[0].time) == ("vgs", 2e-6)
    assert rows[0].margin == pytest.approx(THICK["vgs"] - 3.4)
    assert {row.kind: row.volts for row in rows} == pytest.approx({"vgs": 3.4, "vds": 3.0, "vgd": 3.2, "rail": 0.0})


def test_source_is_the_lower_end_of_an_nmos_either_way_round():
    voltages = {"hi": np.full(4, 3.0), "g": np.full(4, 1.0), "lo": np.zeros(4), "vdd": SUPPLY}
    forward = assess(TIME, voltages, [device("xdut.x1", nets=("hi", "g", "lo"))])
    reverse = assess(TIME, voltages, [device("xdut.x1", nets=("lo", "g", "hi"))])
    assert [(row.kind, row.volts) for row in forward] == [(row.kind, row.volts) for row in reverse]
    assert {row.kind: row.volts for row in forward} == pytest.approx({"vgs": 1.0, "vds": 3.0, "vgd": 2.0, "rail": 0.0})


def test_worst_device_does_not_depend_on_order():
    voltages = {"d": np.array([0.0, 1.0, 1.0, 0.0]), "g": np.array([0.0, 1.0, 1.6, 0.0]), "s": np.zeros(4),
                "vdd": SUPPLY}
    long = device("xdut.long")
    short = device("xdut.short_b", length=0.45e-6)
    twin = device("xdut.short_a", length=0.45e-6)
    for devices in ([long, short, twin], [twin, short, long]):
        rows = assess(TIME, voltages, devices)
        assert (rows[0].device.path, rows[0].kind) == ("xdut.short_a", "vgs")
        assert rows[0].margin * 1e3 == pytest.approx((THIN["vgs"] - 1.6) * 1e3)


def test_over_rating_is_a_negative_margin():
    voltages = {"d": np.array([0.0, 2.0, 2.0, 0.0]), "g": np.array([0.0, 1.0, 1.0, 0.0]), "s": np.zeros(4),
                "vdd": SUPPLY}
    rows = assess(TIME, voltages, [device("xdut.x1", model="sg13_hv_pmos", length=0.4e-6)])
    assert rows[0].kind == "vds"
    assert rows[0].margin == pytest.approx(THIN["vds"] - 2.0)


def test_drain_source_held_to_the_supply():
    voltages = {"d": np.array([0.0, 3.5, 3.6, 0.0]), "g": np.zeros(4), "s": np.zeros(4), "vdd": SUPPLY}
    rows = assess(TIME, voltages, [device("xdut.x1")])
    assert {row.kind: row.margin for row in rows}["vds"] == pytest.approx(THICK["vds"] - 3.6)
    assert THICK["vds"] == pytest.approx(3.6)


def test_node_beyond_a_rail():
    voltages = {"d": np.array([0.0, 3.9, 3.3, 0.0]), "g": np.array([0.0, 0.0, -0.15, 0.0]), "s": np.zeros(4),
                "vdd": np.full(4, 3.3)}
    rows = assess(TIME, voltages, [device("xdut.x1")])
    rail = {row.kind: row for row in rows}["rail"]
    assert (rail.volts, rail.time) == pytest.approx((0.6, 1e-6))
    assert rail.margin == pytest.approx(THICK["rail"] - 0.6)


def test_upper_rail_is_the_highest_supply():
    voltages = {"d": np.array([0.0, 1.2, 1.2, 0.0]), "g": np.zeros(4), "s": np.zeros(4),
                "vdd": np.array([0.0, 0.0, 3.3, 3.3]), "vdd_dig": np.full(4, 1.2)}
    rail = {row.kind: row for row in assess(TIME, voltages, [device("xdut.x1")], ("vdd", "vdd_dig"))}["rail"]
    assert rail.volts == pytest.approx(0.0)
    alone = {row.kind: row for row in assess(TIME, voltages, [device("xdut.x1")])}["rail"]
    assert (alone.volts, alone.time) == pytest.approx((1.2, 1e-6))


def test_dummy_counts_at_zero_volts():
    rows = assess(TIME, {"vdd": SUPPLY}, [device("xdut.x2", nets=("0", "0", "0"))])
    assert len(rows) == 4
    assert all(row.volts == 0 for row in rows)


@pytest.mark.parametrize(
    "voltages, devices, message",
    [
        ({"d": np.zeros(4), "g": np.zeros(4)}, [device("xdut.x1")], "no waveform for node s"),
        ({"d": np.zeros(4), "g": np.zeros(3), "s": np.zeros(4)}, [device("xdut.x1")], "3 points"),
        ({"d": np.array([0, np.nan, 0, 0]), "g": np.zeros(4), "s": np.zeros(4)}, [device("xdut.x1")], "nan"),
        ({}, [], "no device"),
        ({}, [device("xdut.x1", model="other_nmos", nets=("0", "0", "0"))], "no rating"),
    ],
    ids=["missing_node", "short_waveform", "nan", "no_device", "unknown_model"],
)
def test_bad_waveforms(voltages, devices, message):
    with pytest.raises(MeasureError, match=message):
        assess(TIME, voltages, devices)


def test_time_must_increase():
    with pytest.raises(MeasureError, match="not increasing"):
        assess(np.array([0.0, 1e-6, 1e-6, 2e-6]), {}, [device("xdut.x1", nets=("0", "0", "0"))])


@pytest.mark.parametrize(
    "text, message",
    [
        (NETLIST.replace(".ends top", ""), "no .ends"),
        (NETLIST.replace(" l=0.6u", ""), "no gate length"),
        (NETLIST.replace("l=0.6u", "l={length}"), "not a number"),
        (NETLIST.replace("sg13_hv_nmos w=1u l=0.6u", "other_nmos w=1u l=0.6u"), "no rating"),
        (NETLIST.replace("X0 out in vss vss", "M0 out in vss vss"), "bare MOS"),
        (NETLIST.replace("xleaf vdd vss a mid leaf", "xleaf vdd vss a leaf"), "ties 3 nets"),
        (NETLIST.replace("xleaf vdd vss a mid leaf", "xleaf vdd vss a mid nocell"), "no subcircuit nocell"),
    ],
    ids=["open", "no_length", "expression", "other_model", "bare_card", "ports", "missing_cell"],
)
def test_bad_netlists(text, message):
    with pytest.raises(MeasureError, match=message):
        flatten(subcircuits(text), "top", ["vdd", "0", "inp", "out"], "xdut")
