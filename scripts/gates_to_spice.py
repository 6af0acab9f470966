#!/usr/bin/env python3
"""Write a yosys gate netlist as SPICE subcircuits of the kit's standard cells."""

import argparse
import re
import sys
from pathlib import Path

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\((.*)\)$", re.S)
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$")
SELECT = re.compile(rf"^({IDENTIFIER})\s*(?:\[(\d+)(?::(\d+))?\])?$")
SUPPLY_PINS = ("VDD", "VSS")
# Output pins of the kit's cells. OpenROAD leaves an unconnected one out of the instance
# (the clock tree's dummy loads), while a missing input would float a gate.
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO")
COMPONENTS = re.compile(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", re.S | re.M)
COMPONENT = re.compile(r"^-\s+(\S+)\s+([A-Za-z_]\w*)\s[^;]*;$", re.S)
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

class NetlistError(Exception):
    pass


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.widths = {}
        self.instances = []
        self.aliases = []


def read_cells(path):
    """Pin order of every subcircuit in a SPICE library."""
    cells = {}
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    return cells


def plain_name(identifier):
    """\\varlin_sequencer$varlin_control.sequencer is varlin_sequencer."""
    return re.sub(r"\W", "_", identifier.lstrip("\\").split("$")[0])


def split_top_level(text):
    parts, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(text[start:index].strip())
            start = index + 1
    parts.append(text[start:].strip())
    return [part for part in parts if part]


def bit_name(net, ports):
    """seg[3] is seg3 on a port and seg_3 inside, so that the two never collide."""
    net = net.replace(" ", "")
    match = re.fullmatch(r"(.+?)\[(\d+)\]", net)
    base, index = (match[1], match[2]) if match else (net, None)
    base = re.sub(r"\W", "_", base.lstrip("\\"))
    if index is not None:
        return f"{base}{index}" if base in ports else f"{base}_{index}"
    return base if base in ports else f"n{base}" if not base[0].isalpha() else base


def expression_bits(expression, widths):
    """Bits of a connection or an assign operand, most significant first."""
    expression = " ".join(expression.split())
    if expression.startswith("{") and expression.endswith("}"):
        bits = []
        for part in split_top_level(expression[1:-1]):
            bits += expression_bits(part, widths)
        return bits
    if re.match(r"^\d*'", expression):
        raise NetlistError(f"constant {expression} reaches a module port, which needs a tie cell")
    select = SELECT.match(expression)
    if not select:
        raise NetlistError(f"cannot read the expression '{expression[:80]}'")
    name, high, low = select.groups()
    if high is not None:
        high = int(high)
        low = high if low is None else int(low)
    elif widths.get(name) is not None:
        high, low = widths[name]
    else:
        return [name]
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def parse_module(name, body, cells, modules_by_name):
    module = Module(name)
    statement_list = [" ".join(part.split()) for part in body.split(";")]
    for statement in (part for part in statement_list if part):
        if declaration := DECLARATION.match(statement):
            kind, high, low, names = declaration.groups()
            for net in (net.strip() for net in names.split(",")):
                width = (int(high), int(low)) if high is not None else None
                if kind != "wire" and net not in module.ports:
                    module.ports.append(net)
                module.widths[net] = width
            continue
        if assign := ASSIGN.match(statement):
            module.aliases.append((assign[1], assign[2]))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"cannot read the statement '{statement[:80]}'")
        kind, instance_name, connection_text = instance.groups()
        if kind not in cells and kind not in modules_by_name:
            raise NetlistError(f"instance {instance_name} is of cell {kind}, which the SPICE library does not define")
        pins = {}
        for item in split_top_level(connection_text):
            connection = CONNECTION.match(item)
            if not connection:
                raise NetlistError(f"cannot read the connections of instance {instance_name}")
            pins[connection[1]] = connection[2].strip() or None
        module.instances.append((kind, instance_name, pins))
    return module


def parse(text, cells):
    """Every module of the netlist, and the name of the one that no other instantiates."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = MODULE.findall(text)
    if not found:
        raise NetlistError("no module ... endmodule found")
    names = {name: body for name, _, body in found}
    modules = {name: parse_module(name, body, cells, names) for name, body in names.items()}

    used = {kind for module in modules.values() for kind, _, _ in module.instances}
    tops = [name for name in modules if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {tops or 'none'}")

    for module in modules.values():
        for kind, instance_name, pins in module.instances:
            if kind in modules:
                expected = modules[kind].ports
                owner = f"module {plain_name(kind)}"
            else:
                expected = [pin for pin in cells[kind] if pin not in SUPPLY_PINS]
                owner = kind
            for pin in pins:
                if pin not in expected and not (kind in cells and pin in cells[kind]):
                    raise NetlistError(f"instance {instance_name} connects pin {pin}, which {owner} does not have")
            for pin in expected:
                if kind in cells and pin in OUTPUT_PINS:
                    pins.setdefault(pin, None)
                if pin not in pins:
                    raise NetlistError(f"instance {instance_name} leaves pin {pin} of {owner} out")
    return modules, tops[0]


def port_pins(module, port):
    """Subcircuit pins of one port, from its least significant bit up."""
    if module.widths[port] is None:
        return [port]
    high, low = module.widths[port]
    step = 1 if high >= low else -1
    return [f"{port}{index}" for index in range(low, high + step, step)]


def port_bits(module):
    return [pin for port in module.ports for pin in port_pins(module, port)]


def resolve_aliases(module, bits):
    merged = {}

    def root(net):
        while net in merged:
            net = merged[net]
        return net

    for left, right in module.aliases:
        left_bits = expression_bits(left, module.widths)
        right_bits = expression_bits(right, module.widths)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"assign of {left} joins {len(right_bits)} bits to {len(left_bits)}")
        for left_bit, right_bit in zip(left_bits, right_bits):
            left_net, right_net = root(bit_name(left_bit, module.ports)), root(bit_name(right_bit, module.ports))
            if left_net == right_net:
                continue
            if left_net in bits and right_net in bits:
                raise NetlistError(f"ports {left_net} and {right_net} are joined by an assign, which needs a buffer")
            if left_net in bits:
                merged[right_net] = left_net
            else:
                merged[left_net] = right_net
    return root


def order_of_writing(modules, top):
    """Children ahead of their parents."""
    order = []

    def visit(name, path):
        if name in path:
            raise NetlistError(f"module {plain_name(name)} instantiates itself")
        if name in order:
            return
        for kind, _, _ in modules[name].instances:
            if kind in modules:
                visit(kind, path + [name])
        order.append(name)

    visit(top, [])
    return order


def subcircuit(module, name, order, supplies, cells, modules, names, physical=(), wires=None):
    power, ground = supplies
    bits = port_bits(module)
    root = resolve_aliases(module, bits)

    connected = set(order) - {power, ground}

    def node(net):
        found = root(bit_name(net, module.ports))
        connected.add(found)
        return found

    lines = [f".subckt {name} " + " ".join(order)]
    for kind, instance, pins in module.instances:
        instance_node = re.sub(r"\W", "_", instance.lstrip("\\"))
        if kind in cells:
            nodes = []
            for pin in cells[kind]:
                if pin == "VDD":
                    nodes.append(power)
                elif pin == "VSS":
                    nodes.append(ground)
                elif pins[pin] is None:
                    nodes.append(f"{bit_name(instance, module.ports)}_{pin.lower()}")
                else:
                    net = expression_bits(pins[pin], module.widths)
                    if len(net) != 1:
                        raise NetlistError(f"instance {instance} connects {len(net)} bits to pin {pin} of {kind}")
                    nodes.append(node(net[0]))
            lines.append(f"x{instance_node} " + " ".join(nodes) + f" {kind}")
            continue

        child = modules[kind]
        nodes = []
        for port in child.ports:
            pins_inside = port_pins(child, port)
            if pins[port] is None:
                outside = [f"{instance_node}_{pin}" for pin in pins_inside]
            else:
                outside = list(reversed([node(bit) for bit in expression_bits(pins[port], module.widths)]))
            if len(outside) != len(pins_inside):
                raise NetlistError(f"instance {instance} connects {len(outside)} bits to port {port} of "
                                   f"module {plain_name(kind)}, which has {len(pins_inside)}")
            nodes += outside
        lines.append(f"x{instance_node} " + " ".join(nodes + [power, ground]) + f" {names[kind]}")

    if physical:
        lines.append("* physical-only cells from the layout")
    for instance, kind in physical:
        instance_node = re.sub(r"\W", "_", instance)
        lines.append(f"x{instance_node} {power} {ground} {kind}")

    if wires is not None:
        lines += wire_capacitors(wires, connected, node, ground)
    lines.append(f".ends {name}")
    return lines


def wire_capacitors(wires, connected, node, ground):
    """One capacitor to ground a net, of the net's total capacitance in the SPEF."""
    nodes = set(connected)
    lumped = {}
    for net, farads in wires.items():
        target = node(net)
        if target not in nodes:
            raise NetlistError(f"the SPEF has net {net}, which the netlist does not connect")
        lumped[target] = lumped.get(target, 0.0) + farads
    missing = sorted(nodes - set(lumped))
    if missing:
        raise NetlistError(f"the SPEF has no capacitance for nets {missing[:5]}")
    lines = ["* wire capacitance from the SPEF, each net's total lumped to ground"]
    for target, farads in lumped.items():
        lines.append(f"cwire_{target} {target} {ground} {farads * 1e15:.6g}f")
    return lines


def spef_names(text):
    """The SPEF's name map, *12 to its name as written."""
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*(?!\d))", text, re.M | re.S)
    for line in (mapping[1].splitlines() if mapping else []):
        if not line.strip():
            continue
        entry = re.fullmatch(r"\s*(\*\d+)\s+(\S+)\s*", line)
        if not entry:
            raise NetlistError(f"cannot read the SPEF name map line '{line.strip()[:80]}'")
        names[entry[1]] = entry[2]
    return names


def spef_name(word, names):
    name = names.get(word, word)
    if name.startswith("*"):
        raise NetlistError(f"the SPEF's name {name} is not in its name map")
    return re.sub(r"\\(.)", r"\1", name)


def spef_ports(text):
    """The net of each port in a SPEF, from the *P entries of each net's connections."""
    names = spef_names(text)
    ports = {}
    for net, body in re.findall(r"^\*D_NET\s+(\S+)[^\n]*$(.*?)^\*END\s*$", text, re.M | re.S):
        for port in re.findall(r"^\*P\s+(\S+)", body, re.M):
            ports[spef_name(port, names)] = spef_name(net, names)
    return ports


def read_spef(text, design):
    """Total capacitance in farads of each net of a SPEF, by its netlist name."""
    unit = re.search(rf"^\*C_UNIT\s+({NUMBER})\s+(\w+)\s*$", text, re.M)
    if not unit:
        raise NetlistError("the SPEF has no *C_UNIT line")
    if unit[2].upper() not in CAPACITANCE_UNITS:
        raise NetlistError(f"the SPEF's capacitance unit {unit[2]} is not FF, PF, NF or UF")
    scale = float(unit[1]) * CAPACITANCE_UNITS[unit[2].upper()]

    name = re.search(r'^\*DESIGN\s+"?([^"\s]+)"?\s*$', text, re.M)
    if not name or name[1] != design:
        raise NetlistError(f"the SPEF is not of design {design}")

    names = spef_names(text)
    wires = {}
    starts = re.findall(r"^\*D_NET\b.*$", text, re.M)
    if not starts:
        raise NetlistError("the SPEF has no *D_NET section")
    for line in starts:
        entry = re.fullmatch(rf"\*D_NET\s+(\S+)\s+({NUMBER})\s*", line)
        if not entry:
            raise NetlistError(f"cannot read the SPEF line '{line[:80]}'")
        net = spef_name(entry[1], names)
        if net in wires:
            raise NetlistError(f"the SPEF gives net {net} twice")
        wires[net] = float(entry[2]) * scale
        if wires[net] < 0:
            raise NetlistError(f"the SPEF gives net {net} a negative capacitance")
    if len(starts) != len(re.findall(r"^\*END\s*$", text, re.M)):
        raise NetlistError("the SPEF's *D_NET and *END lines do not pair")
    return wires


def read_physical(text, module, cells):
    """Components of a DEF that the netlist leaves out, each of a cell with supply pins only."""
    found = COMPONENTS.search(text)
    if not found:
        raise NetlistError("the DEF has no COMPONENTS section")
    entries = [" ".join(entry.split()) for entry in re.split(r"(?m)^\s*(?=- )", found[2]) if entry.strip()]
    if len(entries) != int(found[1]):
        raise NetlistError(f"the DEF announces {found[1]} components and lists {len(entries)}")

    in_netlist = {instance.lstrip("\\") for _, instance, _ in module.instances}
    physical, placed = [], set()
    for entry in entries:
        component = COMPONENT.match(entry)
        if not component:
            raise NetlistError(f"cannot read the component '{entry[:80]}'")
        instance, kind = component[1].replace("\\", ""), component[2]
        placed.add(instance)
        if instance in in_netlist:
            continue
        if kind not in cells:
            raise NetlistError(f"component {instance} is of cell {kind}, which the SPICE library does not define")
        if any(pin not in SUPPLY_PINS for pin in cells[kind]):
            raise NetlistError(f"component {instance} of cell {kind} has signal pins and is not in the netlist")
        physical.append((instance, kind))
    missing = sorted(in_netlist - placed)
    if missing:
        raise NetlistError(f"instances {missing[:5]} of the netlist are not placed in the DEF")
    return physical


def convert(text, cells, name, order, supplies, library, layout=None, parasitics=None):
    modules, top = parse(text, cells)
    power, ground = supplies
    bits = port_bits(modules[top])
    missing = sorted(set(bits) - set(order))
    extra = sorted(set(order) - set(bits) - {power, ground})
    if missing or extra:
        raise NetlistError(f"port list differs from module {plain_name(top)}: missing {missing}, not in module {extra}")
    if (layout is not None or parasitics is not None) and len(modules) > 1:
        raise NetlistError("a DEF or SPEF goes with a flat netlist only")
    physical = read_physical(layout, modules[top], cells) if layout is not None else []
    wires = read_spef(parasitics, plain_name(top)) if parasitics is not None else None

    names = {module: f"{plain_name(module)}_gates" for module in modules}
    names[top] = name

    source = "the routed netlist and DEF" if layout is not None else "the gate netlist"
    if wires is not None:
        source = source.replace(" and ", ", ") + " and SPEF"
    lines = [
        f"* Generated by scripts/gates_to_spice.py from {source} of {plain_name(top)}. Do not edit.",
        f".include {library}",
    ]
    for module in order_of_writing(modules, top):
        pins = order if module == top else port_bits(modules[module]) + [power, ground]
        lines.append("")
        lines += subcircuit(modules[module], names[module], pins, supplies, cells, modules, names,
                            physical if module == top else (), wires if module == top else None)
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by yosys write_verilog -noattr")
    parser.add_argument("--cells", required=True, help="SPICE library of the standard cells")
    parser.add_argument("--name", required=True, help="name of the subcircuit to write for the top module")
    parser.add_argument("--ports", required=True, help="port order, bus bits as seg0, supplies last")
    parser.add_argument("--def", dest="layout", help="DEF of the routed block, for its fill and other physical-only cells")
    parser.add_argument("--spef", help="parasitics of the routed block, for each net's wire capacitance")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    order = args.ports.split()
    try:
        if len(order) < 2:
            raise NetlistError("the port list needs the supply and ground at its end")
        layout = Path(args.layout).read_text() if args.layout else None
        parasitics = Path(args.spef).read_text() if args.spef else None
        text = convert(Path(args.netlist).read_text(), read_cells(args.cells), args.name, order,
                       (order[-2], order[-1]), Path(args.cells).resolve(), layout, parasitics)
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_to_spice: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
