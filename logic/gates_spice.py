#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

SUBCKT = "lr_chop_clock_gates"
PORTS = ("vdd_dig", "vss", "clk", "rst_n", "chop_en", "sync", "rate1", "rate0", "chop")
POWER = {"vdd": "vdd_dig", "vss": "vss"}
# ngspice takes 0 and gnd for ground in every subcircuit
RESERVED = (*POWER.values(), "0", "gnd")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOKEN = re.compile(r"(\\\S+)|([A-Za-z_][\w$]*)|(\d+)|(\S)")
DIRECTIONS = ("input", "output", "inout")


class ConversionError(Exception):
    pass


class LibraryCell(NamedTuple):
    ports: list
    devices: int


def kit_cells(path):
    """Port order and device count of every .subckt in a SPICE library, keyed by lower-case cell name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ConversionError(f"cannot read the cell library: {error}") from error

    ports, devices, current = {}, {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1].lower()
            ports[current] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            devices[current] = 0
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and not keyword.startswith("."):
            devices[current] += 1
    if not ports:
        raise ConversionError(f"{path} holds no .subckt")
    return {name: LibraryCell(ports[name], devices[name]) for name in ports}


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    for escaped, word, number, mark in TOKEN.findall(text):
        if escaped:
            found.append(("name", escaped[1:]))
        elif word:
            found.append(("name", word))
        elif number:
            found.append(("number", number))
        else:
            found.append(("mark", mark))
    return found


def statements(items):
    current = []
    for item in items:
        if item == ("mark", ";"):
            yield current
            current = []
        elif item == ("name", "endmodule") and not current:
            yield [item]
        else:
            current.append(item)
    if current:
        raise ConversionError(f"statement without its ';': {show(current)}")


def show(statement):
    return " ".join(value for _, value in statement)[:120]


class Reader:
    def __init__(self, statement):
        self.items = statement
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, kind, value=None):
        item = self.peek()
        if item[0] != kind or value is not None and item[1] != value:
            raise ConversionError(f"unparsed statement: {show(self.items)}")
        self.position += 1
        return item[1]

    def done(self):
        return self.position == len(self.items)

    def range(self):
        if self.peek() != ("mark", "["):
            return None
        self.take("mark", "[")
        high = int(self.take("number"))
        self.take("mark", ":")
        low = int(self.take("number"))
        self.take("mark", "]")
        return high, low

    def names(self):
        found = [self.take("name")]
        while self.peek() == ("mark", ","):
            self.take("mark", ",")
            found.append(self.take("name"))
        if not self.done():
            raise ConversionError(f"unparsed statement: {show(self.items)}")
        return found


def bits(name, span):
    if span is None:
        return [(name, None)]
    high, low = span
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def parse(text):
    """The one module of a gate-level netlist: its name, port bits, declared nets and instances."""
    module, port_names, ports, nets, instances = None, [], [], {}, []
    ended = False
    for statement in statements(tokens(text)):
        reader = Reader(statement)
        head = reader.peek()[1]
        if ended:
            raise ConversionError(f"text after endmodule: {show(statement)}")
        if head == "module":
            if module is not None:
                raise ConversionError("the netlist holds more than one module")
            reader.take("name", "module")
            module = reader.take("name")
            reader.take("mark", "(")
            port_names = _port_list(reader)
        elif module is None:
            raise ConversionError(f"statement before module: {show(statement)}")
        elif head == "endmodule":
            ended = True
        elif head in DIRECTIONS or head == "wire":
            reader.take("name")
            span = reader.range()
            for name in reader.names():
                if name in nets:
                    raise ConversionError(f"{name} is declared twice")
                nets[name] = span
                if head != "wire":
                    if name not in port_names:
                        raise ConversionError(f"{head} {name} is not in the port list of {module}")
                    ports += bits(name, span)
        elif reader.peek()[0] == "name":
            instances.append(_instance(reader))
        else:
            raise ConversionError(f"unparsed statement: {show(statement)}")
    if module is None:
        raise ConversionError("the netlist holds no module")
    if not ended:
        raise ConversionError(f"module {module} has no endmodule")
    if missing := [name for name in port_names if name not in {port for port, _ in ports}]:
        raise ConversionError(f"ports without a direction: {', '.join(missing)}")
    return module, ports, nets, instances


def _port_list(reader):
    names = []
    if reader.peek() != ("mark", ")"):
        names.append(reader.take("name"))
        while reader.peek() == ("mark", ","):
            reader.take("mark", ",")
            names.append(reader.take("name"))
    reader.take("mark", ")")
    if not reader.done():
        raise ConversionError(f"unparsed statement: {show(reader.items)}")
    return names


def _instance(reader):
    cell = reader.take("name")
    name = reader.take("name")
    reader.take("mark", "(")
    pins = {}
    while reader.peek() == ("mark", "."):
        reader.take("mark", ".")
        pin = reader.take("name")
        reader.take("mark", "(")
        net = None
        if reader.peek()[0] == "name":
            net = (reader.take("name"), None)
            if reader.peek() == ("mark", "["):
                reader.take("mark", "[")
                net = (net[0], int(reader.take("number")))
                reader.take("mark", "]")
        reader.take("mark", ")")
        if pin.lower() in pins:
            raise ConversionError(f"{cell} {name}: pin {pin} is connected twice")
        pins[pin.lower()] = (pin, net)
        if reader.peek() != ("mark", ","):
            break
        reader.take("mark", ",")
    reader.take("mark", ")")
    if not reader.done():
        raise ConversionError(f"unparsed statement: {show(reader.items)}")
    return cell, name, pins


def node_name(net):
    name, index = net
    text = name.replace("[", "").replace("]", "") if index is None else f"{name}{index}"
    text = re.sub(r"\W", "_", text)
    return text if re.match(r"[A-Za-z_]", text) else "n" + text


class Nodes:
    """SPICE names for Verilog nets, refusing two nets on one name, since ngspice ignores case."""

    def __init__(self, reserved):
        self.owner = {name.lower(): f"the reserved node {name}" for name in reserved}

    def name(self, net, text=None):
        text = text or node_name(net)
        other = self.owner.setdefault(text.lower(), describe(net))
        if other != describe(net):
            raise ConversionError(f"{other} and {describe(net)} would both be the node {text}")
        return text


def describe(net):
    name, index = net
    if index is not None:
        return f"net {name}[{index}]"
    return f"net {name}" if re.fullmatch(r"[A-Za-z_][\w$]*", name) else f"net \\{name}"


def convert(text, library):
    """The instance lines of the subcircuit, and the number of instances left out for holding no device."""
    module, ports, nets, instances = parse(text)
    nodes = Nodes(RESERVED)

    port_nodes = [node_name(port) for port in ports]
    if sorted(port_nodes) != sorted(PORTS[2:]):
        raise ConversionError(f"module {module} has the ports {' '.join(port_nodes)}, "
                              f"and {SUBCKT} needs exactly {' '.join(PORTS[2:])}")
    for port, text_name in zip(ports, port_nodes):
        nodes.name(port, text_name)

    lines, empty, instance_names = [], 0, set()
    for cell, name, pins in instances:
        kit_cell = library.get(cell.lower())
        if kit_cell is None:
            raise ConversionError(f"{cell} ({name}) is not a cell of the library")
        instance = "x" + node_name((name, None))
        if instance.lower() in instance_names:
            raise ConversionError(f"two instances would both be named {instance}")
        instance_names.add(instance.lower())

        wanted = {pin.lower() for pin in kit_cell.ports}
        if unknown := [pin for key, (pin, _) in pins.items() if key not in wanted]:
            raise ConversionError(f"{cell} {name}: the cell has no pin {', '.join(unknown)}")
        connections = [connection(cell, name, pin, pins, nets, nodes) for pin in kit_cell.ports]

        # fill cells are empty subcircuits, while decap and antenna cells hold devices and stay
        if kit_cell.devices == 0:
            empty += 1
            continue
        lines.append(f"{instance} {' '.join(connections)} {cell}")

    if not lines:
        raise ConversionError(f"module {module} holds no cell with devices")
    return lines, empty


def connection(cell, name, pin, pins, nets, nodes):
    key = pin.lower()
    if key in POWER:
        if key in pins:
            raise ConversionError(f"{cell} {name}: power pin {pin} is connected in the netlist")
        return POWER[key]
    if key not in pins:
        raise ConversionError(f"{cell} {name}: pin {pin} is missing")

    net = pins[key][1]
    if net is None:
        # an open pin gets a node of its own, so no two open pins are joined
        return nodes.name((f"{name}.{pin}", None), node_name((f"open_{name}_{pin}", None)))
    if net[0] not in nets:
        raise ConversionError(f"{cell} {name}: {describe(net)} is not declared")
    span = nets[net[0]]
    if span is None and net[1] is not None or span is not None and net[1] not in range(min(span), max(span) + 1):
        raise ConversionError(f"{cell} {name}: {describe(net)} does not match its declaration")
    return nodes.name(net)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"the flow's gate-level netlist as the SPICE subcircuit {SUBCKT}")
    parser.add_argument("netlist", help="gate-level Verilog from the flow, 6_final.v")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help=f"the kit's standard-cell SPICE library, $PDK_ROOT/{KIT_CELLS} by default")
    arguments = parser.parse_args(argv)

    cells = Path(arguments.cells or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS))
    try:
        library = kit_cells(cells)
    except ConversionError as error:
        sys.exit(f"gates_spice: {error}")
    try:
        text = Path(arguments.netlist).read_text(errors="replace")
    except OSError as error:
        sys.exit(f"gates_spice: cannot read the netlist: {error}")
    try:
        lines, empty = convert(text, library)
    except ConversionError as error:
        sys.exit(f"gates_spice: {arguments.netlist}: {error}")

    # signoff drops this include and brings the kit's cells itself, with the corner's models; a run by hand
    # also needs the sg13_lv models from cornerMOSlv.lib
    write(arguments.output, "\n".join([
        f"* generated by logic/gates_spice.py from {arguments.netlist}",
        f".include {cells.resolve()}",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
        *lines,
        *[f"* {empty} cell{'s' * (empty > 1)} without devices left out"] * bool(empty),
        f".ends {SUBCKT}",
        "",
    ]))


if __name__ == "__main__":
    main()
