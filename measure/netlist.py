"""Devices of one subcircuit in a SPICE netlist, for finding drawn devices by their nets."""

from pathlib import Path

from . import MeasureError

__all__ = ["Device", "MeasureError", "subckt_devices", "kit_devices"]

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class Device:
    def __init__(self, name, nodes, model):
        self.name = name
        self.nodes = nodes
        self.model = model

    def __repr__(self):
        return f"Device({self.name!r}, {self.nodes!r}, {self.model!r})"


def _lines(text):
    # continuation lines start with '+'; comments with '*'
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_devices(source, subckt):
    """Instances of subcircuit 'subckt' in a netlist file or text, names and nets in lower case."""
    text = Path(source).read_text() if isinstance(source, Path) else source
    devices = None
    ports = None
    for line in _lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and ports is not None:
            raise MeasureError(f"subcircuit {subckt} has no .ends before the next .subckt")
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt.lower():
            if devices is not None:
                raise MeasureError(f"subcircuit {subckt} is defined twice")
            devices, ports = [], [word for word in words[2:] if "=" not in word]
            continue
        if devices is None or ports is None:
            continue
        if words[0] == ".ends":
            ports = None
            continue
        if words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasureError(f"unreadable instance line in {subckt}: {line}")
            devices.append(Device(words[0], positional[:-1], positional[-1]))
    if devices is None:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    if ports is not None:
        raise MeasureError(f"subcircuit {subckt} has no .ends")
    return devices


def kit_devices(source, subckt, model, gate=None, channel=None):
    """Kit MOS devices of a subcircuit by their gate net and the two nets of their channel.

    Drain and source are taken in either order, since an extracted finger may name them the other way round.
    """
    if model not in MOS_MODELS:
        raise MeasureError(f"{model} is not a kit MOS model")
    found = []
    for device in subckt_devices(source, subckt):
        if device.model != model:
            continue
        if len(device.nodes) != 4:
            raise MeasureError(f"{device.name} in {subckt} has {len(device.nodes)} nodes, four expected")
        drain, device_gate, source_net, _ = device.nodes
        if gate is not None and device_gate != gate.lower():
            continue
        if channel is not None and sorted((drain, source_net)) != sorted(net.lower() for net in channel):
            continue
        found.append(device)
    return found
