import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("chop_flow", ROOT / "benches/chop_flow.py")
chop_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chop_flow)
BenchFailure = chop_flow.BenchFailure

MARKERS = """violation type: Short
\tsrcs: net5 net6
\tbbox = ( 60.48, 71.085 ) - ( 60.56, 71.235 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net7 PIN/X
\tcongestion information: 0
\tbbox = ( 12.0, 14.5 ) - ( 12.2, 14.6 ) on Layer Metal3
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

STA = """check_setup begin
check_setup end
clock_period_ns = 62.500000
worst slack max 48.6470
worst slack min 0.6100
unrouted = 0
"""


def metrics(**values):
    return json.dumps(dict({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0},
                           **values))


def test_route_drc_counts_markers():
    assert chop_flow.route_drc(metrics(detailedroute__route__drc_errors=2), MARKERS) == 2
    assert chop_flow.route_drc(metrics(), "") == 0


@pytest.mark.parametrize("metrics_text, report", [
    (metrics(detailedroute__route__drc_errors=1), MARKERS),
    (metrics(), "violation type: Short\n"),
    (metrics(detailedroute__route__drc_errors=2), MARKERS + "garbled marker\n"),
    (metrics(detailedroute__route__drc_errors="2"), MARKERS),
    (json.dumps({}), ""),
    ("{not json", ""),
])
def test_route_drc_fails_on_disagreement_or_garbage(metrics_text, report):
    with pytest.raises(BenchFailure):
        chop_flow.route_drc(metrics_text, report)


def test_antenna_takes_the_last_check():
    assert chop_flow.antenna(metrics(detailedroute__antenna__violating__nets=1), ROUTE_LOG) == 1


@pytest.mark.parametrize("metrics_text, log", [
    (metrics(), ROUTE_LOG),
    (metrics(detailedroute__antenna__violating__nets=1), "[INFO DRT-0199]   Number of violations = 0.\n"),
    (json.dumps({"detailedroute__route__drc_errors": 0}), ROUTE_LOG),
])
def test_antenna_fails_without_a_matching_check(metrics_text, log):
    with pytest.raises(BenchFailure):
        chop_flow.antenna(metrics_text, log)


def test_timing_known_answer():
    assert chop_flow.timing(STA, "slow") == (0.61, 0)
    setup_first = STA.replace("max 48.6470", "max -0.2500")
    assert chop_flow.timing(setup_first, "slow") == (-0.25, 0)


@pytest.mark.parametrize("text", [
    STA.replace("worst slack min 0.6100\n", ""),
    STA.replace("worst slack min 0.6100", "worst slack min INF?"),
    STA.replace("worst slack min 0.6100", "worst slack min INF"),
    STA + "worst slack max 1.0\n",
    STA.replace("62.500000", "100.000000"),
    STA.replace("check_setup end", "Warning: There is 1 unclocked register.\ncheck_setup end"),
    STA.replace("check_setup begin\ncheck_setup end\n", ""),
    STA.replace("unrouted = 0", "unrouted = none"),
    "",
])
def test_timing_fails_on_garbled_or_missing_lines(text):
    with pytest.raises(BenchFailure):
        chop_flow.timing(text, "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchFailure):
        chop_flow.read(tmp_path / "5_route_drc.rpt")
