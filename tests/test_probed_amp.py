import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    # ports and lines of one subcircuit
    text = path.read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"{path} has no subcircuit {name}"
    lines = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return match.group(1).split(), lines


def instances(lines, rename=lambda net: net):
    return sorted((words[-1], tuple(rename(net) for net in words[1:-1])) for words in lines if words[0][0] == "x")


def flat_amplifier():
    amp_ports, amp_lines = subcircuit(ROOT / "cells/lr_amp.spice", "lr_amp")
    core_ports, core_lines = subcircuit(ROOT / "cells/lr_core.spice", "lr_core")
    core_call = next(words for words in amp_lines if words[-1] == "lr_core")
    outside = dict(zip(core_ports, core_call[1:-1]))
    leaves = [words for words in amp_lines if words[-1] != "lr_core"]
    return amp_ports, instances(leaves) + instances(core_lines, lambda net: outside.get(net, net))


def probed_amplifier():
    ports, lines = subcircuit(ROOT / "benches/probed_amp.spice", "probed_amp")
    # each 0 V source joins a pin net to its lr_core net, the shorter name of the two
    joined = {}
    for words in lines:
        if words[0][0] == "v":
            assert words[3] == "0", f"{words[0]} is not a 0 V source"
            pin, net = sorted(words[1:3], key=len, reverse=True)
            joined[pin] = net
    return ports, instances(lines, lambda net: joined.get(net, net))


def test_probed_amplifier_is_lr_amp():
    assert probed_amplifier() == flat_amplifier()


def test_comparison_sees_a_changed_pin(tmp_path, monkeypatch):
    text = (ROOT / "benches/probed_amp.spice").read_text().replace("vdnr in_dnr dnr 0", "vdnr in_dnr dpr 0")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/probed_amp.spice").write_text(text)
    (tmp_path / "cells").mkdir()
    for cell in ("lr_amp", "lr_core"):
        (tmp_path / f"cells/{cell}.spice").write_text((ROOT / f"cells/{cell}.spice").read_text())
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    assert probed_amplifier() != flat_amplifier()


def test_source_with_a_voltage_fails(tmp_path, monkeypatch):
    text = (ROOT / "benches/probed_amp.spice").read_text().replace("viq out_vss vss 0", "viq out_vss vss 0.1")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/probed_amp.spice").write_text(text)
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match="not a 0 V source"):
        probed_amplifier()
