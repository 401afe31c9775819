"""Reader for the raw files that ngspice writes, binary and ascii."""

import re
from pathlib import Path

import numpy as np

from . import MeasureError

__all__ = ["MeasureError", "Plot", "RawFileError", "read_raw"]

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|[-+]?(?:nan|inf)", re.IGNORECASE)
_FIRST_VALUE = re.compile(r"\s*(\d+)\s+(\S+)")
_NEXT_VALUE = re.compile(r"\s+(\S+)")
_COUNT = re.compile(r"\s*(\d+)\s*")

_HEADER_KEYS = {
    "title", "date", "command", "option", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "variables", "binary", "values",
}
_REPEATABLE_KEYS = {"command", "option"}
_REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
_LABELS = {"plotname": "Plotname:", "flags": "Flags:", "no. variables": "No. Variables:", "no. points": "No. Points:"}
_VARIABLE_OPTIONS = {"min", "max", "color", "grid", "plot"}


class RawFileError(Exception):
    """The raw file is missing, empty, truncated or not in the ngspice format."""


class Plot:
    """One plot of a raw file, with its vectors by lower-case name."""

    def __init__(self, title, name, date, vectors):
        self.title = title
        self.name = name
        self.date = date
        self.vectors = vectors
        self.scale = next(iter(vectors))

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            available = ", ".join(self.vectors)
            raise KeyError(f"no vector {name!r} in plot {self.name!r}, available: {available}") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __repr__(self):
        return f"Plot(name={self.name!r}, scale={self.scale!r}, vectors={list(self.vectors)!r})"


def read_raw(path):
    """Return every plot of an ngspice raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read the file: {error}") from error
    if not data.strip():
        raise RawFileError(f"{path}: the file is empty")

    reader = _Reader(data, path)
    plots = []
    while not reader.at_end():
        plots.append(reader.plot())
    return plots


class _Reader:
    def __init__(self, data, path):
        self.data = data
        self.path = path
        self.position = 0

    def at_end(self):
        return self.position >= len(self.data)

    def error(self, message, position=None):
        if position is None:
            position = self.position
        return RawFileError(f"{self.path}: {message} (byte {position})")

    def line(self):
        end = self.data.find(b"\n", self.position)
        if end < 0:
            raise self.error("the file ends inside a line, so it is truncated")
        text = self.data[self.position:end].decode("utf-8", errors="replace")
        self.position = end + 1
        return text

    def header_line(self):
        start = self.position
        text = self.line()
        key, colon, value = text.partition(":")
        key = key.lower()
        if not colon or key not in _HEADER_KEYS:
            raise self.error(f"unexpected header line {_shorten(text)!r}", start)
        return key, value.strip(), start

    def plot(self):
        key, title, start = self.header_line()
        if key != "title":
            raise self.error("a plot must begin with a Title: line", start)

        # header up to the variable list
        header = {"title": title}
        while True:
            key, value, start = self.header_line()
            if key in _REPEATABLE_KEYS:
                continue
            if key in ("binary", "values"):
                raise self.error("data section before the Variables: line", start)
            if key in header:
                raise self.error(f"repeated header line {key!r}", start)
            header[key] = value
            if key == "variables":
                break
        missing = [key for key in _REQUIRED_KEYS if key not in header]
        if missing:
            raise self.error(f"header lacks {', '.join(_LABELS[key] for key in missing)}", start)
        if header["variables"]:
            raise self.error("unexpected text after Variables:", start)

        complex_data = self.flags(header["flags"], start)
        variable_count = self.count(header["no. variables"], "No. Variables", start)
        point_count = self.count(header["no. points"], "No. Points", start)
        if "dimensions" in header:
            self.check_dimensions(header["dimensions"], point_count, start)
        start = self.position
        names = [self.variable(index) for index in range(variable_count)]
        if len(set(names)) != len(names):
            raise self.error("repeated vector name in the variable list", start)

        # data section
        key, value, start = self.header_line()
        if key not in ("binary", "values") or value:
            raise self.error("expected Binary: or Values: after the variable list", start)
        if key == "binary":
            table = self.binary_table(point_count, variable_count, complex_data)
        else:
            table = self.ascii_table(point_count, variable_count, complex_data)
        if not self.at_end() and not self.data.startswith(b"Title:", self.position):
            raise self.error("unexpected data after the last point, so No. Points or the data is garbled")

        vectors = {name: np.ascontiguousarray(table[:, index]) for index, name in enumerate(names)}
        return Plot(header["title"], header["plotname"], header.get("date"), vectors)

    def flags(self, text, position):
        words = text.lower().split()
        unknown = [word for word in words if word not in ("real", "complex", "padded", "unpadded")]
        if unknown:
            raise self.error(f"unknown flag {unknown[0]!r}", position)
        kinds = [word for word in words if word in ("real", "complex")]
        if len(kinds) != 1:
            raise self.error(f"Flags: must hold exactly one of real and complex, not {text!r}", position)
        return kinds[0] == "complex"

    def count(self, text, label, position):
        match = _COUNT.fullmatch(text)
        if not match:
            raise self.error(f"{label}: is not a count: {text!r}", position)
        value = int(match.group(1))
        if value < 1:
            raise self.error(f"{label}: is {value}, so the plot is empty", position)
        return value

    def check_dimensions(self, text, point_count, position):
        try:
            sizes = [int(size) for size in text.split(",")]
        except ValueError:
            raise self.error(f"Dimensions: is garbled: {text!r}", position) from None
        if min(sizes) < 1 or int(np.prod(sizes)) != point_count:
            raise self.error(f"Dimensions: {text} does not match No. Points: {point_count}", position)

    def variable(self, index):
        start = self.position
        words = self.line().split()
        if len(words) < 3 or words[0] != str(index):
            raise self.error(f"variable line {index} is garbled", start)
        for option in words[3:]:
            key, equals, _ = option.partition("=")
            if key == "dims":
                raise self.error(f"vector {words[1]!r} has dimensions of its own, which are not supported", start)
            if not equals or key not in _VARIABLE_OPTIONS:
                raise self.error(f"unknown option {option!r} on variable line {index}", start)
        return words[1].lower()

    def binary_table(self, point_count, variable_count, complex_data):
        dtype = np.dtype("<c16") if complex_data else np.dtype("<f8")
        size = point_count * variable_count * dtype.itemsize
        available = len(self.data) - self.position
        if available < size:
            raise self.error(f"binary data holds {available} bytes, {size} expected, so it is truncated")
        table = np.frombuffer(self.data, dtype=dtype, count=point_count * variable_count, offset=self.position)
        self.position += size
        native = np.complex128 if complex_data else np.float64
        return table.reshape(point_count, variable_count).astype(native)

    def ascii_table(self, point_count, variable_count, complex_data):
        table = np.empty((point_count, variable_count), dtype=np.complex128 if complex_data else np.float64)
        separated = False
        for point in range(point_count):
            start = self.position
            match = _FIRST_VALUE.fullmatch(self.line())
            if not match or int(match.group(1)) != point:
                raise self.error(f"expected point {point} of {point_count}", start)
            table[point, 0] = self.value(match.group(2), complex_data, start)
            for index in range(1, variable_count):
                start = self.position
                match = _NEXT_VALUE.fullmatch(self.line())
                if not match:
                    raise self.error(f"expected value {index} of point {point}", start)
                table[point, index] = self.value(match.group(1), complex_data, start)

            # ngspice's write command ends every point with an empty line, batch output does not
            if point == 0:
                separated = self.data.startswith(b"\n", self.position)
            if separated:
                start = self.position
                if self.line():
                    raise self.error(f"expected an empty line after point {point}", start)
        return table

    def value(self, text, complex_data, position):
        parts = text.split(",")
        if len(parts) != (2 if complex_data else 1) or not all(_NUMBER.fullmatch(part) for part in parts):
            raise self.error(f"garbled value {_shorten(text)!r}", position)
        if complex_data:
            return complex(float(parts[0]), float(parts[1]))
        return float(parts[0])


def _shorten(text, length=60):
    return text if len(text) <= length else text[:length] + "..."
