import math

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw

# rc_lowpass.cir: 1 kOhm, 1 nF, 1 V step at 1 us with a 1 ns rise
RESISTANCE = 1e3
CAPACITANCE = 1e-9
TAU = RESISTANCE * CAPACITANCE
DELAY = 1e-6
RISE = 1e-9
FREQUENCIES = 10 ** (3 + np.arange(41) / 10)


def output(freq, resistance=RESISTANCE):
    return 1 / (1 + 2j * np.pi * freq * resistance * CAPACITANCE)


def step_response(time):
    # exact response to the 1 ns ramp, then the decay after it
    ramp = time - DELAY
    during = (ramp - TAU * (1 - np.exp(-np.clip(ramp, 0, RISE) / TAU))) / RISE
    after = 1 - TAU / RISE * math.expm1(RISE / TAU) * np.exp(-ramp / TAU)
    return np.where(ramp <= 0, 0.0, np.where(ramp <= RISE, during, after))


def check_ac(plot, resistance=RESISTANCE):
    assert plot.name == "AC Analysis"
    assert plot.scale == "frequency"
    assert plot["v(out)"].dtype == np.complex128
    assert np.allclose(plot["frequency"], FREQUENCIES, rtol=1e-12, atol=0)
    assert np.allclose(plot["v(out)"], output(FREQUENCIES, resistance), rtol=1e-9, atol=0)


def check_tran(plot):
    time = plot["time"]
    assert plot.name == "Transient Analysis"
    assert plot.scale == "time"
    assert list(plot.vectors) == ["time", "v(in)", "v(out)"]
    assert plot["v(out)"].dtype == np.float64
    assert time[0] == 0 and time[-1] == pytest.approx(8e-6, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(plot["v(in)"], np.clip((time - DELAY) / RISE, 0, 1), rtol=0, atol=1e-9)
    assert np.max(np.abs(plot["v(out)"] - step_response(time))) < 5e-4


def test_binary_ac(cases):
    plots = read_raw(cases / "rc_ac.raw")
    assert len(plots) == 1
    plot = plots[0]
    check_ac(plot)
    assert plot.title == "* rc low-pass, source of the raw files of the reader tests"
    assert list(plot.vectors) == ["frequency", "v(out)", "i(v1)"]

    # the source current flows into its positive node
    current = -1 / (RESISTANCE + 1 / (2j * np.pi * FREQUENCIES * CAPACITANCE))
    assert np.allclose(plot["i(v1)"], current, rtol=1e-9, atol=0)


def test_binary_tran(cases):
    plots = read_raw(cases / "rc_tran.raw")
    assert len(plots) == 1
    check_tran(plots[0])


def test_ascii_matches_binary(cases):
    plots = read_raw(cases / "rc_ascii.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    check_ac(plots[0])
    check_tran(plots[1])

    binary = read_raw(cases / "rc_ac.raw") + read_raw(cases / "rc_tran.raw")
    for text_plot, binary_plot in zip(plots, binary):
        assert list(text_plot.vectors) == list(binary_plot.vectors)
        for name, vector in binary_plot.vectors.items():
            assert np.allclose(text_plot[name], vector, rtol=1e-14, atol=1e-300)


def test_appended_plots_in_order(cases):
    first, second = read_raw(cases / "rc_pair.raw")
    check_ac(first)
    check_ac(second, resistance=2 * RESISTANCE)


def test_vector_lookup(cases):
    plot = read_raw(cases / "rc_ac.raw")[0]
    assert plot["V(OUT)"] is plot.vectors["v(out)"]
    assert "v(out)" in plot and "v(in)" not in plot
    with pytest.raises(KeyError, match=r"v\(in\).*available: frequency, v\(out\), i\(v1\)"):
        plot["v(in)"]


def cut_points(data):
    # every 29th byte and the edges of each header line and data section, but not the plot boundaries
    boundaries = {0, len(data)}
    start = data.find(b"Title:", 1)
    while start > 0:
        boundaries.add(start)
        start = data.find(b"Title:", start + 1)
    points = set(range(1, len(data), 29))
    for marker in (b"No. Points:", b"Variables:", b"Binary:\n", b"Values:\n", b"\n\n"):
        start = data.find(marker)
        while start >= 0:
            points.update({start + 1, start + len(marker) - 1, start + len(marker)})
            start = data.find(marker, start + 1)
    points.update({len(data) - 1, len(data) - 2, len(data) - 8, len(data) - 9})
    return sorted(points - boundaries)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_tran.raw", "rc_ascii.raw", "rc_pair.raw"])
def test_truncated(cases, tmp_path, name):
    data = (cases / name).read_bytes()
    points = cut_points(data)
    assert len(points) > 50
    accepted = []
    for point in points:
        path = tmp_path / f"cut_{point}.raw"
        path.write_bytes(data[:point])
        try:
            read_raw(path)
        except RawFileError:
            continue
        accepted.append(point)
    assert accepted == []


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("rc_ac.raw", b"Flags: complex", b"Flags: complex forward"),
        ("rc_ac.raw", b"Flags: complex", b"Flags: real"),
        ("rc_ac.raw", b"Flags: complex", b"Flags:"),
        ("rc_ac.raw", b"No. Points: 41", b"No. Points: 4l"),
        ("rc_ac.raw", b"No. Points: 41", b"No. Points: 40"),
        ("rc_ac.raw", b"No. Points: 41", b"No. Points: 42"),
        ("rc_ac.raw", b"No. Points: 41", b"No. Points: 0"),
        ("rc_ac.raw", b"No. Variables: 3", b"No. Variables: three"),
        ("rc_ac.raw", b"No. Variables: 3", b"No. Variables: 2"),
        ("rc_ac.raw", b"Binary:\n", b""),
        ("rc_ac.raw", b"Binary:\n", b"Data:\n"),
        ("rc_ac.raw", b"Plotname: AC Analysis\n", b""),
        ("rc_ac.raw", b"Title:", b"Titel:"),
        ("rc_ac.raw", b"\t1\tv(out)", b"\t2\tv(out)"),
        ("rc_ac.raw", b"\t2\ti(v1)\tcurrent", b"\t2\tv(out)\tvoltage"),
        ("rc_ascii.raw", b"Values:\n", b""),
        ("rc_ascii.raw", b" 3\t", b" 4\t"),
        ("rc_ascii.raw", b"e+03,", b"e+03;"),
        ("rc_ascii.raw", b"e-01\n", b"e-0l\n"),
        ("rc_ascii.raw", b"Flags: real", b"Flags: complex"),
        ("rc_ascii.raw", b"Title:", b"title is missing:"),
    ],
)
def test_garbled(cases, tmp_path, name, old, new):
    data = (cases / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("content", [b"", b"\n", b"  \n\n"])
def test_empty(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_missing(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
