"""Chop edges of a transient, averages over whole chop periods and half periods, and the fold nodes' conductance."""

import numbers
import re
from typing import NamedTuple

import numpy as np

from . import MeasureError, _real_scalar, _real_vector, _waveform, rawfile, stress

__all__ = ["MeasureError", "PERIOD_TOLERANCE", "FOLD_NODES", "CASCODE_SOURCES", "CASCODE_DRAINS", "ChopAverage",
           "HalfPeriod", "FoldNode", "chop_average", "chop_edges", "chop_record", "half_periods", "slope",
           "conducting", "longest_overlap", "variant_devices", "fold_switches", "overlap_times",
           "overlap_conductance", "fold_node", "fold_sweeps"]

# every period of a window must lie this close to the median period of the edges, as a fraction of it
PERIOD_TOLERANCE = 1e-3


class ChopAverage(NamedTuple):
    """Average and peak-to-peak of a value over whole chop periods, in the value's unit, and the window in s."""

    average: float
    peak_to_peak: float
    begin: float
    end: float


def chop_edges(time, value, threshold, rising=True):
    """Return the times at which the value crosses threshold in one direction, interpolated linearly.

    A rising crossing is a step from below the threshold to at or above it, a falling one the reverse.
    A value that never crosses is refused, since the chop signal is then missing.
    """
    time, value = _waveform(time, value)
    threshold = _real_scalar(threshold, "threshold")
    if not isinstance(rising, bool):
        raise MeasureError(f"rising must be True or False, not {rising!r}")

    before = value < threshold if rising else value > threshold
    steps = np.flatnonzero(before[:-1] & ~before[1:])
    if steps.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(
            f"the value never crosses {threshold:g} {direction}, it stays within {value.min():g} to {value.max():g}")
    fraction = (threshold - value[steps]) / (value[steps + 1] - value[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def chop_average(time, value, edges, periods, start=0):
    """Return the average and peak-to-peak of the value over periods whole chop periods.

    edges holds the times of successive chop edges of one direction, as chop_edges gives them, and
    the window runs from edges[start] to edges[start + periods]. The average is the trapezoidal
    integral over the window divided by its length, with the value interpolated linearly at the
    window's ends, so uneven time steps and ends between samples bias nothing. The peak-to-peak is
    taken over the samples inside the window and the two interpolated ends.

    A window is never shortened to fit. A waveform that ends before the window does, even by one
    sample, is refused. So is a window with a period more than PERIOD_TOLERANCE away from the median
    period of all the edges given, which is how a missed edge shows, or an edge placed one time step
    late where that step exceeds the tolerance (4 ns at 250 kHz). Two edges alone cannot be checked.
    """
    time, value = _waveform(time, value)
    edges = _real_vector(edges, "edges")
    periods = _whole(periods, "periods", 1)
    start = _whole(start, "start", 0)
    if edges.size < start + periods + 1:
        raise MeasureError(
            f"{edges.size} edges hold no {periods} periods from edge {start}, {start + periods + 1} edges are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges are not increasing")

    median = float(np.median(np.diff(edges)))
    window = edges[start:start + periods + 1]
    deviation = np.abs(np.diff(window) - median) / median
    if np.any(deviation > PERIOD_TOLERANCE):
        worst = int(np.argmax(deviation))
        raise MeasureError(
            f"period {start + worst} of the window lasts {window[worst + 1] - window[worst]:g} s against a median of "
            f"{median:g} s, so the window does not hold whole periods")

    begin, end = float(window[0]), float(window[-1])
    # a time point written to 15 digits may miss an edge by a rounding error
    slack = 1e-9 * median
    if begin < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"the window from {begin:g} s to {end:g} s runs past the waveform, "
                           f"which holds {time[0]:g} s to {time[-1]:g} s")
    begin, end = max(begin, time[0]), min(end, time[-1])

    window_time, window_value = _span(time, value, begin, end)
    return ChopAverage(_mean(window_time, window_value), float(window_value.max() - window_value.min()), begin, end)


def _span(time, value, begin, end):
    inside = (time > begin) & (time < end)
    span_time = np.concatenate(([begin], time[inside], [end]))
    span_value = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return span_time, span_value


def _mean(time, value):
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def _whole(value, label, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{label} must be a whole number, not {value!r}")
    if value < least:
        raise MeasureError(f"{label} is {value}, at least {least} is needed")
    return int(value)


def chop_record(path):
    """The one plot of a chopped transient, its time and its rising chop edges at half the swing of v(chop)."""
    plots = rawfile.read_raw(path)
    if len(plots) != 1:
        raise MeasureError(f"{path} holds {len(plots)} plots, one expected")
    plot = plots[0]
    time = plot["time"].real
    signal = plot["v(chop)"].real
    return plot, time, chop_edges(time, signal, (np.max(signal) + np.min(signal)) / 2, rising=True)


class HalfPeriod(NamedTuple):
    """One half chop period of a value, times in s, the rest in the value's unit.

    The settled part runs from settled to end, level is the value's mean there and spread its peak-to-peak.
    departure is the value's largest distance from level between begin and settled.
    """

    begin: float
    settled: float
    end: float
    level: float
    spread: float
    departure: float


def half_periods(time, value, edges, guard, tolerance):
    """Split the value at successive chop edges of both directions into half periods.

    edges holds every edge in time order, rising and falling, and the half periods run from each edge to the
    next. Each one is static from guard after its starting edge to the next edge. Its level is the trapezoidal
    mean over that settled part, with the value interpolated linearly at its ends, and its departure is measured
    against its own level, from the starting edge to the start of the settled part, so the step to the new level
    at an edge counts in full. A settled part whose peak-to-peak exceeds tolerance is refused, since its level
    has not settled, and so is a half period no longer than guard, or edges that do not lie within the waveform.
    """
    time, value = _waveform(time, value)
    edges = _real_vector(edges, "edges")
    guard = _real_scalar(guard, "guard")
    tolerance = _real_scalar(tolerance, "tolerance")
    if guard < 0 or tolerance <= 0:
        raise MeasureError(f"guard must be at least zero and tolerance above zero, not {guard:g} and {tolerance:g}")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges hold no half period, two are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges are not increasing")
    slack = 1e-9 * float(np.median(np.diff(edges)))
    if edges[0] < time[0] - slack or edges[-1] > time[-1] + slack:
        raise MeasureError(f"the edges from {edges[0]:g} s to {edges[-1]:g} s run past the waveform, "
                           f"which holds {time[0]:g} s to {time[-1]:g} s")
    edges = np.clip(edges, time[0], time[-1])

    halves = []
    for begin, end in zip(edges[:-1], edges[1:]):
        settled = begin + guard
        if settled >= end:
            raise MeasureError(f"the half period from {begin:g} s lasts {end - begin:g} s, "
                               f"no longer than the {guard:g} s guard")
        settled_time, settled_value = _span(time, value, settled, end)
        level = _mean(settled_time, settled_value)
        spread = float(settled_value.max() - settled_value.min())
        if spread > tolerance:
            raise MeasureError(f"the value moves by {spread:.4g} over the settled part from {settled:.6g} s to "
                               f"{end:.6g} s, more than {tolerance:g}, so it has not settled {guard:g} s after "
                               "the edge")
        _, moving = _span(time, value, float(begin), settled)
        departure = float(np.max(np.abs(moving - level)))
        halves.append(HalfPeriod(float(begin), float(settled), float(end), level, spread, departure))
    return halves


# fold nodes of the chopped variant by their cascode sources in phase a and in phase b, and the cascodes' drains
FOLD_NODES = {"dnl": ("cpl", "cpr"), "dnr": ("cpr", "cpl"), "dpl": ("cnl", "cnr"), "dpr": ("cnr", "cnl")}
CASCODE_SOURCES = ("cpl", "cpr", "cnl", "cnr")
CASCODE_DRAINS = ("fl_top", "gp", "fl_bot", "gn")


class FoldNode(NamedTuple):
    """One fold node in phase a, without its cascode.

    static and overlap are conductances and transconductance is the cascode's, all in S, resistance is the CH2
    switch's in Ohm and overlap_time is in s.
    """

    static: float
    resistance: float
    transconductance: float
    overlap_time: float
    overlap: float

    @property
    def total(self):
        return self.static + self.overlap


def slope(x, y):
    """Least-squares slope of y over x, from three points or more with x increasing."""
    x = _real_vector(x, "x")
    y = _real_vector(y, "y")
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} points and y {y.size}")
    if x.size < 3:
        raise MeasureError(f"a slope needs at least three points, {x.size} given")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x is not increasing")
    centred = x - x.mean()
    return float(centred @ (y - y.mean()) / (centred @ centred))


def conducting(time, gate, high):
    """Intervals in which a switch conducts, its gate past the middle of its own swing.

    high is True for an nmos, which conducts above the middle, and False for a pmos. Crossings are interpolated
    linearly, and an interval open at either end of the waveform ends there. A gate that never swings is refused.
    """
    time, gate = _waveform(time, gate)
    if not isinstance(high, bool):
        raise MeasureError(f"high must be True or False, not {high!r}")
    middle = (gate.max() + gate.min()) / 2
    if not gate.max() - gate.min() > 0:
        raise MeasureError(f"the gate stays at {middle:g} V and never switches")
    on = gate > middle if high else gate < middle
    steps = np.flatnonzero(on[:-1] != on[1:])
    fraction = (middle - gate[steps]) / (gate[steps + 1] - gate[steps])
    crossings = time[steps] + fraction * (time[steps + 1] - time[steps])
    bounds = ([time[0]] if on[0] else []) + list(crossings) + ([time[-1]] if on[-1] else [])
    return [(float(begin), float(end)) for begin, end in zip(bounds[0::2], bounds[1::2])]


def longest_overlap(first, second):
    """Longest time in which an interval of first and one of second both hold, zero if they never do."""
    longest = 0.0
    for begin, end in first:
        for other_begin, other_end in second:
            longest = max(longest, min(end, other_end) - max(begin, other_begin))
    return longest


def variant_devices(text):
    """Kit devices of the chopped variant under its instance xdut, flattened from a deck and its netlist."""
    found = re.findall(r"^xdut\s+(.+?)\s+lr_amp_chop\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError(f"the deck holds {len(found)} instances xdut of lr_amp_chop, one expected")
    return stress.flatten(stress.subcircuits(text), "lr_amp_chop", found[0].lower().split(), "xdut")


def fold_switches(devices):
    """CH2 switches of each fold node in phase a and in phase b, as (gate net, conducts high) pairs.

    devices are the flattened kit devices of the chopped variant (measure.stress), of which those in lr_chop_fold
    are placed by the last part of their channel nets. Every path of FOLD_NODES must have switches, all on one
    gate net.
    """
    paths = {}
    for device in devices:
        if device.cell != "lr_chop_fold":
            continue
        ends = frozenset(net.rsplit(".", 1)[-1] for net in (device.drain, device.source))
        paths.setdefault(ends, set()).add((device.gate, device.model.endswith("nmos")))
    switches = {}
    for node, sources in FOLD_NODES.items():
        found = []
        for source in sources:
            gates = paths.get(frozenset((node, source)), set())
            if len(gates) != 1:
                raise MeasureError(f"lr_chop_fold has {len(gates)} gate nets between {node} and {source}, "
                                   "one expected")
            found.append(next(iter(gates)))
        switches[node] = tuple(found)
    return switches


def overlap_times(time, voltages, switches):
    """Longest time in which both CH2 paths of each fold node conduct, from the gates' waveforms by net.

    The transient must start and end in phase a, with the phase-a path on and the phase-b path off, and each
    gate must switch.
    """
    times = {}
    for node, ((gate_a, high_a), (gate_b, high_b)) in switches.items():
        for gate in (gate_a, gate_b):
            if gate not in voltages:
                raise MeasureError(f"the transient holds no waveform of {gate}, the gate of a switch at {node}")
        path_a = conducting(time, voltages[gate_a], high_a)
        path_b = conducting(time, voltages[gate_b], high_b)
        ends = (time[0], time[-1])
        if not path_a or path_a[0][0] != ends[0] or path_a[-1][1] != ends[1] or \
                any(begin in ends or end in ends for begin, end in path_b):
            raise MeasureError(f"the transient does not start and end in phase a at {node}: "
                               f"{gate_a} conducts over {path_a} and {gate_b} over {path_b}")
        if len(path_a) < 2 or not path_b:
            raise MeasureError(f"the switches at {node} never change over")
        times[node] = longest_overlap(path_a, path_b)
    return times


def overlap_conductance(overlap, period, resistance, transconductance):
    """Conductance that CH2's overlap adds to a fold node, 2 t_ov / (T (R_on + 2 / gm)).

    While both paths conduct, the left and right cascodes share their sources through the switches, and a
    difference dV of their gate-source voltages steers dV / (R_on + 2 / gm) into one branch at both edges.
    """
    for label, value in (("period", period), ("resistance", resistance), ("transconductance", transconductance)):
        if not _real_scalar(value, label) > 0:
            raise MeasureError(f"{label} must be above zero, not {value:g}")
    if not _real_scalar(overlap, "overlap") >= 0:
        raise MeasureError(f"overlap must be at least zero, not {overlap:g}")
    return 2 * overlap / (period * (resistance + 2 / transconductance))


def fold_node(node, sweeps, overlap, period):
    """Conductances of one fold node in phase a from the sweeps of its forced nets, by net name.

    sweeps maps each forced net to its swept voltage and the currents that the forcing sources take from the
    circuit, by net. With the fold nodes, cascode sources and cascode drains all forced, the fold node's own
    current and those of the cascode sources change only through its loads and the CH2 switches, so

        static = -d(i_node + sum of i_source) / dv_node
        1 / R_on = d i_partner / dv_node, for the cascode source that the node's phase-a switch reaches
        gm = |d (sum of i_drain) / dv_partner|, the cascode's transconductance seen from its source
    """
    if node not in FOLD_NODES:
        raise MeasureError(f"{node} is not a fold node")
    partner = FOLD_NODES[node][0]
    for net in (node, partner):
        if net not in sweeps:
            raise MeasureError(f"no sweep of {net}")
        missing = [name for name in (node,) + CASCODE_SOURCES + CASCODE_DRAINS if name not in sweeps[net][1]]
        if missing:
            raise MeasureError(f"the sweep of {net} holds no current of {', '.join(missing)}")

    voltage, currents = sweeps[node]
    static = -slope(voltage, currents[node] + sum(currents[name] for name in CASCODE_SOURCES))
    switch = {name: slope(voltage, currents[name]) for name in CASCODE_SOURCES}
    if not switch[partner] > 0 or max(switch, key=switch.get) != partner:
        raise MeasureError(f"{node} does not reach {partner} through a conducting switch, so the run is not in "
                           f"phase a ({', '.join(f'{name} {value:.3g} S' for name, value in switch.items())})")

    voltage, currents = sweeps[partner]
    transconductance = abs(slope(voltage, sum(currents[name] for name in CASCODE_DRAINS)))
    resistance = 1 / switch[partner]
    return FoldNode(static, resistance, transconductance, overlap,
                    overlap_conductance(overlap, period, resistance, transconductance))


def fold_sweeps(folder, pattern="fold_sweep_{net}.raw"):
    """The sweeps of every forced net, from one raw file each, with the currents of sources named vforce_NET."""
    sweeps = {}
    for net in tuple(FOLD_NODES) + CASCODE_SOURCES:
        path = folder / pattern.format(net=net)
        plots = rawfile.read_raw(path)
        if len(plots) != 1:
            raise MeasureError(f"{path.name} holds {len(plots)} plots, one expected")
        plot = plots[0]
        currents = {}
        for name in tuple(FOLD_NODES) + CASCODE_SOURCES + CASCODE_DRAINS:
            if f"i(vforce_{name})" not in plot:
                raise MeasureError(f"{path.name} holds no current i(vforce_{name})")
            currents[name] = np.asarray(plot[f"i(vforce_{name})"]).real
        sweeps[net] = (np.asarray(plot[plot.scale]).real, currents)
    return sweeps
