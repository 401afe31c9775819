#!/usr/bin/env python3
"""Run the shortest bench of each block at the corner crossings and write their table.

    python3 doc/crossings.py [--config signoff/laurel_rail.toml] [--leaves schematic|extracted] --output FILE
"""
import argparse
import datetime
import itertools
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/crossings"
JOBS = 3

# name, process, vdd, temperature, passives (None for the kit's typical res, cap and hbt)
CROSSINGS = (
    ("ss_hot_high", "ss", 3.6, 125, "wcs"),
    ("ss_hot_fastcap", "ss", 3.0, 125, "bcs"),
    ("ff_hot_low", "ff", 3.0, 125, "bcs"),
    ("ff_hot_slowcap", "ff", 3.6, 125, "wcs"),
    ("ss_cold_high", "ss", 3.6, -40, "wcs"),
    ("ff_cold_high", "ff", 3.6, -40, "bcs"),
    ("sf_typ", "sf", 3.3, 27, None),
    ("fs_typ", "fs", 3.3, 27, None),
)

BENCHES = {
    "loop": "lr_output and the compensation: gain, unity-gain frequency, phase and gain margin, pole ratio",
    "noise": "lr_input and lr_summing",
    "headroom": "lr_summing and lr_output",
    "quiescent": "lr_classab",
    "track": "lr_classab",
    "ugf_range": "the hand-overs of lr_input",
    "swing": "lr_output",
    "power_up": "start-up of the whole amplifier",
    "supply": "lr_bias and the total",
}

# longest first, so the three workers finish together
ORDER = ("swing", "power_up", "ugf_range", "loop", "supply", "headroom", "quiescent", "track", "noise")

LEAVES = {
    "schematic": ("crossings", "Corner crossings", "the schematic", "every leaf simulated from its schematic"),
    "extracted": ("crossings_extracted", "Corner crossings on the extracted leaves", "extracted leaves",
                  "the drawn leaves simulated from their extraction"),
}

FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: [^\s:=]+=[^\s:]*)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
TRAILER = re.compile(r"^Not a sign-off\. (.*); runs in \S+$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def load(path, seen=()):
    if path in seen:
        sys.exit(f"crossings: {path} includes itself")
    with open(ROOT / path, "rb") as handle:
        table = tomllib.load(handle)
    tables = [table]
    includes = table.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load(include, seen + (path,))
    return tables


def rows_of(config):
    benches = set()
    cells = set()
    rows = []
    for table in load(config):
        benches.update(bench["name"] for bench in table.get("bench", []))
        cells.update(table.get("library", {}).get("cells", []))
        for spec in table.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench not in BENCHES:
                continue
            at = spec.get("at", {})
            values = [[str(value) for value in (at[key] if isinstance(at[key], list) else [at[key]])]
                      for key in sorted(at)]
            conditions = [tuple(zip(sorted(at), combination)) for combination in itertools.product(*values)]
            rows.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                         "max": spec.get("max"), "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False),
                         "corners": spec.get("corners"), "conditions": conditions,
                         "keys": {key(condition) for condition in conditions}})
    return benches, cells, rows


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def condition_text(condition):
    return " ".join(f"{key}={value}" for key, value in condition)


def write_config(config, name):
    lines = [f'include = "{config}"', ""]
    for crossing, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{crossing}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'{kind} = "{passives}"' for kind in ("res", "cap", "hbt")]
        lines.append("")
    path = WORK / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path.relative_to(ROOT)


def deck_headers(folder, crossing):
    # every deck or command header that signoff wrote must carry the crossing's models, supply and temperature
    _, process, vdd, temp, passives = crossing
    runs = sorted(path for path in folder.glob("spec/*/*") if path.is_dir())
    decks = [run / "run.sp" if (run / "run.sp").is_file() else run / "header.spice" for run in runs]
    if not decks:
        return [f"no run in {folder.relative_to(ROOT)}"]
    missing = [deck.parent.relative_to(ROOT) for deck in decks if not deck.is_file()]
    if missing:
        return [f"no run deck or header in {missing[0]}"]
    wanted = [f"cornerMOShv.lib mos_{process}", f"cornerRES.lib res_{passives or 'typ'}",
              f"cornerCAP.lib cap_{passives or 'typ'}", f"cornerHBT.lib hbt_{passives or 'typ'}"]
    problems = []
    for deck in decks:
        text = deck.read_text()
        problems += [f"{deck.parent.name} lacks .lib {line}" for line in wanted
                     if not re.search(rf"/{re.escape(line)}$", text, re.M)]
        if not re.search(rf"^\.temp {re.escape(f'{temp:g}')}(\.0)?$", text, re.M):
            problems.append(f"{deck.parent.name} is not at .temp {temp:g}")
        if not re.search(rf"^\.param vdd={re.escape(f'{vdd:g}')}(\.0)?$", text, re.M):
            problems.append(f"{deck.parent.name} is not at vdd={vdd:g}")
    return problems


def same(value):
    try:
        return repr(float(value))
    except ValueError:
        return value


def key(condition):
    return tuple(sorted((name, same(value)) for name, value in condition))


def simulate(config, name, bench, crossing, leaves, cells):
    # with no --at, signoff runs every row at its own common modes, one after the other with -j 1
    folder = WORK / name / crossing[0] / bench
    command = ["signoff", "sim", str(config), bench, "--corner", crossing[0], "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    if leaves == "schematic":
        command.append("--schematic")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return {"runs": {}, "failures": [f"signoff sim did not start: {error}"], "rows": {}, "trailer": None}
    call = parse(result.stdout, result.stderr, result.returncode, bench, crossing[0])
    if folder.is_dir():
        call["failures"] += deck_headers(folder, crossing)

    # signoff names the cells that it simulated as schematics, and the leaves must match the request
    if call["trailer"]:
        listed = re.fullmatch(r"Schematic of (.*)", call["trailer"])
        schematic = set(listed[1].split(", ")) if listed else set()
        if (schematic == cells) != (leaves == "schematic"):
            call["failures"].append(f"{leaves} leaves were asked for and signoff sim reported {call['trailer']}")
    return call


def parse(stdout, stderr, code, bench, corner):
    call = {"runs": {}, "failures": [], "rows": {}, "trailer": None}
    for line in stdout.splitlines() + stderr.splitlines():
        line = line.strip()
        if not line:
            continue
        figure_line = FIGURE_LINE.match(line)
        row_line = ROW_LINE.match(line)
        trailer = TRAILER.match(line)
        if row_line:
            call["rows"][row_line[1]] = (row_line[2], row_line[3])
        elif trailer:
            call["trailer"] = trailer[1]
        elif line.startswith("SIGNOFF "):
            call["failures"].append(line)
        elif figure_line and figure_line[1] == bench and figure_line[2] == corner:
            where = key(item.split("=", 1) for item in figure_line[3].split())
            run = call["runs"].setdefault(where, {"figures": {}, "failures": []})
            pairs = [PAIR.match(item) for item in figure_line[4].split(", ")]
            if all(pairs):
                run["figures"].update(pair.groups() for pair in pairs)
            else:
                run["failures"].append(figure_line[4])
        else:
            call["failures"].append(f"unparsed line from signoff sim: {line}")

    if code not in (0, 1):
        call["failures"].append(f"signoff sim exited with {code}")
    if code == 1 and not call["failures"] and not any(
            status.startswith(("missed", "not measured")) for status, _ in call["rows"].values()):
        call["failures"].append("signoff sim exited with 1 and named no missed row")
    if call["trailer"] is None and code in (0, 1):
        call["failures"].append("signoff sim did not say which netlists it simulated")
    return call


def run_bench(config, name, bench, leaves, cells):
    return {crossing[0]: simulate(config, name, bench, crossing, leaves, cells) for crossing in CROSSINGS}


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def judge(value, row):
    low = row["min"] is None or value >= row["min"]
    high = row["max"] is None or value <= row["max"]
    return "met" if low and high else "missed"


def entries_of(bench, conditions, call, rows, figures):
    """The table lines of one bench at one crossing: (condition, figure, value, row, status)."""
    entries = []
    general = list(call["failures"])
    unknown = set(call["runs"]) - {key(condition) for condition in conditions}
    general += [f"signoff sim ran {' '.join('='.join(item) for item in where) or 'the deck alone'}, "
                "which no row names" for where in sorted(unknown)]

    for condition in conditions:
        run = call["runs"].get(key(condition), {"figures": {}, "failures": []})
        for figure in figures:
            feeding = [row for row in rows
                       if row["bench"] == bench and row["figure"] == figure and key(condition) in row["keys"]]
            text = run["figures"].get(figure)
            value = None if text is None else number(text)
            if value is None:
                if text is not None:
                    reason = f"printed {text}, not a number"
                else:
                    reason = "; ".join(run["failures"] or ([] if call["runs"] else general)
                                       or ["the bench printed no value"])
                entries += [(condition, figure, text or "", row, f"failed: {reason}") for row in feeding or [None]]
            elif not feeding:
                entries.append((condition, figure, text, None, "no row"))
            else:
                entries += [(condition, figure, text, row, judge(value, row)) for row in feeding]

    # signoff's own verdict on each row must agree with the lines above
    for row in rows:
        if row["bench"] != bench:
            continue
        status, detail = call["rows"].get(row["name"], ("", ""))
        lines = [entry[4] for entry in entries if entry[3] is row]
        if not status:
            general.append(f"signoff sim gave no verdict on {row['name']}")
        elif status.startswith("met") != all(line == "met" for line in lines):
            general.append(f"signoff sim judged {row['name']} {status}: {detail}")

    if general and call["runs"]:
        entries.append(((), "", "", None, "failed: " + "; ".join(general)))
    return entries


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def versions():
    signoff = subprocess.run(["signoff", "--version"], capture_output=True, text=True, check=True).stdout.strip()
    ngspice = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", ngspice)
    if not match:
        sys.exit("crossings: ngspice -v printed no version")
    return signoff, f"ngspice {match[1]}"


def cell(text):
    text = str(text).replace("\n", " ").replace("\\", "\\\\").replace("*", r"\*").replace("`", r"\`")
    if re.fullmatch(r"[^\w\s\\]+", text):
        text = "\\" + text
    return f" {text}" if text else ""


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + body:
        lines.append(f"   * -{cell(line[0])}")
        lines += [f"     -{cell(item)}" for item in line[1:]]
    return lines + [""]


def document(args, record, benches, conditions, rows, table):
    _, title, leaves_text, netlists = LEAVES[args.leaves]
    target = "crossings" if args.leaves == "schematic" else "crossings-extracted"
    commit, changes, date, signoff, ngspice, seconds, trailer = record
    changed = f", with uncommitted changes to {', '.join(changes)}" if changes else ""
    lines = [title, "=" * len(title), "",
             f"Run on commit {commit}{changed}, {date}, with {signoff} and {ngspice}, on {leaves_text}. "
             f"It took {seconds:.0f} s on {JOBS} processes. signoff reported: {trailer}.", "",
             f"This file is generated by doc/crossings.py through ``make {target}``, from the configuration "
             f"{args.config} with the crossings below added as corners and {netlists}. "
             "Do not edit it by hand.", ""]

    lines += ["The corners of the sign-off configuration do not hold every worst case. The crossings below combine "
              "the ends of the specification's supply and temperature ranges in the ways that those corners leave "
              "out, set the passives against the transistors, and add the skewed processes at typical supply and "
              "temperature. They run outside CI, once before the corners count as closed.", ""]
    header = ["Crossing", "Process", "vdd (V)", "Temperature (C)", "res, cap, hbt"]
    body = [[name, process, f"{vdd:.1f}", f"{temp:g}", passives or "typical"]
            for name, process, vdd, temp, passives in CROSSINGS]
    lines += list_table(header, body, [20, 10, 10, 14, 14])

    lines += ["Benches", "-------", "",
              "Every block is judged through the whole amplifier, so each block's shortest bench is a bench of "
              "lr_amp. Each bench runs at every crossing, at every input common mode and hand-over that its rows "
              "name. The offset, iq_spread and step benches are not run here, because the mismatch samples and the "
              "long transient run at tt in CI.", ""]
    header = ["Bench", "Blocks", "Common modes"]
    body = [[bench, BENCHES[bench], ", ".join(condition_text(condition) or "the deck's own"
                                              for condition in conditions[bench])] for bench in benches]
    lines += list_table(header, body, [12, 50, 24])

    bound = sorted({row["name"]: row["corners"] for row in rows if row["corners"]}.items())
    held = ""
    if bound:
        names = [f"{name} ({', '.join(corners)})" for name, corners in bound]
        held = (f"The rows {', '.join(names[:-1])} and {names[-1]} " if len(names) > 1 else f"The row {names[0]} ")
        held += "are bound at fewer corners in CI, and are held to the same limits here. "
    lines += ["Each figure is compared with the limits of the row that it feeds, as the sign-off configuration "
              "states them, and the verdict of ``signoff sim`` on each row must agree. " + held + "A stretch row "
              "gates nothing in CI, and is marked. A figure that feeds no row is printed for reference. A figure "
              "that a run could not produce is listed as failed with the reason, and the logs of every run stay "
              "under build/crossings/ until the next run.", ""]

    header = ["Crossing", "Bench", "At", "Figure", "Value", "Unit", "Row", "Limit", "Status"]
    widths = [14, 10, 12, 16, 10, 8, 24, 18, 20]

    def line(entry):
        crossing, bench, condition, figure, value, row, status = entry
        if row is None:
            return [crossing, bench, condition_text(condition), figure, value, "", "", "", status]
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        return [crossing, bench, condition_text(condition), figure, value, row["unit"], name, limit_text(row), status]

    notable = [entry for entry in table if entry[-1] not in ("met", "no row")]
    lines += ["Misses and failures", "-------------------", ""]
    if notable:
        lines += ["These figures missed their row or could not be produced.", ""]
        lines += list_table(header, [line(entry) for entry in notable], widths)
    else:
        lines += ["Every figure was produced and met its row.", ""]

    lines += ["Results", "-------", ""]
    for crossing, *_ in CROSSINGS:
        lines += [crossing, "~" * len(crossing), ""]
        body = [line(entry)[1:] for entry in table if entry[0] == crossing]
        lines += list_table(header[1:], body, widths[1:])
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/laurel_rail.toml")
    parser.add_argument("--leaves", choices=sorted(LEAVES), default="schematic")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    name = LEAVES[args.leaves][0]

    benches, cells, rows = rows_of(args.config)
    missing = [bench for bench in BENCHES if bench not in benches]
    if missing:
        sys.exit(f"crossings: {args.config} has no bench {', '.join(missing)}")
    conditions = {}
    for bench in BENCHES:
        found = [condition for row in rows if row["bench"] == bench for condition in row["conditions"]]
        conditions[bench] = list({key(condition): condition for condition in reversed(found)}.values())[::-1] or [()]

    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = [line[3:] for line in git("status", "--porcelain", "--", "cells", "benches", "measure",
                                        "signoff").splitlines()]
    signoff, ngspice = versions()
    date = datetime.date.today().isoformat()

    shutil.rmtree(WORK / name, ignore_errors=True)
    (WORK / name).mkdir(parents=True)
    config = write_config(args.config, name)

    # one bench a worker, so a bench never runs at two crossings at once
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {bench: pool.submit(run_bench, config, name, bench, args.leaves, cells) for bench in ORDER}
        calls = {bench: future.result() for bench, future in futures.items()}
    seconds = time.monotonic() - start

    # every figure that a bench printed anywhere is expected everywhere
    table = []
    for crossing, *_ in CROSSINGS:
        for bench in BENCHES:
            figures = {}
            for call in calls[bench].values():
                for run in call["runs"].values():
                    figures.update(dict.fromkeys(run["figures"]))
            figures.update(dict.fromkeys(row["figure"] for row in rows if row["bench"] == bench))
            entries = entries_of(bench, conditions[bench], calls[bench][crossing], rows, figures)
            table += [(crossing, bench, *entry) for entry in entries]

    reported = {}
    for bench in BENCHES:
        for call in calls[bench].values():
            if call["trailer"]:
                text = re.sub(r"(?<=^Schematic of )(.*)", lambda match: ", ".join(sorted(match[1].split(", "))),
                              call["trailer"])
                reported.setdefault(text, {})[bench] = None
    if len(reported) == 1:
        trailer = next(iter(reported))
    else:
        trailer = "; ".join(f"{text} ({', '.join(names)})" for text, names in sorted(reported.items())) or "nothing"

    output = ROOT / args.output
    record = (commit, changes, date, signoff, ngspice, seconds, trailer)
    temporary = WORK / name / (output.name + ".part")
    temporary.write_text(document(args, record, list(BENCHES), conditions, rows, table))
    temporary.replace(output)

    failed = [entry for entry in table if entry[-1].startswith("failed")]
    missed = [entry for entry in table if entry[-1] == "missed"]
    print(f"crossings: {len(table)} lines, {len(missed)} missed, {len(failed)} failed, {seconds:.0f} s; "
          f"wrote {args.output}", file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
