import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from command import ROOT, BenchFailure, bench_body, environment, figure, write_deck  # noqa: E402
from measure import MeasureError, chop, rawfile, runlog  # noqa: E402

DECK = "benches/fold_conductance.sp"
TOP_FILES = ("cells/lr_amp_chop.spice", "cells/lr_core_chop.spice")
TOP_FILES_STEMS = ("lr_amp_chop", "lr_core_chop")
# the default chop rate, clk/32 of 8 MHz
CHOP_PERIOD = 4e-6
STOP = 400e-9
SWEEP = 10e-3
FORCED = tuple(chop.FOLD_NODES) + chop.CASCODE_SOURCES + chop.CASCODE_DRAINS


def fold_switches(netlist):
    """CH2's gate nets by fold node, from the chopped variant flattened as the deck instantiates it."""
    text = "\n".join((ROOT / name).read_text() for name in (DECK,) + TOP_FILES) + "\n" + netlist.read_text()
    return chop.fold_switches(chop.variant_devices(text))


def control(gates, stepping):
    # the overlap comes from a transient of the whole follower, with the choppers and their nets as the drive's load
    # a switch counts as on while its gate is past the middle of its own swing, and a fold node's overlap is the
    # longest time in which its phase-a and phase-b switches are both on, at either edge
    currents = " ".join(f"i(vforce_{net})" for net in FORCED)
    # every sweep finds its operating point anew, since ngspice keeps none. Source stepping finds it within seconds
    # at tt and the hot corners; at the cold ones it failed every time and took most of the run before each sweep
    # (the sign-off run of the working tree after commit ebccc8d), so there the run goes straight to the transient
    # operating point, which at tt and the hot corners made the run several times as long as source stepping did
    # (the clean-clone run of .ci/run on commit 264d33d)
    return "\n".join([
        ".control",
        "optran 1 0 1 10n 10u 2u" if stepping else "optran 0 0 0 10n 10u 2u",
        "op",
        "let op_error_mv = abs(v(out) - v(src)) * 1e3",
        "print op_error_mv",
        "",
        f"tran 0.1n {STOP * 1e9:g}n 0 1n",
        "let stop = time[length(time) - 1]",
        f"if stop < {STOP * 0.9999e9:g}n",
        '  echo "Error: the transient stopped at $&stop s"',
        "  quit 1",
        "end",
        "write fold_overlap.raw " + " ".join(f"v({gate})" for gate in sorted(gates)),
        "",
        "* every forced net held at its operating point, then each fold node and cascode source swept around it",
        f"foreach net {' '.join(FORCED)}",
        "  let level = op1.v(xdut.xcore.$net)",
        "  alter vforce_$net dc = $&level",
        "  alter rforce_$net = 1m",
        "end",
        f"foreach net {' '.join(tuple(chop.FOLD_NODES) + chop.CASCODE_SOURCES)}",
        "  let level = op1.v(xdut.xcore.$net)",
        f"  let low = level - {SWEEP * 1e3:g}m",
        f"  let high = level + {SWEEP * 1e3:g}m",
        f"  dc vforce_$net $&low $&high {SWEEP / 2 * 1e3:g}m",
        f"  write fold_sweep_{{$net}}.raw {currents}",
        "end",
        ".endc",
    ])


def simulate(deck):
    # unlike command.simulate, a transient operating point is taken once the follower error shows it is the
    # amplifier's own
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchFailure(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    problems = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line]
    if problems:
        raise BenchFailure(f"{deck.name}: {problems[0].strip()}")
    runlog.require_follower_operating_point(log, figure(text, "op_error_mv", deck.name))
    return text


def overlap_times(raw, switches):
    plots = rawfile.read_raw(raw)
    if len(plots) != 1:
        raise BenchFailure(f"{raw.name} holds {len(plots)} plots, one expected")
    plot = plots[0]
    time = plot["time"].real
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchFailure(f"the transient stopped at {time[-1]:.6g} s")
    gates = {gate for pair in switches.values() for gate, _ in pair}
    return chop.overlap_times(time, {gate: plot[f"v({gate})"].real for gate in gates}, switches)


def report(nodes):
    for name, node in nodes.items():
        print(f"{name}: static {node.static * 1e6:.4g} uS, overlap {node.overlap * 1e6:.4g} uS over "
              f"{node.overlap_time * 1e9:.4g} ns with R_on {node.resistance:.4g} Ohm and gm "
              f"{node.transconductance * 1e6:.4g} uS")
    print(f"static_us = {max(node.static for node in nodes.values()) * 1e6:.5g}")
    print(f"overlap_us = {max(node.overlap for node in nodes.values()) * 1e6:.5g}")
    print(f"total_us = {max(node.total for node in nodes.values()) * 1e6:.5g}")
    print(f"overlap_ns = {max(node.overlap_time for node in nodes.values()) * 1e9:.5g}")


def main():
    run_dir, header, netlist, vdd = environment()
    if "SIGNOFF_VDD_DIG" not in os.environ:
        raise BenchFailure("SIGNOFF_VDD_DIG is not set; the corners give it")
    params = {"vdd": vdd, "vdd_dig": float(os.environ["SIGNOFF_VDD_DIG"])}
    if "SIGNOFF_VICM" in os.environ:
        params["vicm"] = os.environ["SIGNOFF_VICM"]

    switches = fold_switches(netlist)
    gates = {gate for pair in switches.values() for gate, _ in pair}
    deck = run_dir / "fold_conductance.sp"
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchFailure("SIGNOFF_TEMP is not set; the corners give it")
    # the cold corners are the ones below 0 C
    stepping = float(os.environ["SIGNOFF_TEMP"]) >= 0
    write_deck(deck, "laurel-rail output conductance of the fold nodes in phase a and the fold chopper's overlap",
               header, netlist, bench_body(DECK, control(gates, stepping)), params)
    simulate(deck)

    times = overlap_times(run_dir / "fold_overlap.raw", switches)
    sweeps = chop.fold_sweeps(run_dir)
    report({node: chop.fold_node(node, sweeps, times[node], CHOP_PERIOD) for node in chop.FOLD_NODES})


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, MeasureError, rawfile.RawFileError, KeyError, OSError, ValueError) as error:
        sys.exit(f"fold_conductance: {error}")
