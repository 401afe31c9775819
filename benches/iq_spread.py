import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "quiescent.sp"
LEAF_CELLS = ("lr_input", "lr_summing", "lr_classab", "lr_output", "lr_bias")
FIGURE = re.compile(r"^iq_ua = (\S+)$", re.MULTILINE)


class BenchFailure(Exception):
    pass


def typical_header(text):
    swapped, count = re.subn(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)
    if count == 0:
        raise BenchFailure("the header holds no mismatch library, so there is no sample to compare")
    return swapped


def bench_body():
    # the quiescent bench without its title and .end, with includes made absolute
    lines = BENCH.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return body


def write_deck(path, header, netlist, vdd):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    lines = [f"laurel-rail output quiescent current, {path.stem}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in LEAF_CELLS if cell not in defined]
    lines += bench_body()
    # the corner supply must win over the bench default
    lines += [f".param vdd={vdd}", ".end"]
    path.write_text("\n".join(lines) + "\n")


def simulate(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchFailure(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    problems = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line]
    if problems:
        raise BenchFailure(f"{deck.name}: {problems[0].strip()}")
    values = FIGURE.findall(text)
    if len(values) != 1:
        raise BenchFailure(f"{deck.name}: {len(values)} iq_ua lines in {log}, one expected")
    value = float(values[0])
    if not value > 0:
        raise BenchFailure(f"{deck.name}: iq_ua = {value}")
    return value


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    typical = run_dir / "header_typical.spice"
    typical.write_text(typical_header(header.read_text()))

    sample_deck = run_dir / "iq_sample.sp"
    typical_deck = run_dir / "iq_typical.sp"
    write_deck(sample_deck, header, netlist, vdd)
    write_deck(typical_deck, typical, netlist, vdd)

    iq_sample = simulate(sample_deck)
    iq_typical = simulate(typical_deck)
    print(f"iq_ratio = {iq_sample / iq_typical:.5g}")
    print(f"iq_ua = {iq_sample:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, KeyError, OSError) as error:
        sys.exit(f"iq_spread: {error}")
