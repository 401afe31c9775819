import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("lr_input", "lr_summing", "lr_classab", "lr_output", "lr_bias")
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)


class BenchFailure(Exception):
    pass


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise BenchFailure(f"{error.args[0]} is not set, so this runs only under signoff") from None


def bench_body(bench, control=None):
    """A deck without its title and .end, includes made absolute, and its control section replaced if given."""
    text = (ROOT / bench).read_text()
    if control is not None:
        text, count = CONTROL.subn(lambda match: control.strip(), text)
        if count != 1:
            raise BenchFailure(f"{bench} has {count} control sections, one expected")
    body = []
    for line in text.splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return body


def write_deck(path, title, header, netlist, body, params):
    # every leaf comes from the netlist that signoff gives, drawn and extracted or not
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in LEAF_CELLS if cell not in defined]
    if missing:
        raise BenchFailure(f"{netlist} does not define {', '.join(missing)}; list them in the bench's cell key")
    lines = [title, f".include {header}", f".include {netlist}"] + body
    # the corner's values must win over the bench defaults
    lines += [f".param {name}={value}" for name, value in params.items()] + [".end"]
    path.write_text("\n".join(lines) + "\n")


def simulate(deck):
    """Run one deck in its folder and return its log, failing on an error or a fallback operating point."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchFailure(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line or "transient op started" in line.lower()]
    if problems:
        raise BenchFailure(f"{deck.name}: {problems[0].strip()}")
    return text


def figure(text, name, source):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchFailure(f"{source}: {len(values)} {name} lines, one expected")
    return float(values[0])
