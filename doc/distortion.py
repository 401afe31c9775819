#!/usr/bin/env python3
"""Write a distortion record: THD of the unity-gain follower at 1 kHz, from model/thd.sp.

Generated output of long runs, not run in CI:
    python3 doc/distortion.py --transistors --output doc/distortion_transistors.rst   (make distortion-transistors)
    python3 doc/distortion.py --model --output doc/distortion_model.rst               (make distortion-model)

--transistors runs the follower at tt on the extracted leaves of the drawn core (build/extracted, written by
signoff extract signoff/laurel_rail.toml lr_input lr_summing lr_classab lr_output) and the schematic bias
generator, and once more with half the step limit and reltol=1e-5 to bound its numerical error. Every record
also runs the deck with a linear lr_amp, a single-pole follower of ideal sources, whose distortion is the
numerical floor of the deck, its time steps and the measurement.

--model runs the Verilog-A model at every corner with the parameters that model_step fitted there, taken from
the folders of 'signoff sim signoff/laurel_rail.toml model_step', and sets the transistor record's tt figures
beside it.
"""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import kit

sys.path.insert(0, str(kit.ROOT))
from measure import MeasureError, runlog  # noqa: E402
from measure.rawfile import RawFileError, read_raw  # noqa: E402
from measure.thd import Distortion, distortion, harmonic_change  # noqa: E402

DECK = kit.ROOT / "model/thd.sp"
RAW = "thd.raw"
# the sign-off's [spice] options, signoff/laurel_rail.toml
OPTIONS = "reltol=1e-4 method=gear rshunt=1e11"
# the check of the numerical error: half the deck's step limit and a tenfold tighter reltol
CHECK_OPTIONS = "reltol=1e-5 method=gear rshunt=1e11"
CHECK_STEP = 0.5
HIGHEST = 10
TIMEOUT = 3600
WIDTH = 110
DRAWN_LEAVES = ("lr_input", "lr_summing", "lr_classab", "lr_output")
EXTRACTED = kit.ROOT / "build/extracted"
MODEL_RUNS = kit.ROOT / "build/signoff/laurel_rail.sim.model_step/spec/model_step"
OSDI = kit.ROOT / "build/model/lr_amp.osdi"
TRANSISTOR_RECORD = kit.ROOT / "doc/distortion_transistors.rst"
MODEL_SOURCE = ("the Verilog-A model (model/lr_amp.va) with the parameters that model_step fitted at each corner "
                "on the extracted layout of lr_input, lr_summing, lr_classab and lr_output and the schematic of lr_bias")
TRANSISTOR_SOURCE = ("the extracted layout (capacitance only) of lr_input, lr_summing, lr_classab and lr_output, "
                     "and the schematic of lr_bias")

# the floor run only: a follower of ideal sources with 100 dB of gain and one pole at 100 Hz, so that its loop
# crosses unity near 10 MHz like the amplifier's and the integration of its pole node is exercised
LINEAR_AMP = [
    ".subckt lr_amp vdd vss inp inn out ibias",
    "gin vss x inp inn 1m",
    "rx x vss 100meg",
    "cx x vss 15.915p",
    "eout out vss x vss 1",
    "rbias ibias vss 100k",
    ".ends lr_amp",
]
LINEAR_SOURCE = ("a linear lr_amp of ideal sources (a 1 mS transconductor into 100 MOhm and 15.9 pF, 100 dB with a "
                 "pole at 100 Hz, and a unity buffer)")

_WINDOW = re.compile(r"^thd_window: f0 = (\S+) lead = (\S+) periods = (\S+) tmax = (\S+)\s*$", re.M)


class DistortionError(RuntimeError):
    """The follower run failed, or its waveform could not be measured."""


@dataclass
class Figures:
    """The figures of one run of model/thd.sp; amplitudes in V peak."""

    corner: str
    options: str
    frequency: float
    lead: int
    periods: int
    tmax: float
    points: int
    cpu_s: float
    # the output over the analysed periods
    out: Distortion
    # THD in dB of each analysed period alone, which differ while the start-up has not died away
    period_thd_db: list
    # THD in dB of the ideal sine source read at the same time points: the floor of the resampling
    source_thd_db: float

    @property
    def thd(self):
        return self.out.thd

    @property
    def thd_db(self):
        return self.out.thd_db

    def dbc(self, order):
        """A harmonic in dB below the fundamental."""
        amplitude = self.out.harmonic(order)
        return 20 * math.log10(amplitude / self.out.fundamental) if amplitude > 0 else -math.inf


def model_lines(corner):
    """The corner's model, .param vdd and .temp lines of kit.header, without its cells."""
    return [line for line in kit.header(corner) if not line.lower().startswith(".include")]


def transistor_lines():
    """Lines that define lr_amp on the extracted leaves of the drawn core and the schematic bias generator."""
    missing = [cell for cell in DRAWN_LEAVES if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        raise FileNotFoundError(f"no extraction of {', '.join(missing)} in {EXTRACTED}; run "
                                f"signoff extract signoff/laurel_rail.toml {' '.join(DRAWN_LEAVES)} first")
    paths = [EXTRACTED / f"{cell}.spice" for cell in DRAWN_LEAVES]
    paths += [kit.ROOT / "cells" / f"{cell}.spice" for cell in ("lr_bias", "lr_core", "lr_amp")]
    return [f".include {path}" for path in paths]


def follower_distortion(corner, dut_lines, options=OPTIONS, folder=None, params=None, init=(), deck=DECK):
    """Run model/thd.sp at one corner of kit.CORNERS with lr_amp defined by dut_lines and return its Figures.

    dut_lines define lr_amp and its leaves (includes of the leaves, or a subcircuit lr_amp around a compiled
    Verilog-A model); they follow the title, the corner's model lines and .option options. init adds lines to
    the run's .spiceinit, such as the osdi line that loads a compiled model. params replaces values of the
    deck's .param lines (f0, lead, periods, tmax). The run takes a folder of its own, a temporary one unless
    folder is given, where run.sp, run.log and thd.raw stay. Raises DistortionError with the reason when ngspice
    fails or the waveform cannot be measured.
    """
    if corner not in kit.CORNERS:
        raise DistortionError(f"unknown corner {corner!r}, not one of {', '.join(kit.CORNERS)}")
    if folder is None:
        with tempfile.TemporaryDirectory(prefix=f"thd_{corner}_") as work:
            return follower_distortion(corner, dut_lines, options, work, params, init, deck)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = Path(deck).read_text().splitlines()
    body = "\n".join(body)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {re.escape(name)} = \S+$", f".param {name} = {value}", body,
                              flags=re.M)
        if count != 1:
            raise DistortionError(f"{deck} has no line .param {name} = ...")
    lines = [title, *model_lines(corner), f".option {options}", *dut_lines, body]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    # the deck includes benches/reference.spice by its path from the project's root, as the benches do
    spiceinit = ["set num_threads=1", "set ng_nomodcheck", f"set sourcepath = ( {kit.ROOT} )"]
    spiceinit += [f"osdi {kit.KIT}/osdi/{lib}.osdi" for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join([*spiceinit, *init]) + "\n")

    returncode, cpu_s = _ngspice(folder)
    log = (folder / "run.log").read_text(errors="replace")
    if returncode != 0:
        raise DistortionError(f"ngspice exited with {returncode} at {corner} after {cpu_s:.0f} s: {_reason(log)}")
    window = _WINDOW.search(log)
    if not window:
        raise DistortionError(f"ngspice did not print the analysed window at {corner}: {_reason(log)}")
    frequency, lead, periods, tmax = (float(value) for value in window.groups())
    lead, periods = round(lead), round(periods)

    try:
        # as in the sign-off's benches, no figure from a fallback to a transient operating point
        runlog.require_true_operating_point(folder / "run.log")
        plot = read_raw(folder / RAW)[-1]
        time, source, out = plot["time"], plot["v(src)"], plot["v(out)"]
        start = lead / frequency
        whole = distortion(time, out, frequency, periods, start=start, highest=HIGHEST)
        each = [distortion(time, out, frequency, 1, start=start + k / frequency, highest=HIGHEST).thd_db
                for k in range(periods)]
        floor = distortion(time, source, frequency, periods, start=start, highest=HIGHEST).thd_db
    except (RawFileError, KeyError, MeasureError) as error:
        raise DistortionError(f"the run at {corner} cannot be measured: {error}") from error
    return Figures(corner, options, frequency, lead, periods, tmax, int(time.size), cpu_s, whole, each, floor)


def _ngspice(folder):
    # the CPU time of this child alone, so that runs in parallel threads do not count each other
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    timer = threading.Timer(TIMEOUT, process.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _reason(log):
    lines = [line.strip() for line in log.splitlines()
             if re.search(r"error|fail|abort|too small|singular|not found", line, re.I)]
    text = "; ".join(dict.fromkeys(lines[-3:])) if lines else " / ".join(log.strip().splitlines()[-3:])
    return text or "no output"


def model_dut(corner):
    """Lines that define lr_amp as the Verilog-A model with model_step's parameters of one corner."""
    card = MODEL_RUNS / corner / "lr_amp_model.spice"
    if not card.is_file() or not OSDI.is_file():
        raise FileNotFoundError(f"no {card} or {OSDI}; run make model-parameters first")
    return [f".include {card}"]


def transistor_figures():
    """THD, H2 and H3 at tt from the committed transistor record, or None."""
    if not TRANSISTOR_RECORD.is_file():
        return None
    found = re.search(r"^tt\s+(-?\d+\.\d)\s+\S+\s+(-?\d+\.\d)\s+(-?\d+\.\d)\s", TRANSISTOR_RECORD.read_text(), re.M)
    return tuple(float(value) for value in found.groups()) if found else None


def _attempt(job):
    corner, lines, options, params, init = job
    try:
        return follower_distortion(corner, lines, options, params=params, init=init)
    except DistortionError as error:
        return str(error)


def deck_step():
    """The step limit of model/thd.sp, in seconds."""
    found = re.search(r"^\.param tmax = (\d+(?:\.\d*)?)n$", DECK.read_text(), re.M)
    if not found:
        raise DistortionError(f"{DECK} has no line .param tmax = <ns>n")
    return float(found.group(1)) * 1e-9


def _commit():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=kit.ROOT, capture_output=True, text=True)
        return result.stdout if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    # the files a run reads: the drawn leaves come from layout/ through the extraction, the model from model_step
    inputs = ["model", "measure", "benches", "cells", "layout", "signoff", "doc/distortion.py", "doc/kit.py"]
    changed = sorted({line[3:] for line in git("status", "--porcelain", "--", *inputs).splitlines() if line})
    return commit + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")


def _ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", result.stdout)
    return found.group(1) if found else "unknown"


def _db(value, digits=1):
    return f"{value:.{digits}f}" if math.isfinite(value) else "-inf"


def record(title, target, command, source, runs, floor, checks):
    """The rst text of one record.

    runs and checks map each corner to its Figures or to the reason of its failure (checks may leave corners
    out); floor is the run with the linear lr_amp, or the reason of its failure.
    """
    def paragraph(*sentences):
        return textwrap.fill(" ".join(sentences), WIDTH, break_on_hyphens=False).splitlines() + [""]

    out = [title, "=" * len(title), ""]
    out += paragraph(
        f"Generated by doc/distortion.py ({target}); do not edit by hand.",
        "The unity-gain follower of model/thd.sp takes a 1 kHz sine from 0.2 V to vdd - 0.2 V about mid-supply",
        "through 1 kOhm and drives 5 kOhm and 50 pF to mid-supply.",
        f"THD is the root sum of squares of the output's harmonics 2 to {HIGHEST} over its fundamental, from the DFT",
        "of the analysed whole periods resampled onto a uniform grid (measure/thd.py); H2 and H3 are in dB below",
        "the fundamental.",
        "The floor is the THD of the same deck, step limit and options with a linear lr_amp. The error is the",
        "change of the output's harmonics 2 and up, as a THD, when the run is repeated with",
        f"{CHECK_STEP:g} of the step limit and {CHECK_OPTIONS.split()[0]}.")
    out += paragraph(f"Source: {source}.")

    widths = (7, 8, 9, 7, 7, 9, 9, 6)
    rule = " ".join("=" * n for n in widths)
    row = " ".join(f"{{:<{n}}}" if i == 0 else f"{{:>{n}}}" for i, n in enumerate(widths))
    out += [rule, row.format("corner", "THD dB", "THD %", "H2 dBc", "H3 dBc", "floor dB", "error dB", "CPU s"),
            rule]
    floor_db = _db(floor.thd_db) if isinstance(floor, Figures) else "failed"
    failures = []
    for corner, result in runs.items():
        check = checks.get(corner)
        if isinstance(check, str):
            failures.append(f"The check at {corner} failed: {check}")
        if isinstance(result, str):
            out.append(row.format(corner, "failed", "", "", "", floor_db, "", ""))
            failures.insert(0, f"The run at {corner} failed: {result}")
            continue
        error_db = ""
        if isinstance(check, Figures):
            error_db = _db(20 * math.log10(max(harmonic_change(result.out, check.out), 1e-300)))
        elif check is not None:
            error_db = "failed"
        out.append(row.format(corner, _db(result.thd_db), f"{100 * result.thd:.5f}", _db(result.dbc(2)),
                              _db(result.dbc(3)), floor_db, error_db, f"{result.cpu_s:.0f}"))
    out += [rule, ""]
    for failure in failures:
        out += paragraph(failure)

    done = [result for result in runs.values() if isinstance(result, Figures)]
    if done:
        first = done[0]
        out += paragraph(
            f"Each run is {first.lead + first.periods} periods long with a time step of at most",
            f"{first.tmax * 1e9:g} ns and the sign-off's options, {OPTIONS}: the first",
            f"{_periods(first.lead, 'lets', 'let')} the start-up die away, and the",
            f"{_periods(first.periods, 'after it is', 'after it are')} analysed.")
    for result in done:
        sentences = [
            f"At {result.corner} the fundamental is {result.out.fundamental:.4f} V peak",
            f"and harmonics 4 to {HIGHEST} are",
            f"at {', '.join(_db(result.dbc(order)) for order in range(4, HIGHEST + 1))} dBc.",
            f"Each analysed period alone gives {', '.join(_db(value, 2) for value in result.period_thd_db)} dB,",
            f"and the ideal source read at the same {result.points} time points {_db(result.source_thd_db)} dB."]
        check = checks.get(result.corner)
        if isinstance(check, Figures):
            sentences += [
                f"The check run, at most {check.tmax * 1e9:g} ns a step and {check.options}, gives",
                f"{_db(check.thd_db, 3)} dB against {_db(result.thd_db, 3)} dB and took {check.cpu_s:.0f} s of CPU."]
        out += paragraph(*sentences)
    if isinstance(floor, Figures):
        out += paragraph(
            f"The floor run uses {LINEAR_SOURCE}. It gives {_db(floor.thd_db)} dB,",
            f"each period alone {', '.join(_db(value) for value in floor.period_thd_db)} dB.")
    else:
        out += paragraph(f"The floor run with {LINEAR_SOURCE} failed: {floor}")

    figures = [item for item in [*runs.values(), *checks.values(), floor] if isinstance(item, Figures)]
    cpu = [f"{sum(item.cpu_s for item in figures):.0f} s of CPU in all,",
           f"{sum(result.cpu_s for result in done):.0f} s of it the amplifier's run"]
    if any(isinstance(item, Figures) for item in checks.values()):
        cpu += [f"and {sum(item.cpu_s for item in checks.values() if isinstance(item, Figures)):.0f} s its check"]
    out += paragraph(
        f"Command: ``{command}``, run on commit {_commit()}, on",
        f"{datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M')} UTC with ngspice",
        f"{_ngspice_version()}. The ngspice runs took", *cpu[:-1], cpu[-1] + ".")
    return "\n".join(out)


def _periods(count, one, more):
    return f"period {one}" if count == 1 else f"{count} periods {more}"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--transistors", action="store_true",
                      help="the extracted leaves of the drawn core and the schematic bias generator, at tt")
    mode.add_argument("--model", action="store_true",
                      help="the Verilog-A model with the parameters that model_step fitted, at every corner")
    parser.add_argument("--output", required=True, help="the rst file to write")
    args = parser.parse_args()

    corners = list(kit.CORNERS) if args.model else ["tt"]
    init = [f"osdi {OSDI}"] if args.model else []
    try:
        dut = {corner: model_dut(corner) if args.model else transistor_lines() for corner in corners}
    except FileNotFoundError as error:
        sys.exit(f"distortion: {error}")
    check_params = {"tmax": f"{CHECK_STEP * deck_step() * 1e9:g}n"}
    jobs = [("floor", "tt", LINEAR_AMP, OPTIONS, None, [])]
    jobs += [("run", corner, dut[corner], OPTIONS, None, init) for corner in corners]
    jobs += [("check", corner, dut[corner], CHECK_OPTIONS, check_params, init) for corner in corners]
    # the longest first, two ngspice processes at a time
    jobs.sort(key=lambda job: job[0] != "check")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(_attempt, [job[1:] for job in jobs]))
    by_kind = {}
    for (kind, corner, *_), result in zip(jobs, results):
        by_kind.setdefault(kind, {})[corner] = result

    if args.model:
        command = "python3 doc/distortion.py --model --output " + args.output
        text = record("Distortion of the follower on the model", "make distortion-model", command, MODEL_SOURCE,
                      by_kind["run"], by_kind["floor"]["tt"], by_kind["check"])
        beside = transistor_figures()
        if beside is None:
            text += "\nThe transistor record doc/distortion_transistors.rst holds no tt figure to set beside these.\n"
        else:
            text += ("\n" + "\n".join(textwrap.wrap(
                f"Beside it, the transistors at tt give {beside[0]:.1f} dB, with H2 at {beside[1]:.1f} dBc and H3 at "
                f"{beside[2]:.1f} dBc (doc/distortion_transistors.rst, make distortion-transistors, a run outside CI).",
                WIDTH, break_on_hyphens=False)) + "\n")
    else:
        command = "python3 doc/distortion.py --transistors --output " + args.output
        text = record("Distortion of the follower on transistors", "make distortion-transistors", command,
                      TRANSISTOR_SOURCE, by_kind["run"], by_kind["floor"]["tt"], by_kind["check"])
    Path(args.output).write_text(text)
    if any(isinstance(result, str) for result in results):
        sys.exit(f"distortion: failed runs are recorded in {args.output}")


if __name__ == "__main__":
    main()
