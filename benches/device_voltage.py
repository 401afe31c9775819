import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from command import ROOT, BenchFailure, environment, simulate, write_deck  # noqa: E402
from measure import MeasureError, rawfile, stress  # noqa: E402

# top cell, the files above the leaves, the leaves and the instance line of each variant
VARIANTS = {
    0: ("lr_amp", ("cells/lr_amp.spice", "cells/lr_core.spice"),
        ("lr_input", "lr_summing", "lr_classab", "lr_output", "lr_bias"),
        "xdut vdd 0 inp out out ibias lr_amp"),
    1: ("lr_amp_chop", ("cells/lr_amp_chop.spice", "cells/lr_core_chop.spice"),
        ("lr_input", "lr_summing", "lr_classab", "lr_output", "lr_bias", "lr_chop_in", "lr_chop_fold", "lr_chop_drive"),
        "xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop"),
}

# supply ramp from 0 V in 1 us, a dip to 2.0 V from 3 us to 7 us, then the input into each rail, times in us
DIP_US = 3
STEPS_US = (9, 13, 17)
STOP_US = 21
EVENTS = (("supply ramp", 0), ("supply held", 1), ("dip to 2.0 V", DIP_US),
          ("supply held after the dip", DIP_US + 4), ("input to vss", STEPS_US[0]), ("input to vdd", STEPS_US[1]),
          ("input from vdd to vss", STEPS_US[2]))

# chop edges in us, clear of the supply and input edges
CHOP_DELAY_US = 0.5
CHOP_HALF_PERIOD_US = 2


def event(time, chopped):
    time_us = time * 1e6
    name = [name for name, start in EVENTS if time_us >= start][-1]
    if chopped and time_us >= CHOP_DELAY_US:
        since = (time_us - CHOP_DELAY_US) % CHOP_HALF_PERIOD_US
        if since < 0.1:
            name += f", {since * 1e3:.0f} ns after a chop edge"
    return name


def stimulus():
    to_vss, to_vdd, back = STEPS_US
    return [
        ".param vdd = 3.3",
        ".param vdip = 2.0",
        "",
        "* supply ramp from 0 V in 1 us, dip to 2.0 V and back, as in power_up",
        f"vdd vdd 0 pwl(0 0 1u {{vdd}} {DIP_US}u {{vdd}} {DIP_US + 1}u {{vdip}} {DIP_US + 3}u {{vdip}}"
        f" {DIP_US + 4}u {{vdd}})",
        "emid mid 0 vdd 0 0.5",
        ".include " + str(ROOT / "benches/reference.spice"),
        "xref vdd ibias bench_reference",
        "",
        "* input as a share of vdd through 1 kOhm: mid-supply, then into each rail with 10 ns edges",
        f"vshare share 0 pwl(0 0.5 {to_vss}u 0.5 {to_vss + 0.01}u 0 {to_vdd}u 0 {to_vdd + 0.01}u 1"
        f" {back}u 1 {back + 0.01}u 0)",
        "bin src 0 v = v(share) * v(vdd)",
        "rsrc src inp 1k",
        "",
        "rload out mid 5k",
        "cload out mid 50p",
    ]


def chop_sources():
    # a plain 250 kHz pulse stands in for the clock logic, whose own bench checks it
    return [
        "",
        ".param vdd_dig = 1.2",
        "vdig vdd_dig 0 {vdd_dig}",
        f"vchop chop_src 0 pulse(0 {{vdd_dig}} {CHOP_DELAY_US}u 1n 1n {CHOP_HALF_PERIOD_US * 1e3 - 1:g}n"
        f" {2 * CHOP_HALF_PERIOD_US}u)",
        "rchop chop_src chop 1k",
    ]


def control(nodes):
    # steps of at most 5 ns: with 20 ns the chopped variant stops on a timestep too small at the chop edge
    # inside the dip at ss_cold
    lines = ["", ".control"] + [f"save v({node})" for node in nodes]
    lines += [f"tran 1n {STOP_US}u 0 5n", "write device_voltage.raw", ".endc"]
    return lines


def devices(variant, netlist):
    top, files, leaves, instance = VARIANTS[variant]
    text = "\n".join((ROOT / name).read_text() for name in files) + "\n" + netlist.read_text()
    found = stress.flatten(stress.subcircuits(text), top, instance.split()[1:-1], "xdut")
    empty = [leaf for leaf in leaves if not any(device.cell == leaf for device in found)]
    if empty:
        raise BenchFailure(f"no kit MOS device found in {', '.join(empty)}")
    return found


def waveforms(raw, nodes):
    plots = rawfile.read_raw(raw)
    if len(plots) != 1:
        raise BenchFailure(f"{raw.name} holds {len(plots)} plots, one expected")
    try:
        time = plots[0]["time"]
        voltages = {node: plots[0][f"v({node})"] for node in nodes}
    except KeyError as error:
        raise BenchFailure(f"{raw.name}: {error}") from None
    if time[-1] < STOP_US * 1e-6 * (1 - 1e-6):
        raise BenchFailure(f"the transient stopped at {time[-1]:.6g} s")
    return time, voltages


LABELS = {"vgs": "vgs", "vds": "vds", "vgd": "vgd", "rail": "beyond a rail by"}


def describe(row, count, chopped):
    device = row.device
    more = f" and {count - 1} alike" if count > 1 else ""
    return (f"{device.path}{more} ({device.cell}, {device.model} {device.length * 1e6:.3g} um, gate {device.gate},"
            f" channel {device.drain} {device.source}), {LABELS[row.kind]} {row.volts:.4f} V against {row.rating:.2f} V"
            f" at {row.time * 1e6:.3f} us, {event(row.time, chopped)}")


def report(rows, count, chopped):
    over = {}
    for row in rows:
        if row.margin < 0:
            over.setdefault(row.device.path, row)

    # parallel fingers of one drawn device go on one line, at the worst of them
    alike = {}
    for row in over.values():
        device = row.device
        key = (device.cell, device.model, device.length, device.gate, frozenset((device.drain, device.source)))
        alike.setdefault(key, []).append(row)

    print(f"margin_mv = {rows[0].margin * 1e3:.5g}")
    print(f"over_count = {len(over)}")
    print(f"devices = {count}")
    print("worst: " + describe(rows[0], 1, chopped))
    for group in alike.values():
        print("over: " + describe(group[0], len(group), chopped))


def main():
    run_dir, header, netlist, vdd = environment()
    variant = os.environ.get("SIGNOFF_VARIANT")
    if variant is None:
        raise BenchFailure("SIGNOFF_VARIANT is not set; the row's at key sets it")
    # a sweep on the command line passes the value as a number, 1.0 for 1
    if variant.strip() not in ("0", "1", "0.0", "1.0"):
        raise BenchFailure(f"SIGNOFF_VARIANT is {variant!r}, neither 0 (plain) nor 1 (chopped)")
    variant = int(float(variant))
    top, files, _, instance = VARIANTS[variant]

    found = devices(variant, netlist)
    supplies = ("vdd", "vdd_dig") if variant == 1 else ("vdd",)
    nodes = sorted({net for device in found for net in (device.drain, device.gate, device.source)} - {"0"}
                   | set(supplies))

    params = {"vdd": vdd}
    body = [f".include {ROOT / name}" for name in files] + [""] + stimulus()
    if variant == 1:
        if "SIGNOFF_VDD_DIG" not in os.environ:
            raise BenchFailure("SIGNOFF_VDD_DIG is not set; the corners give it")
        params["vdd_dig"] = float(os.environ["SIGNOFF_VDD_DIG"])
        body += chop_sources()
    body += ["", instance] + control(nodes)
    deck = run_dir / "device_voltage.sp"
    write_deck(deck, f"laurel-rail device voltages of {top}, power-up, dip and steps into each rail", header, netlist,
               body, params)
    simulate(deck)

    time, voltages = waveforms(run_dir / "device_voltage.raw", nodes)
    report(stress.assess(time, voltages, found, supplies), len(found), variant == 1)


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, MeasureError, rawfile.RawFileError, OSError, ValueError) as error:
        sys.exit(f"device_voltage: {error}")
