import pytest

from measure import MeasureError
from measure.netlist import kit_devices, subckt_devices

SCHEMATIC = """* two cells
.subckt lr_output vdd vss gp gn out cp cn
xmp out gp vdd vdd sg13_hv_pmos w=900u l=0.5u ng=90
xmn out gn vss vss sg13_hv_nmos w=450u l=0.6u
+ ng=50
xccp out cp cap_cmim w=64.55u l=64.55u
.ends lr_output
.subckt other a b
xmn a b a b sg13_hv_nmos w=1u l=1u
.ends
"""

# fingers of an extraction, one of them with drain and source the other way round
EXTRACTED = """.subckt lr_output vdd vss gp gn out cp cn
X0 out gn vss vss sg13_hv_nmos ad=1.71p w=9u l=0.6u
X1 vss gn out vss sg13_hv_nmos ad=1.71p w=9u l=0.6u
X2 out gp vdd vdd sg13_hv_pmos w=10u l=0.5u
X3 vss vss vss vss sg13_hv_nmos w=9u l=0.6u
C0 out vss 1f
.ends
"""


def test_subckt_devices():
    devices = subckt_devices(SCHEMATIC, "lr_output")
    assert [device.name for device in devices] == ["xmp", "xmn", "xccp"]
    assert devices[1].nodes == ["out", "gn", "vss", "vss"]
    assert devices[1].model == "sg13_hv_nmos"
    assert devices[2].model == "cap_cmim"


def test_kit_devices_by_nets():
    assert [device.name for device in kit_devices(SCHEMATIC, "lr_output", "sg13_hv_nmos", gate="gn")] == ["xmn"]
    found = kit_devices(EXTRACTED, "lr_output", "sg13_hv_nmos", gate="gn", channel=("out", "vss"))
    assert [device.name for device in found] == ["x0", "x1"]
    assert kit_devices(EXTRACTED, "lr_output", "sg13_hv_pmos", gate="gn") == []


@pytest.mark.parametrize(
    "text, message",
    [
        (SCHEMATIC, "no subcircuit"),
        (SCHEMATIC.replace(".ends lr_output", ""), "no .ends|defined twice"),
        (SCHEMATIC + SCHEMATIC, "defined twice"),
        ("+ xmn a b\n" + SCHEMATIC, "continuation"),
        (".subckt lr_input a\nxbad\n.ends\n", "unreadable"),
    ],
    ids=["missing", "open", "twice", "leading_continuation", "garbled"],
)
def test_bad_netlists(text, message):
    cell = "lr_input" if "lr_input" in text else ("lr_missing" if message == "no subcircuit" else "lr_output")
    with pytest.raises(MeasureError, match=message):
        subckt_devices(text, cell)


def test_kit_device_with_three_nodes():
    text = ".subckt lr_output a b\nx1 a b sg13_hv_nmos w=1u\n.ends\n"
    with pytest.raises(MeasureError, match="four expected"):
        kit_devices(text, "lr_output", "sg13_hv_nmos")
