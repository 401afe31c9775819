#!/usr/bin/env python3
"""Write doc/mirror_relation.rst: the first-order mismatch relation beside 50-sample mismatch runs.

Generated output of runs outside CI (make mirror-relation):
    python3 doc/mirror_relation.py > doc/mirror_relation.rst
"""
import csv
import datetime
import math
import re
import subprocess
import sys
import textwrap
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit
import mirror_sizing as sizing

CONFIG = "signoff/laurel_rail.toml"
OFFSET_RUN = kit.ROOT / "build/doc/mirror_relation/offset"
SEEDS = range(1, 51)
JOBS = 3
VDD = kit.CORNERS["tt"][1]
COMMON_MODES = (("0.2 V", 0.2, "0.2"), ("mid-supply", VDD / 2, "vdd/2"), ("vdd - 0.2 V", VDD - 0.2, "vdd-0.2"))
MID = 1
TYPICAL = ("ids", "vgs", "vds", "vsb", "gm", "gds", "gmb", "w", "l", "nf")
SAMPLED = ("ids", "vgs", "vds", "vsb")
INPUTS = ("cells", "layout", "measure", "benches/offset.sp", "benches/op_check.py", "benches/reference.spice",
          "signoff/laurel_rail.toml", "signoff/laurel_rail.limits.toml")

# 95 % of the sigmas of 50 samples lie within this fraction of the true sigma
SPREAD = 1.96 / math.sqrt(2 * (len(SEEDS) - 1))

# a mirror whose output carries less than this at mid-supply is shown where it carries the most
IDLE = 1e-6

REASONS = {
    "pmos output to replica": (
        "VSG of xmp is VSG(xsp1) + VSG(xsp2) - VSG(xcp), so the ratio also carries the mismatch of xcp against xsp2, "
        "scaled up by the overdrive of xcp over that of xmp. It also follows the share of the right branch that xcp "
        "takes, which the NMOS half of the control sets, because xmp and xmn carry the same quiescent current."),
    "nmos output to replica": (
        "VGS of xmn is VGS(xsn1) + VGS(xsn2) - VGS(xcn), so the ratio also carries the mismatch of xcn against xsn2, "
        "scaled up by the overdrive of xcn over that of xmn. It also follows the share of the right branch that xcn "
        "takes, which the PMOS half of the control sets, because xmp and xmn carry the same quiescent current."),
    "pmos control to replica": (
        "The control device xcp does not share a source with xsp2. Its source is gp, and its current is what xcn "
        "leaves of the right branch, so the ratio follows the mismatch of the NMOS half and of the summing circuit."),
    "nmos control to replica": (
        "The control device xcn does not share a source with xsn2. Its source is gn, and its current is what xcp "
        "leaves of the right branch, so the ratio follows the mismatch of the PMOS half and of the summing circuit."),
    "pmos control to floating copy": (
        "The source of xfp is fl_top, which the left branch sets, and its current is what xfn leaves of that branch. "
        "The ratio therefore carries xfn against xcn and the left-branch current from the top source, the "
        "pair-current copy and the bottom mirror."),
    "nmos control to floating copy": (
        "The source of xfn is fl_bot, which the left branch sets, and its current is what xfp leaves of that branch. "
        "The ratio therefore carries xfp against xcp and the left-branch current from the top source, the "
        "pair-current copy and the bottom mirror."),
}


# the kit draws the width and length of each instance once, whatever its gate area, so a device drawn as single-finger
# instances averages its length draws over its fingers
PER_INSTANCE = (
    f"The kit draws the width and length of each instance once, with a sigma of {sizing.SIGMA_L * 1e9:.0f} nm each "
    "for sg13_hv_nmos and sg13_hv_pmos, whatever the instance's gate area; only the threshold and current-factor "
    "draws scale with the area. The relation's length term is that of one draw a device, as in the schematic, which "
    "holds one instance a device. The extracted leaves of the offset run hold one instance a finger, each with its "
    "own draw, so there the length term of a device of n fingers falls by the square root of n. This sets the "
    "extracted offset below the relation where the 0.5 um PMOS pairs work.")
# an extracted offset row outside the spread, with what sets its length term
OFFSET_REASONS = {
    ("extracted", "0.2 V"): (
        "The NMOS pairs are off, and the PMOS main and boost pairs, 0.5 um long in 16 fingers each, give the "
        "largest length terms of the relation."),
    ("extracted", "mid-supply"): (
        "The PMOS main pair, 0.5 um long in 16 fingers, gives the largest length term of the relation, and the NMOS "
        "main pair, 1 um long, about half as much."),
}
LEAVES = ("lr_input", "lr_summing", "lr_classab", "lr_output")
MOS = re.compile(r"^x\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_hv_([np])mos\b(.*)$", re.I)


def device(block, name):
    return f"xdut.xcore.{'xab' if name.startswith('xab.') else block}.{name.split('.')[-1]}"


def deck(seed):
    header = kit.header("tt")
    if seed is not None:
        header = [re.sub(r"(cornerMOShv\.lib mos_tt)$", r"\1_mismatch", line) for line in header]
        header.append(f".option seed={seed}")
    lines = ["mirror relation operating points"] + header + [
        "vdd vdd 0 {vdd}", "iref vdd ibias 10u", "vin inp 0 {vdd/2}",
        "xdut vdd 0 inp out out ibias lr_amp", "rl out mid 5k", "cl out mid 50p", "vmid mid 0 {vdd/2}",
        ".control"]
    params = TYPICAL if seed is None else SAMPLED
    for point, (_, vicm, _) in enumerate(COMMON_MODES):
        lines += [f"alter vin dc = {vicm}", "op", f"echo point {point}", "print v(out) - v(inp)"]
        lines += [f"print @n.{name}.nsg13_hv_{kind}[{param}]" for name, kind in sizing.probes() for param in params]
    return lines + [".endc"]


def operating_points(seed):
    """Values of every probed device at each common mode, as {point: {(device, parameter): value}}."""
    stdout = kit.run(deck(seed))
    points = {}
    values = None
    for line in stdout.splitlines():
        if match := re.match(r"^point (\d+)$", line):
            values = points.setdefault(int(match[1]), {})
        elif match := re.match(r"^@n\.(\S+)\.nsg13_hv_[np]mos\[(\w+)\] = (\S+)$", line):
            values[(match[1], match[2])] = float(match[3])
        elif match := re.match(r"^v\(out\) - v\(inp\) = (\S+)$", line):
            values["vos"] = float(match[1])
    expected = len(sizing.probes()) * len(TYPICAL if seed is None else SAMPLED) + 1
    if sorted(points) != list(range(len(COMMON_MODES))) or any(len(v) != expected for v in points.values()):
        sys.exit(f"mirror_relation: the run with seed {seed} gave {[len(v) for v in points.values()]} values "
                 f"at its common modes, {expected} expected at each")
    return seed, points


def own_change(sample, typical, name):
    # the device's own share of its current change: its VGS, VDS and VSB moves are taken out through gm, gds and gmb
    current = abs(typical[(name, "ids")])
    moved = (typical[(name, "gm")] * (sample[(name, "vgs")] - typical[(name, "vgs")])
             + typical[(name, "gds")] * (sample[(name, "vds")] - typical[(name, "vds")])
             - typical[(name, "gmb")] * (sample[(name, "vsb")] - typical[(name, "vsb")]))
    return abs(sample[(name, "ids")]) / current - 1 - moved / current


def sigma(values):
    return float(np.std(values, ddof=1))


def predicted_offset(values, fingers=False):
    """The offset sigma of the input pairs and the offset mirrors, as the mirror sizing table computes it.

    With fingers, each device's length term is taken over its fingers, as single-finger instances draw it."""
    gm_in = sum(values[(f"xdut.xcore.xin.{name}", "gm")] for name in ("xn2", "xnb2", "xp2", "xpb2"))
    total = 0.0
    for _, block, first, second, kind in sizing.PAIRS:
        a, b = f"xdut.xcore.{block}.{first}", f"xdut.xcore.{block}.{second}"
        area = values[(a, "w")] * values[(a, "l")] * 1e12
        veff = 2 * abs(values[(b, "ids")]) / values[(b, "gm")]
        threshold = 2 * sizing.A_VT[kind] ** 2 / area
        draws = (1 / values[(a, "nf")] + 1 / values[(b, "nf")]) if fingers else 2
        factor = 2 * sizing.A_BETA[kind] ** 2 / area + draws * (sizing.SIGMA_L / values[(a, "l")]) ** 2
        total += (values[(b, "gm")] / gm_in) ** 2 * (threshold + (veff / 2) ** 2 * factor)
    for _, block, first, second, kind, moves in sizing.MIRRORS:
        if moves != "offset":
            continue
        a, b = device(block, first), device(block, second)
        current = abs(values[(b, "ids")])
        veff = 2 * current / values[(b, "gm")]
        vt, beta, length, relative = sizing.sigma_mirror(kind, values[(a, "w")], values[(a, "l")], values[(b, "w")],
                                                         values[(b, "l")], veff)
        if fingers:
            length = sizing.SIGMA_L * math.sqrt(1 / (values[(a, "l")] ** 2 * values[(a, "nf")])
                                                + 1 / (values[(b, "l")] ** 2 * values[(b, "nf")]))
            relative = math.sqrt(vt ** 2 + beta ** 2 + length ** 2)
        total += (relative * current / gm_in) ** 2
    return math.sqrt(total)


def own_overdrive(kind, values, a, b):
    """The relation with each device at its own overdrive, for mirrors whose devices carry unequal currents."""
    vt, rest = 0.0, 0.0
    for name in (a, b):
        area = values[(name, "w")] * values[(name, "l")] * 1e12
        veff = 2 * abs(values[(name, "ids")]) / values[(name, "gm")]
        vt += (2 * sizing.A_VT[kind] / veff) ** 2 / area
        rest += sizing.A_BETA[kind] ** 2 / area + (sizing.SIGMA_L / values[(name, "l")]) ** 2
    return math.sqrt(vt + rest)


def extracted_offset():
    command = ["signoff", "sim", CONFIG, "offset", "--corner", "tt", "-j", str(JOBS),
               "--out", str(OFFSET_RUN.relative_to(kit.ROOT))]
    result = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"mirror_relation: {' '.join(command)} exited with {result.returncode}\n{result.stdout[-2000:]}"
                 f"{result.stderr[-2000:]}")
    trailer = re.search(r"^Not a sign-off\. (.*); runs in \S+$", result.stdout, re.M)
    if not trailer or trailer[1] != "Schematic of lr_bias":
        sys.exit("mirror_relation: signoff sim did not report the extracted leaves with the schematic of lr_bias")
    seeds = sorted(int(match[1]) for deck in OFFSET_RUN.glob("spec/offset/*/run.sp")
                   if (match := re.search(r"^\.option seed=(\d+)\b", deck.read_text(), re.M)))
    if seeds != sorted(list(SEEDS) * len(COMMON_MODES)):
        sys.exit(f"mirror_relation: the offset decks under {OFFSET_RUN} do not hold seeds {SEEDS[0]} to {SEEDS[-1]} "
                 "at each common mode")
    sigmas = {}
    with open(OFFSET_RUN / "spec/values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            match = re.fullmatch(r"tt vicm=(\S+), sigma of (\d+) samples", row["where"])
            if row["row"] == "offset_sigma" and match and int(match[2]) == len(SEEDS):
                sigmas[match[1]] = float(row["value"])
    if sorted(sigmas) != sorted(expression for _, _, expression in COMMON_MODES):
        sys.exit(f"mirror_relation: {OFFSET_RUN}/spec/values.csv gave offset sigmas at {sorted(sigmas)}")
    # the extracted leaves of the run hold each schematic device of n fingers as n instances of one finger
    for leaf in LEAVES:
        extracted = OFFSET_RUN / "netlists" / f"{leaf}.spice"
        text = extracted.read_text()
        if re.search(r"\b(?:ng|nf)=(?!1\b)", text, re.I):
            sys.exit(f"mirror_relation: {extracted} holds an instance of more than one finger")
        if not fingers(extracted) or fingers(extracted) != fingers(kit.ROOT / "cells" / f"{leaf}.spice"):
            sys.exit(f"mirror_relation: the fingers of {extracted} are not those of cells/{leaf}.spice")
    return " ".join(command[:-2]), sigmas


def fingers(path):
    """(type, length, finger width) of every MOS finger of a netlist, counted; a dummy (drain and source on one
    net) carries no current and is left out."""
    counts = Counter()
    for line in path.read_text().splitlines():
        if not (match := MOS.match(line)):
            if re.search(r"\bsg13_hv_[np]mos\b", line) and not line.startswith("*"):
                sys.exit(f"mirror_relation: {path}: unparsed device line: {line}")
            continue
        if match[1] == match[2]:
            continue
        params = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", match[4])}
        if not all(re.fullmatch(r"[\d.]+u", params.get(key, "")) for key in ("w", "l")) or params.get("m", "1") != "1":
            sys.exit(f"mirror_relation: {path}: unparsed device line: {line}")
        count = int(params.get("ng", "1"))
        width = float(params["w"][:-1]) / count
        counts[(match[3].lower(), float(params["l"][:-1]), round(width, 4))] += count
    return counts


def verdict(ratio):
    return "within" if abs(ratio - 1) <= SPREAD else "outside"


def paragraph(text):
    # a command in double backquotes stays on one line
    text = re.sub(r"``.*?``", lambda match: match[0].replace(" ", "\u00a0"), text)
    lines = textwrap.wrap(text, width=115, break_on_hyphens=False)
    # a wrapped line that starts like a list item would turn into one
    if any(re.match(r"[-+*] |\d+[.)] ", line) for line in lines[1:]):
        lines = textwrap.wrap(text, width=110, break_on_hyphens=False)
    return [line.replace("\u00a0", " ") for line in lines] + [""]


def simple_table(header, rows, widths, align):
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{cell:<{width}}" if side == "<" else f"{cell:>{width}}"
                        for cell, width, side in zip(cells, widths, align)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def main():
    commit = kit.git("rev-parse", "--short", "HEAD").strip()
    changes = [line[3:] for line in kit.git("status", "--porcelain", "--untracked-files=no", "--", *INPUTS).splitlines()]
    signoff, ngspice = kit.versions()
    date = datetime.date.today().isoformat()

    # typical and sampled operating points
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = dict(pool.map(operating_points, [None, *SEEDS]))
    typical = runs.pop(None)
    offset_command, extracted = extracted_offset()

    # mirrors
    mirror_rows = []
    outside = []
    for label, block, first, second, kind, moves in sizing.MIRRORS:
        a, b = device(block, first), device(block, second)
        point = MID
        if abs(typical[MID][(b, "ids")]) < IDLE:
            point = max(typical, key=lambda index: abs(typical[index][(b, "ids")]))
        values = typical[point]
        current = abs(values[(b, "ids")])
        veff = 2 * current / values[(b, "gm")]
        relation = sizing.sigma_mirror(kind, values[(a, "w")], values[(a, "l")], values[(b, "w")], values[(b, "l")],
                                       veff)[3]
        ratio = current / abs(values[(a, "ids")])
        measured = sigma([abs(runs[seed][point][(b, "ids")]) / abs(runs[seed][point][(a, "ids")]) / ratio - 1
                          for seed in SEEDS])
        alone = sigma([own_change(runs[seed][point], values, b) - own_change(runs[seed][point], values, a)
                       for seed in SEEDS])
        names = f"{first.split('.')[-1]} / {second.split('.')[-1]}"
        mirror_rows.append([label, names, COMMON_MODES[point][0], f"{current * 1e6:.1f}", f"{veff:.3f}",
                            f"{relation * 100:.2f}", f"{measured * 100:.2f}", f"{alone * 100:.2f}",
                            f"{measured / relation:.2f}", verdict(measured / relation)])
        if verdict(measured / relation) == "outside":
            if label not in REASONS:
                sys.exit(f"mirror_relation: {label} is {measured / relation:.2f} times the relation, outside the "
                         "spread, and has no written reason")
            unequal = own_overdrive(kind, values, a, b)
            outside.append((label, measured, relation, alone, unequal))

    # offset
    offset_rows = []
    offset_outside = []
    for point, (label, _, expression) in enumerate(COMMON_MODES):
        relation = predicted_offset(typical[point]) * 1e3
        schematic = sigma([runs[seed][point]["vos"] for seed in SEEDS]) * 1e3
        drawn = extracted[expression]
        offset_rows.append([label, f"{relation:.2f}", f"{schematic:.2f}", f"{schematic / relation:.2f}",
                            verdict(schematic / relation), f"{drawn:.2f}", f"{drawn / relation:.2f}",
                            verdict(drawn / relation)])
        for source, value in (("schematic", schematic), ("extracted", drawn)):
            if verdict(value / relation) == "within":
                continue
            if (source, label) not in OFFSET_REASONS:
                sys.exit(f"mirror_relation: the {source} offset sigma at {label} is {value / relation:.2f} times "
                         "the relation, outside the spread, and has no written reason")
            # the written reason stands only where the relation with its length term over the fingers holds
            fingered = predicted_offset(typical[point], fingers=True) * 1e3
            if source != "extracted" or verdict(value / fingered) == "outside":
                sys.exit(f"mirror_relation: the {source} offset sigma at {label} is {value / relation:.2f} times "
                         f"the relation and {value / fingered:.2f} times the relation over each device's fingers, "
                         "so its written reason does not hold")
            offset_outside.append((source, label, value, relation, fingered))

    changed = f", with uncommitted changes to {', '.join(changes)}" if changes else ""
    out = ["Mirror relation against mismatch runs", "======================================", ""]
    out += paragraph(f"Generated by doc/mirror_relation.py (make mirror-relation) on commit {commit}{changed}, {date}, "
                     f"with {signoff} and {ngspice}. Do not edit by hand.")
    out += paragraph("Every mirror of the summing circuit and the class-AB path is sized from the first-order relation "
                     "(sigma dI/I)^2 = 4 sigma_VT^2 / Veff^2 + sigma_beta^2 + (3 nm x sqrt(1/L1^2 + 1/L2^2))^2 of the "
                     "mirror sizing table, with the kit's mismatch parameters and the sizes and operating point of the "
                     "schematic. Veff is 2 I / gm of the second device, as in that table. The prediction is set here beside the sigma of "
                     f"{len(SEEDS)} mismatch samples.")
    out += ["Runs", "----", ""]
    out += paragraph("The mirror runs are operating points of the schematic of every block, with the whole amplifier "
                     "as a unity-gain follower driving 5 kOhm and 50 pF to mid-supply and 10 uA into ibias, at tt "
                     "(3.3 V, 27 C). They take the section mos_tt_mismatch of the kit's cornerMOShv.lib and ngspice "
                     f"seeds {SEEDS[0]} to {SEEDS[-1]} (.option seed), one a sample. Each sample runs at the three "
                     "input common modes in turn, so every common mode sees the same draws. The typical operating "
                     "point comes from the section mos_tt on the same deck.")
    out += paragraph(f"The extracted offset comes from ``{offset_command}``, which runs the offset bench on the "
                     "extracted leaves lr_input, lr_summing, lr_classab and lr_output with the schematic of lr_bias, "
                     f"with seeds {SEEDS[0]} to {SEEDS[-1]} at each common mode, as its decks show.")
    out += paragraph(f"The sigma of {len(SEEDS)} samples lies within {SPREAD * 100:.0f} % of the true sigma in 95 % of "
                     f"runs, so a ratio of run to relation from {1 - SPREAD:.2f} to {1 + SPREAD:.2f} is within the "
                     "spread.")

    out += ["Mirrors", "-------", ""]
    out += paragraph("The run column is the sigma of the output device's current over the input device's current, "
                     "relative to its typical value. The equal-VGS column takes the same samples with each device's "
                     "own change of VGS, VDS and VSB removed through its gm, gds and gmb at the typical operating "
                     "point, which leaves the pair's own mismatch. Each mirror is shown at mid-supply, except the "
                     "boost and switch copies, which carry current only near one rail.")
    header = ["mirror", "devices", "common mode", "I uA", "Veff V", "relation %", "run %", "equal VGS %",
              "run/rel", "spread"]
    widths = [29, 11, 11, 6, 6, 10, 6, 11, 7, 7]
    out += simple_table(header, mirror_rows, widths, "<<<>>>>>><")
    out += paragraph("Every ratio of the class-AB path also carries other devices of the circuit, within the spread "
                     "or not, so for those rows the equal-VGS column is the test of the relation.")

    if outside:
        out += ["Rows outside the spread", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
        out += paragraph("Each row below is a ratio of two class-AB devices that do not share both gate and source, "
                         "so the current of the output device also moves with other devices of the circuit. The "
                         "equal-VGS figure of the same samples shows what the pair alone gives.")
        for label, measured, relation, alone, unequal in outside:
            text = (f"For the {label}, the run gives {measured * 100:.2f} % against {relation * 100:.2f} %. "
                    f"{REASONS[label]} At equal VGS the pair gives {alone * 100:.2f} % ({alone / relation:.2f} "
                    "times the relation)")
            if abs(unequal / relation - 1) > 0.05:
                text += (f", and the relation with each device at its own overdrive gives {unequal * 100:.2f} %, "
                         "because the two devices carry unequal currents")
            out += paragraph(text + ".")

    out += ["Offset", "------", ""]
    out += paragraph("The relation's offset sigma is the root sum of squares of both input pairs and of every offset "
                     "share of the mirror sizing table, at each common mode. The schematic column comes from the "
                     "mirror runs above, the extracted column from the offset bench.")
    header = ["common mode", "relation mV", "schematic mV", "ratio", "spread", "extracted mV", "ratio", "spread"]
    widths = [11, 11, 12, 5, 7, 12, 5, 7]
    out += simple_table(header, offset_rows, widths, "<>>><>><")
    if offset_outside:
        out += ["Offset rows outside the spread", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
        out += paragraph(PER_INSTANCE)
        for source, label, value, relation, fingered in offset_outside:
            out += paragraph(f"For the {source} offset at {label}, the run gives {value:.2f} mV against "
                             f"{relation:.2f} mV. {OFFSET_REASONS[(source, label)]} With each device's length term "
                             f"taken over its fingers, the relation gives {fingered:.2f} mV, and the run is "
                             f"{value / fingered:.2f} times that, within the spread.")
    print("\n".join(out).rstrip())


if __name__ == "__main__":
    main()
