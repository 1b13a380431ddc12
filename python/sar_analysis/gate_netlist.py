"""Gate netlist to SPICE"""

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import records

POWER_PINS = ("VDD", "VSS")

# Kit output pin names. An unconnected pin of any other name is an input left floating, which is refused.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO", "SH"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=#])
""", re.VERBOSE | re.DOTALL)

DECLARATIONS = {"input", "output", "inout", "wire", "tri", "supply0", "supply1"}
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
DEVICE = re.compile(r"^\s*[A-Za-z]")
DEF_COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")
SPEF_UNIT = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(records.RecordError):
    """A netlist that cannot be converted."""


@dataclass
class Port:
    name: str
    direction: str
    bits: list = field(default_factory=list)


@dataclass
class Instance:
    master: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    header: list
    ports: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    scalars: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)

    def port_bits(self):
        """Every port bit in header order, buses from the declared left index to the right."""
        bits = []
        for name in self.header:
            if name not in self.ports:
                raise NetlistError(f"port {name} of module {self.name} has no direction")
            bits.extend(self.ports[name].bits)
        return bits


# Verilog reading

def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("the netlist ends inside a statement")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise NetlistError(f"line {token[2]}: expected {wanted!r}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def number(self):
        token = self.take("number")
        if "'" in token[1]:
            raise NetlistError(f"line {token[2]}: a sized constant {token[1]} is not an index")
        return int(token[1])


def constant_value(token):
    """0 or 1 for a one-bit constant; anything wider or unknown is refused."""
    text = token[1].replace("_", "").lower()
    match = re.fullmatch(r"(\d*)'s?([bodh])([0-9a-fxz]+)", text)
    if not match:
        raise NetlistError(f"line {token[2]}: {token[1]} is not a one-bit constant")
    width = int(match[1]) if match[1] else 32
    if width != 1 or match[3] not in ("0", "1"):
        raise NetlistError(f"line {token[2]}: {token[1]} is not a one-bit 0 or 1")
    return int(match[3])


def read_range(reader):
    if not reader.accept("["):
        return None
    left = reader.number()
    reader.take("symbol", ":")
    right = reader.number()
    reader.take("symbol", "]")
    return left, right


def bits_of(name, bounds):
    if bounds is None:
        return [(name, None)]
    left, right = bounds
    step = -1 if left > right else 1
    return [(name, index) for index in range(left, right + step, step)]


def read_net(reader):
    """One bit of a net, as (name, index or None), or ("'const", 0 or 1); None for an empty connection."""
    token = reader.peek()
    if token[0] == "number":
        reader.take()
        return ("'const", constant_value(token))
    if token[0] != "name":
        if token[1] == ")":
            return None
        raise NetlistError(f"line {token[2]}: {token[1]!r} is not a net (concatenations and part selects "
                           f"are not read)")
    reader.take()
    index = None
    if reader.accept("["):
        index = reader.number()
        if reader.peek()[1] == ":":
            raise NetlistError(f"line {token[2]}: part select of {token[1]} is not read")
        reader.take("symbol", "]")
    return (token[1], index)


def read_declaration(reader, module, keyword):
    if reader.peek()[1] in ("wire", "reg", "logic"):
        reader.take()
    bounds = read_range(reader)
    while True:
        name = reader.take("name")[1]
        if bounds is not None:
            module.buses[name] = bounds
        else:
            module.scalars.add(name)
        if keyword in ("input", "output", "inout"):
            module.ports[name] = Port(name, keyword, bits_of(name, bounds))
        elif keyword in ("supply0", "supply1"):
            module.assigns.append(((name, None), ("'const", 1 if keyword == "supply1" else 0)))
        if not reader.accept(","):
            break
    reader.take("symbol", ";")


def read_instance(reader, module, master):
    if reader.accept("#"):
        raise NetlistError(f"line {reader.peek()[2]}: parameters on {master} are not read")
    name = reader.take("name")[1]
    reader.take("symbol", "(")
    pins = {}
    if not reader.accept(")"):
        while True:
            token = reader.peek()
            if token[1] != ".":
                raise NetlistError(f"line {token[2]}: instance {name} connects by position, not by name")
            reader.take("symbol", ".")
            pin = reader.take("name")[1]
            reader.take("symbol", "(")
            net = read_net(reader)
            reader.take("symbol", ")")
            if pin in pins:
                raise NetlistError(f"line {token[2]}: pin {pin} of {name} is connected twice")
            pins[pin] = net
            if not reader.accept(","):
                break
        reader.take("symbol", ")")
    reader.take("symbol", ";")
    module.instances.append(Instance(master, name, pins))


def read_module(reader):
    reader.take("name", "module")
    name = reader.take("name")[1]
    header = []
    if reader.accept("("):
        if not reader.accept(")"):
            while True:
                header.append(reader.take("name")[1])
                if not reader.accept(","):
                    break
            reader.take("symbol", ")")
    reader.take("symbol", ";")
    module = Module(name, header)
    while True:
        token = reader.peek()
        if token[0] == "end":
            raise NetlistError(f"module {name} has no endmodule")
        if token[0] != "name":
            raise NetlistError(f"line {token[2]}: unexpected {token[1]!r} in module {name}")
        keyword = token[1]
        if keyword == "endmodule":
            reader.take()
            return module
        reader.take()
        if keyword in DECLARATIONS:
            read_declaration(reader, module, keyword)
        elif keyword == "assign":
            while True:
                left = read_net(reader)
                reader.take("symbol", "=")
                right = read_net(reader)
                if left is None or right is None or left[0] == "'const":
                    raise NetlistError(f"line {token[2]}: unreadable assign")
                module.assigns.append((left, right))
                if not reader.accept(","):
                    break
            reader.take("symbol", ";")
        else:
            read_instance(reader, module, keyword)


def read_verilog(text, top):
    reader = Reader(tokenize(text))
    modules = {}
    while reader.peek()[0] != "end":
        module = read_module(reader)
        modules[module.name] = module
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist (found {', '.join(sorted(modules)) or 'none'})")
    return modules[top]


# Kit cells, SPEF and DEF

def read_cells(text):
    """{cell: (pins, device count)} from a SPICE library, pins in the order of each .subckt line."""
    cells = {}
    current = None
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if match := SUBCKT.match(line):
            current = match[1]
            cells[current] = [match[2].split(), 0]
        elif ENDS.match(line):
            current = None
        elif current and DEVICE.match(line):
            cells[current][1] += 1
    if not cells:
        raise NetlistError("the cell library holds no .subckt")
    for cell, (pins, _) in cells.items():
        missing = [pin for pin in POWER_PINS if pin not in pins]
        if missing:
            raise NetlistError(f"cell {cell} has no pin {' or '.join(missing)}")
    return {cell: (pins, devices) for cell, (pins, devices) in cells.items()}


def spef_key(name):
    """SPEF name to (name, index): escaped brackets belong to the name, plain ones select a bus bit."""
    match = re.fullmatch(r"(.*[^\\])\[(\d+)\]", name)
    if match:
        return (match[1].replace("\\", ""), int(match[2]))
    return (name.replace("\\", ""), None)


def read_spef(text):
    """{(name, index): total capacitance in F} from the *D_NET lines."""
    unit = None
    names = {}
    caps = {}
    in_map = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNIT:
                raise NetlistError(f"unreadable SPEF unit line {line!r}")
            unit = float(words[1]) * SPEF_UNIT[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and len(words) == 2 and words[0].startswith("*") and words[0][1:].isdigit():
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            in_map = False
            if len(words) != 3:
                raise NetlistError(f"unreadable SPEF line {line!r}")
            if unit is None:
                raise NetlistError("the SPEF gives no *C_UNIT before its nets")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            try:
                caps[spef_key(name)] = float(words[2]) * unit
            except ValueError:
                raise NetlistError(f"unreadable SPEF line {line!r}") from None
        elif in_map and words[0].startswith("*") and not words[0][1:].isdigit():
            in_map = False
    if not caps:
        raise NetlistError("the SPEF holds no *D_NET")
    return caps


def read_def_components(text):
    """[(instance, master)] of the DEF's COMPONENTS section."""
    components = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            return components
        elif inside and (match := DEF_COMPONENT.match(line)):
            components.append((match[1].replace("\\", ""), match[2]))
    raise NetlistError("the DEF has no complete COMPONENTS section")


# Node naming

def clean(text):
    """A SPICE name for a Verilog name; one that starts with a digit could read as a node number."""
    name = re.sub(r"[^A-Za-z0-9_]+", "_", text)
    return name if re.match(r"[A-Za-z_]", name) else "n" + name


def bit_label(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


class Nets:
    """Nets joined by assign statements, each group one SPICE node."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        result = {}
        for bit in list(self.parent):
            result.setdefault(self.find(bit), []).append(bit)
        return result


def check_bit(module, bit, where):
    name, index = bit
    if name == "'const":
        return
    if index is None and name in module.buses:
        raise NetlistError(f"{where}: bus {name} is connected whole where one bit is needed")
    if index is not None:
        if name not in module.buses:
            raise NetlistError(f"{where}: {name}[{index}] selects a bit of a net that is not a bus")
        left, right = module.buses[name]
        if not min(left, right) <= index <= max(left, right):
            raise NetlistError(f"{where}: {name}[{index}] is outside [{left}:{right}]")


# Conversion

def convert(module, cells, caps=None, components=None, source="the gate netlist"):
    """SPICE text of module as a .subckt of kit cells, and a summary of what was placed and left out."""
    nets = Nets()
    for left, right in module.assigns:
        for bit in (left, right):
            check_bit(module, bit, f"assign {bit_label(left)}")
        nets.join(left, right)
    connected = set()
    for instance in module.instances:
        if instance.master not in cells:
            raise NetlistError(f"instance {instance.name}: cell {instance.master} is not in the cell library")
        pins, _ = cells[instance.master]
        for pin, bit in instance.pins.items():
            if pin not in pins:
                raise NetlistError(f"instance {instance.name}: {instance.master} has no pin {pin}")
            if bit is not None and pin not in POWER_PINS:
                check_bit(module, bit, f"instance {instance.name} pin {pin}")
                nets.find(bit)
                connected.add(bit)
    port_bits = module.port_bits()
    for bit in port_bits:
        nets.find(bit)
        connected.add(bit)
    for name in module.scalars:
        nets.find((name, None))
    for name, bounds in module.buses.items():
        for bit in bits_of(name, bounds):
            nets.find(bit)

    # name one node for every group, ports first
    port_names = {}
    taken = {name.lower() for name in POWER_PINS} | {"0"}
    for bit in port_bits:
        name = bit[0] if bit[1] is None else f"{bit[0]}{bit[1]}"
        if name.lower() in taken or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise NetlistError(f"port {bit_label(bit)} cannot be the SPICE pin {name}")
        taken.add(name.lower())
        port_names[bit] = name
    node = {}
    ties = []
    for root, members in nets.groups().items():
        constants = {bit[1] for bit in members if bit[0] == "'const"}
        ports = [bit for bit in port_bits if bit in members]
        if len(constants) > 1:
            raise NetlistError(f"assign statements short 0 to 1 through {bit_label(members[0])}")
        if constants:
            rail = "VDD" if constants.pop() else "VSS"
            name = rail
            ties.extend((port_names[bit], rail) for bit in ports)
        elif ports:
            name = port_names[ports[0]]
            ties.extend((port_names[bit], name) for bit in ports[1:])
        else:
            first = min((bit for bit in members), key=lambda bit: (bit[0], -1 if bit[1] is None else bit[1]))
            base = clean(bit_label(first))
            name = base
            suffix = 2
            while name.lower() in taken:
                name = f"{base}_{suffix}"
                suffix += 1
            taken.add(name.lower())
        for bit in members:
            node[bit] = name

    lines = [f"* {module.name} from {source}, generated by sar_analysis.gate_netlist",
             "* Pin order: " + " ".join(port_names[bit] for bit in port_bits) + " " + " ".join(POWER_PINS),
             ""]
    lines.append(f".subckt {module.name} " + " ".join(port_names[bit] for bit in port_bits) + " "
                 + " ".join(POWER_PINS))

    # place the cells with their pins in the library's order; fill cells hold no devices and are left out
    instance_names = set()
    placed = {}
    left_out = {}
    floating = 0
    for instance in module.instances:
        pins, devices = cells[instance.master]
        if not devices and all(pin in POWER_PINS for pin in pins):
            left_out[instance.master] = left_out.get(instance.master, 0) + 1
            continue
        name = "x" + clean(instance.name)
        while name.lower() in instance_names:
            name += "_"
        instance_names.add(name.lower())
        connections = []
        for pin in pins:
            if pin in POWER_PINS:
                connections.append(pin)
                continue
            bit = instance.pins.get(pin)
            if bit is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"instance {instance.name}: input {pin} of {instance.master} is open")
                floating += 1
                connections.append(f"open_{clean(instance.name)}_{pin}")
            else:
                connections.append(node[bit])
        lines.append(f"{name} {' '.join(connections)} {instance.master}")
        placed[instance.master] = placed.get(instance.master, 0) + 1

    # place the DEF's physical cells that hold devices
    if components is not None:
        logical = {instance.name for instance in module.instances}
        for name, master in components:
            if name in logical:
                continue
            if master not in cells:
                raise NetlistError(f"DEF component {name}: cell {master} is not in the cell library")
            pins, devices = cells[master]
            if any(pin not in POWER_PINS for pin in pins):
                raise NetlistError(f"DEF component {name} ({master}) has signal pins but is not in the netlist")
            if devices:
                instance = "x" + clean(name)
                while instance.lower() in instance_names:
                    instance += "_"
                instance_names.add(instance.lower())
                lines.append(f"{instance} {' '.join(pins)} {master}")
                placed[master] = placed.get(master, 0) + 1
            else:
                left_out[master] = left_out.get(master, 0) + 1

    # join ports to each other or to a rail through 0 V sources
    for number, (port, target) in enumerate(ties):
        lines.append(f"vtie{number} {port} {target} 0")

    # place each net's routed capacitance to VSS
    total_cap = 0.0
    unplaced_cap = 0.0
    unmatched = []
    if caps is not None:
        live = {node[bit] for bit in connected}
        by_node = {}
        for bit, value in caps.items():
            if bit not in node:
                unmatched.append(bit_label(bit))
                continue
            if node[bit] in live:
                by_node[node[bit]] = by_node.get(node[bit], 0.0) + value
            else:
                unplaced_cap += value
        if unmatched:
            raise NetlistError(f"{len(unmatched)} SPEF nets are not in the netlist, {', '.join(unmatched[:5])}")
        for number, (name, value) in enumerate(sorted(by_node.items())):
            if name in POWER_PINS or value <= 0:
                continue
            lines.append(f"cwire{number} {name} VSS {value:.6g}")
            total_cap += value
    lines.append(f".ends {module.name}")
    lines.append("")

    summary = {
        "cells": sum(placed.values()),
        "placed": placed,
        "left_out": left_out,
        "ties": len(ties),
        "open_outputs": floating,
        "wire_cap_f": total_cap,
        "unplaced_cap_f": unplaced_cap,
        "nets_with_cap": sum(1 for line in lines if line.startswith("cwire")),
        "ports": [port_names[bit] for bit in port_bits],
        "devices": sum(cells[master][1] * count for master, count in placed.items()),
    }
    return "\n".join(lines), summary


def convert_files(verilog, library, output, top="sar_ctrl", spef=None, def_file=None):
    verilog = Path(verilog)
    for path in (verilog, library, spef, def_file):
        if path is not None and not Path(path).is_file():
            raise NetlistError(f"{path} does not exist")
    module = read_verilog(verilog.read_text(), top)
    cells = read_cells(Path(library).read_text())
    caps = read_spef(Path(spef).read_text()) if spef else None
    components = read_def_components(Path(def_file).read_text()) if def_file else None
    text, summary = convert(module, cells, caps, components, source=verilog.name)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return summary


def main():
    parser = argparse.ArgumentParser(description="Write a routed gate netlist as a SPICE subcircuit of kit cells")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's cell SPICE library")
    parser.add_argument("--spef", type=Path, help="place each net's total capacitance from this SPEF")
    parser.add_argument("--def", dest="def_file", type=Path, help="place physical cells from this DEF")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    print(f"converting {arguments.verilog} to {arguments.out}", flush=True)
    summary = convert_files(arguments.verilog, arguments.cells, arguments.out, arguments.top, arguments.spef,
                            arguments.def_file)
    report(summary)


def report(summary):
    print(f"cells_placed = {summary['cells']}")
    print(f"devices = {summary['devices']}")
    for master, count in sorted(summary["left_out"].items()):
        print(f"left out: {count} {master}, no devices")
    print(f"wire_cap_ff = {summary['wire_cap_f'] * 1e15:.2f} on {summary['nets_with_cap']} nets")
    if summary["unplaced_cap_f"]:
        print(f"unplaced_cap_ff = {summary['unplaced_cap_f'] * 1e15:.2f} on nets that reach no cell or port")
    print(f"port_ties = {summary['ties']}")
    print(f"open_outputs = {summary['open_outputs']}")


if __name__ == "__main__":
    records.run(main)
