#!/usr/bin/env python3
# ==============================================================================
# netlist_to_spice.py : gate-level Verilog to a kit-cell SPICE subcircuit
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
LINE_LIMIT = 100


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Verilog tokens
# ------------------------------------------------------------------------------

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.={}#])
    """,
    re.VERBOSE,
)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"unparsed text at line {line}: {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Tokens:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise ConversionError("unexpected end of netlist")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise ConversionError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def take_name(self):
        kind, value = self.take()
        if kind != "name":
            raise ConversionError(f"expected a name, found {value!r}")
        return value

    def take_integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise ConversionError(f"expected an integer, found {value!r}")
        return int(value)


# ------------------------------------------------------------------------------
# Netlist parser
# ------------------------------------------------------------------------------

def parse_range(tokens):
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    msb = tokens.take_integer()
    tokens.take(":")
    lsb = tokens.take_integer()
    tokens.take("]")
    return msb, lsb


def parse_expression(tokens):
    """One bit of a connection: ('net', name, index) or ('const', bit)."""
    kind, value = tokens.take()
    if kind == "number":
        match = re.fullmatch(r"1'[bB]([01])", value)
        if not match:
            raise ConversionError(f"unsupported constant {value!r}")
        return ("const", match.group(1))
    if kind != "name":
        raise ConversionError(f"unsupported connection starting with {value!r}")
    if tokens.peek() == "[":
        tokens.take("[")
        index = tokens.take_integer()
        if tokens.peek() == ":":
            raise ConversionError(f"part-select of {value} must be split into bits")
        tokens.take("]")
        return ("net", value, index)
    return ("net", value, None)


def parse_module(text):
    tokens = Tokens(tokenize(text))
    while tokens.peek() not in (None, "module"):
        tokens.take()
    if tokens.peek() is None:
        raise ConversionError("no module in netlist")
    tokens.take("module")
    module = {
        "name": tokens.take_name(),
        "port_order": [],
        "directions": {},
        "ranges": {},
        "instances": [],
    }
    tokens.take("(")
    while tokens.peek() != ")":
        module["port_order"].append(tokens.take_name())
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")

    while True:
        word = tokens.peek()
        if word is None:
            raise ConversionError("missing endmodule")
        if word == "endmodule":
            tokens.take()
            break
        if word in ("input", "output", "inout", "wire"):
            tokens.take()
            bits = parse_range(tokens)
            while True:
                name = tokens.take_name()
                if word != "wire":
                    module["directions"][name] = word
                if bits is not None:
                    module["ranges"][name] = bits
                if tokens.peek() == ",":
                    tokens.take(",")
                    continue
                tokens.take(";")
                break
        elif word == "assign":
            raise ConversionError("assign statements are not supported, buffer the net in synthesis")
        else:
            module["instances"].append(parse_instance(tokens))

    if tokens.peek() == "module":
        raise ConversionError("netlist holds more than one module, flatten it in synthesis")
    return module


def parse_instance(tokens):
    cell = tokens.take_name()
    if tokens.peek() == "#":
        raise ConversionError(f"parameterised instance of {cell} is not supported")
    name = tokens.take_name()
    tokens.take("(")
    pins = {}
    while tokens.peek() != ")":
        if tokens.peek() != ".":
            raise ConversionError(f"instance {name} of {cell} uses positional connections")
        tokens.take(".")
        pin = tokens.take_name()
        tokens.take("(")
        if tokens.peek() == ")":
            connection = None
        elif tokens.peek() == "{":
            raise ConversionError(f"concatenation on {name}.{pin} is not supported")
        else:
            connection = parse_expression(tokens)
        tokens.take(")")
        if pin in pins:
            raise ConversionError(f"pin {pin} of instance {name} connected twice")
        pins[pin] = connection
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    return {"cell": cell, "name": name, "pins": pins}


# ------------------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------------------

def read_cell_pins(spice_path):
    """Pin order of every .subckt in a SPICE cell library."""
    cells = {}
    lines = Path(spice_path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins
    if not cells:
        raise ConversionError(f"no .subckt found in {spice_path}")
    return cells


def read_pin_directions(liberty_path, cell_names):
    """Pin directions of the named cells from a Liberty file."""
    text = Path(liberty_path).read_text()
    directions = {}
    cell_pattern = re.compile(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')
    pin_pattern = re.compile(r'\b(pin|pg_pin)\s*\(\s*"?([\w\[\]]+)"?\s*\)\s*\{|\bdirection\s*:\s*"?(\w+)"?')
    matches = list(cell_pattern.finditer(text))
    for number, match in enumerate(matches):
        if match.group(1) not in cell_names:
            continue
        end = matches[number + 1].start() if number + 1 < len(matches) else len(text)
        pins = {}
        current = None
        for item in pin_pattern.finditer(text, match.end(), end):
            if item.group(2):
                current = item.group(2)
            elif current is not None and current not in pins:
                pins[current] = item.group(3)
        directions[match.group(1)] = pins
    return directions


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

class NetNames:
    """SPICE node names, unique without regard to case."""

    def __init__(self, module, supplies):
        self.module = module
        self.names = {}
        self.taken = {name.lower(): name for name in supplies}

    def spice_name(self, name, index):
        key = (name, index)
        if key in self.names:
            return self.names[key]
        if index is None and name in self.module["ranges"]:
            raise ConversionError(f"bus {name} connected as a whole, split it into bits")
        candidate = sanitize(name) + ("" if index is None else str(index))
        if candidate.lower() in self.taken:
            raise ConversionError(f"net {name}{'' if index is None else f'[{index}]'} "
                                  f"collides with {self.taken[candidate.lower()]} as {candidate}")
        self.taken[candidate.lower()] = candidate
        self.names[key] = candidate
        return candidate


def sanitize(name):
    """Escaped Verilog names such as step[2] become step_2."""
    name = name.replace("[", "_").replace("]", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bits(module):
    bits = []
    for port in module["port_order"]:
        if port not in module["directions"]:
            raise ConversionError(f"port {port} has no direction")
        if port in module["ranges"]:
            msb, lsb = module["ranges"][port]
            step = -1 if msb >= lsb else 1
            bits += [(port, index) for index in range(msb, lsb + step, step)]
        else:
            bits.append((port, None))
    return bits


def used_cells(netlist_text):
    return {instance["cell"] for instance in parse_module(netlist_text)["instances"]}


def convert(netlist_text, cell_pins, pin_directions, subckt, ports, vdd="vdd", vss="vss", source="netlist"):
    module = parse_module(netlist_text)
    names = NetNames(module, [vdd, vss])
    supply_nets = {"vdd": vdd, "vss": vss}

    # subcircuit ports
    module_ports = {}
    for name, index in port_bits(module):
        module_ports[names.spice_name(name, index)] = (name, index)
    wanted = [port for port in ports if port not in (vdd, vss)]
    missing = sorted(set(module_ports) - set(wanted))
    unknown = sorted(set(wanted) - set(module_ports))
    if missing or unknown:
        raise ConversionError(f"port list does not match module {module['name']}: "
                              f"missing {missing or 'none'}, unknown {unknown or 'none'}")
    if vdd not in ports or vss not in ports:
        raise ConversionError(f"port list must name the supplies {vdd} and {vss}")
    if len(set(ports)) != len(ports):
        raise ConversionError("port list names a port twice")

    # instances
    lines = []
    instance_names = set()
    for instance in module["instances"]:
        cell = instance["cell"]
        if cell not in cell_pins:
            raise ConversionError(f"unknown cell {cell} (instance {instance['name']})")
        for pin in instance["pins"]:
            if pin not in cell_pins[cell]:
                raise ConversionError(f"pin {pin} of instance {instance['name']} is not a pin of {cell}")

        instance_name = "X" + sanitize(instance["name"])
        if instance_name.lower() in instance_names:
            raise ConversionError(f"instance name {instance_name} is not unique")
        instance_names.add(instance_name.lower())

        nodes = []
        for pin in cell_pins[cell]:
            connection = instance["pins"].get(pin)
            if connection is not None:
                if connection[0] == "const":
                    nodes.append(vdd if connection[1] == "1" else vss)
                else:
                    nodes.append(names.spice_name(connection[1], connection[2]))
            elif pin in SUPPLY_PINS:
                nodes.append(supply_nets[SUPPLY_PINS[pin]])
            elif pin_directions.get(cell, {}).get(pin) == "output":
                nodes.append(names.spice_name(f"{instance['name']}_{pin}_open", None))
            else:
                raise ConversionError(f"pin {pin} of instance {instance['name']} ({cell}) is not connected")
        lines.append(wrap([instance_name] + nodes + [cell]))

    header = [
        f"* Generated by synth/netlist_to_spice.py from {source}, do not edit",
        f"* {len(lines)} cells of module {module['name']}",
        wrap([".subckt", subckt] + list(ports)),
    ]
    return "\n".join(header + lines + [f".ends {subckt}", ""])


def wrap(words):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_LIMIT:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a gate-level netlist to a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="flattened gate-level Verilog")
    parser.add_argument("--cells", required=True, help="SPICE library with the cells' .subckt lines")
    parser.add_argument("--liberty", help="Liberty file, lets unconnected outputs float")
    parser.add_argument("--subckt", required=True, help="name of the subcircuit to write")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, supplies included")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vss", default="vss")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        netlist_text = Path(args.netlist).read_text()
        cell_pins = read_cell_pins(args.cells)
        pin_directions = {}
        if args.liberty:
            pin_directions = read_pin_directions(args.liberty, used_cells(netlist_text))
        spice = convert(netlist_text, cell_pins, pin_directions, args.subckt, args.ports.split(),
                        args.vdd, args.vss, source=Path(args.netlist).name)
    except (ConversionError, OSError) as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
