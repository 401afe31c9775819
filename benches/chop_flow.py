import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from command import BenchFailure  # noqa: E402

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parent.parent)
RESULTS = "results/ihp-sg13g2/lr_chop_clock/base"
REPORTS = "reports/ihp-sg13g2/lr_chop_clock/base"
LOGS = "logs/ihp-sg13g2/lr_chop_clock/base"
LIBERTY = {
    "slow": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCK_PERIOD_NS = 62.5
DRC_LINE = re.compile(r"\s*(violation type:.*|srcs:.*|bbox = .*|congestion information.*)", re.IGNORECASE)


def read(path):
    if not path.is_file():
        raise BenchFailure(f"{path} is missing")
    return path.read_text()


def route_count(metrics_text, name):
    try:
        value = json.loads(metrics_text).get(name)
    except (json.JSONDecodeError, AttributeError) as error:
        raise BenchFailure(f"5_2_route.json: {error}") from None
    if not isinstance(value, int) or isinstance(value, bool):
        raise BenchFailure(f"5_2_route.json: {name} is {value!r}, not a count")
    return value


def route_drc(metrics_text, report_text):
    """Routing DRC markers of the detailed router, from its metrics and its marker report, which must agree."""
    count = route_count(metrics_text, "detailedroute__route__drc_errors")
    markers = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise BenchFailure(f"5_route_drc.rpt: unread line '{line.strip()}'")
        markers += line.strip().lower().startswith("violation type:")
    if markers != count:
        raise BenchFailure(f"5_route_drc.rpt holds {markers} markers, 5_2_route.json counts {count}")
    return count


def antenna(metrics_text, log_text):
    """Nets that break the antenna rule after detailed routing, from the metrics and the router's last check."""
    nets = route_count(metrics_text, "detailedroute__antenna__violating__nets")
    checks = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log_text, re.MULTILINE)
    if not checks:
        raise BenchFailure("5_2_route.log holds no antenna check")
    if int(checks[-1]) != nets:
        raise BenchFailure(f"5_2_route.log's last antenna check finds {checks[-1]} nets, 5_2_route.json {nets}")
    return nets


def timing(text, corner):
    """Worst setup or hold slack, the clock period and the unrouted nets from one corner's OpenROAD run."""
    setup = re.findall(r"^worst slack max (\S+)$", text, re.MULTILINE)
    hold = re.findall(r"^worst slack min (\S+)$", text, re.MULTILINE)
    period = re.findall(r"^clock_period_ns = (\S+)$", text, re.MULTILINE)
    unrouted = re.findall(r"^unrouted = (\d+)$", text, re.MULTILINE)
    for name, found in (("setup slack", setup), ("hold slack", hold), ("clock period", period), ("unrouted", unrouted)):
        if len(found) != 1:
            raise BenchFailure(f"{corner}: {len(found)} lines of {name}, one expected")
    try:
        slacks = [float(setup[0]), float(hold[0])]
        period_ns = float(period[0])
    except ValueError:
        raise BenchFailure(f"{corner}: slack '{setup[0]}', '{hold[0]}' or period '{period[0]}' is not a number") from None
    # an infinite slack means that no path was timed
    if not all(math.isfinite(slack) for slack in slacks):
        raise BenchFailure(f"{corner}: slack {setup[0]} or {hold[0]} is not finite, so no path was timed")
    if abs(period_ns - CLOCK_PERIOD_NS) > 1e-6:
        raise BenchFailure(f"{corner}: clk has a period of {period_ns} ns, not {CLOCK_PERIOD_NS} ns")
    setup_text = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if setup_text is None:
        raise BenchFailure(f"{corner}: the constraint check did not run")
    if setup_text.group(1).strip():
        raise BenchFailure(f"{corner}: check_setup reports '{setup_text.group(1).strip().splitlines()[0]}'")
    return min(slacks), int(unrouted[0])


def run(command, folder, log, env=None):
    if shutil.which(command[0]) is None:
        raise BenchFailure(f"{command[0]} is not on PATH")
    with open(folder / log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env, check=False)
    if result.returncode != 0:
        raise BenchFailure(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


def main():
    for name in ("SIGNOFF_DIR", "PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise BenchFailure(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    work = folder / "flow"
    env = dict(os.environ, FLOW_WORK=str(work), FLOW_CORES="2")
    run(["bash", str(ROOT / "logic/flow.sh")], folder, "flow.log", env)

    metrics = read(work / LOGS / "5_2_route.json")
    drc = route_drc(metrics, read(work / REPORTS / "5_route_drc.rpt"))
    antennas = antenna(metrics, read(work / LOGS / "5_2_route.log"))

    slacks = {}
    unrouted = set()
    for corner, liberty in LIBERTY.items():
        path = Path(os.environ["PDK_ROOT"]) / liberty
        if not path.is_file():
            raise BenchFailure(f"{path} is missing")
        env = dict(os.environ, CHOP_FLOW_LIBERTY=str(path), CHOP_FLOW_RESULTS=str(work / RESULTS),
                   CHOP_FLOW_SDC=str(ROOT / "logic/flow/lr_chop_clock.sdc"))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "benches/chop_flow.tcl")],
                   folder, f"sta_{corner}.log", env)
        slacks[corner], nets = timing(text, corner)
        unrouted.add(nets)
    if len(unrouted) != 1:
        raise BenchFailure(f"the two corners count {sorted(unrouted)} unrouted nets")

    nets = unrouted.pop()
    print(f"violations = {drc + antennas + nets}")
    print(f"drc = {drc}")
    print(f"antenna_nets = {antennas}")
    print(f"unrouted_nets = {nets}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, OSError, ValueError) as error:
        sys.exit(f"chop_flow: {error}")
