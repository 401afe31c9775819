"""Largest gate-source, drain-source and gate-drain voltage of each kit MOS device against its rating."""

import re
from dataclasses import dataclass

import numpy as np

from . import MeasureError, _real_vector

__all__ = ["KINDS", "THICK", "THIN", "RATINGS", "Device", "Stress", "MeasureError", "subcircuits", "flatten",
           "rating", "largest", "assess"]

# ratings in volts, each from the SG13G2 Process Specification (Rev. 1.2) or stated as an assumption
# - rating: VGS of the 1.2 V devices at most 1.65 V at 125 C (sections 2.1, NMOS, and 2.2, PMOS)
# - rating: VGS of the 3.3 V devices at most 3.3 V at 27 C for a gate of at least 0.6 um (section 2.4, HV-NMOS)
#   or 0.5 um (section 2.5, HV-PMOS); no rating is given for a shorter gate
# - rating: an off-state breakdown (BVDSS) of at least 5.3 V for the 3.3 V devices (sections 2.4 and 2.5), taken
#   with the gate off, which is no operating limit
# - assumption: VGD is held to the limit of VGS, because the same oxide lies under the gate's drain end
# - assumption: VDS of a 3.3 V device is held to the highest supply, 3.6 V, and no node goes more than 0.1 V
#   beyond a rail, so that no junction comes near conduction
# - assumption: every figure holds at every corner temperature
# - assumption: a 3.3 V device shorter than its rated length is held to the 1.65 V of the 1.2 V devices, and VDS
#   of a 1.2 V device to the same 1.65 V
KINDS = ("vgs", "vds", "vgd", "rail")
THICK = {"vgs": 3.3, "vds": 3.6, "vgd": 3.3, "rail": 0.1}
THIN = {"vgs": 1.65, "vds": 1.65, "vgd": 1.65, "rail": 0.1}

# model: shortest rated gate length in m, rating at or above it, rating below it
RATINGS = {
    "sg13_hv_nmos": (0.6e-6, THICK, THIN),
    "sg13_hv_pmos": (0.5e-6, THICK, THIN),
    "sg13_lv_nmos": (0.0, THIN, THIN),
    "sg13_lv_pmos": (0.0, THIN, THIN),
}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
_GROUND = ("0", "gnd")
_PASSIVES = ("cap_cmim", "cparasitic", "rppd", "rsil", "rhigh")


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    model: str
    length: float
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Stress:
    device: Device
    kind: str
    volts: float
    rating: float
    time: float

    @property
    def margin(self):
        return self.rating - self.volts


def _number(text, label):
    match = _NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"{label}: {text!r} is not a number")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def _cards(text):
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError("the netlist starts with a continuation line")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [re.sub(r"\s*=\s*", "=", card.lower()) for card in cards]


def subcircuits(text):
    """Every subcircuit of a netlist text by name: its ports and its instances (name, nets, model, parameters)."""
    found = {}
    current = None
    for card in _cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {current} has no .ends before the next .subckt")
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            current = words[1]
            if current in found:
                raise MeasureError(f"subcircuit {current} is defined twice")
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without a .subckt")
            current = None
        elif current is not None and words[0][0] == "m":
            raise MeasureError(f"{words[0]} in {current} is a bare MOS card, not a kit device")
        elif current is not None and words[0][0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasureError(f"unreadable instance line in {current}: {card}")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[current][1].append((words[0], positional[:-1], positional[-1], parameters))
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return found


def flatten(cells, top, nets, path):
    """Kit MOS devices under instance 'path' of subcircuit 'top', with ngspice node names for their nets.

    'nets' are the node names that the instance's ports are tied to.
    """
    if top not in cells:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    ports, instances = cells[top]
    if len(ports) != len(nets):
        raise MeasureError(f"{path} ties {len(nets)} nets to {top}, which has {len(ports)} ports")
    tied = dict(zip(ports, nets))

    def node(net):
        return "0" if net in _GROUND else tied.get(net, f"{path}.{net}")

    devices = []
    for name, instance_nets, model, parameters in instances:
        where = f"{path}.{name}"
        resolved = [node(net) for net in instance_nets]
        if model in RATINGS:
            if len(resolved) != 4:
                raise MeasureError(f"{where} has {len(resolved)} nets, four expected")
            if "l" not in parameters:
                raise MeasureError(f"{where} has no gate length")
            length = _number(parameters["l"], f"{where} l")
            devices.append(Device(where, top, model, length, *resolved[:3]))
        elif model in cells:
            devices += flatten(cells, model, resolved, where)
        elif "mos" in model:
            raise MeasureError(f"{where} is a {model}, for which no rating is known")
        elif model not in _PASSIVES:
            raise MeasureError(f"{where}: no subcircuit {model} in the netlist")
    return devices


def rating(model, length):
    """Rating of each kind in volts for a device of this model and gate length in metres."""
    if model not in RATINGS:
        raise MeasureError(f"no rating for {model}")
    if not length > 0:
        raise MeasureError(f"gate length {length} of a {model}")
    rated_length, rated, shorter = RATINGS[model]
    # 1 pm of slack, so a length read back from an extraction as 5.9999e-07 still counts as rated
    return rated if length >= rated_length - 1e-12 else shorter


def _node(voltages, net, size):
    if net == "0":
        return np.zeros(size)
    if net not in voltages:
        raise MeasureError(f"no waveform for node {net}")
    wave = _real_vector(voltages[net], f"node {net}")
    if wave.size != size:
        raise MeasureError(f"node {net} has {wave.size} points and time {size}")
    return wave


def largest(time, voltages, device, supplies=("vdd",)):
    """Largest |VGS|, |VDS| and |VGD| of one device and the furthest that a terminal goes beyond the rails, each
    with the time at which it occurs. The upper rail is the highest of the supplies at each point, the lower one
    node 0."""
    drain, gate, source = (_node(voltages, net, time.size) for net in (device.drain, device.gate, device.source))
    if not supplies:
        raise MeasureError("no supply node names the upper rail")
    high = np.max([_node(voltages, net, time.size) for net in supplies], axis=0)
    low = np.zeros(time.size)

    # the channel end at the lower voltage (nmos) or the higher (pmos) is taken as the source at each point,
    # because an extraction may name a finger's ends either way round and a switch conducts both ways
    if device.model.endswith("nmos"):
        source_end, drain_end = np.minimum(drain, source), np.maximum(drain, source)
    else:
        source_end, drain_end = np.maximum(drain, source), np.minimum(drain, source)
    beyond = np.max([np.maximum(wave - high, low - wave) for wave in (drain, gate, source)], axis=0)
    waves = {"vgs": gate - source_end, "vds": drain_end - source_end, "vgd": gate - drain_end,
             "rail": np.maximum(beyond, 0.0)}

    found = {}
    for kind, wave in waves.items():
        index = int(np.argmax(np.abs(wave)))
        found[kind] = (float(abs(wave[index])), float(time[index]))
    return found


def assess(time, voltages, devices, supplies=("vdd",)):
    """Each device's largest voltage of each kind against its rating, the smallest margin first.

    'voltages' maps an ngspice node name to its waveform over 'time'; node 0 needs none. 'supplies' names
    the supply nodes, the highest of which is the upper rail.
    """
    if not devices:
        raise MeasureError("no device to check")
    time = _real_vector(time, "time")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")

    rows = []
    for device in devices:
        limits = rating(device.model, device.length)
        for kind, (volts, at) in largest(time, voltages, device, supplies).items():
            rows.append(Stress(device, kind, volts, limits[kind], at))
    rows.sort(key=lambda row: (row.margin, row.device.path, KINDS.index(row.kind)))
    return rows
