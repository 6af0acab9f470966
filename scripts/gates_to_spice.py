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

# FOOTER SWITCH
# Figures from DC operating points of the single device on the kit's models. At 20 um
# it is 40 Ohm on at slow, so the sequencer's average current drops well under a
# millivolt, and it passes 61 nA off at fast with 1.32 V across it, which bounds the
# gated domain's share of the power-down current.
FOOTER_DEVICE = "sg13_lv_nmos w=20u l=0.13u ng=10"
FOOTER_REASON = "40 Ohm on at slow for a small drop while running, 61 nA off at fast (single device, DC)"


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


def subcircuit(module, name, order, supplies, cells, modules, names, gated):
    power, ground = supplies
    bits = port_bits(module)
    root = resolve_aliases(module, bits)

    def node(net):
        return root(bit_name(net, module.ports))

    lines = [f".subckt {name} " + " ".join(order)]
    footers = []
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
        child_ground = ground
        if kind in gated:
            child_ground = f"{instance_node}_vss"
            switch = pins[gated[kind]]
            if switch is None:
                raise NetlistError(f"instance {instance} leaves the footer gate {gated[kind]} unconnected")
            footers += [
                "",
                f"* FOOTER OF {instance_node.upper()}",
                "* Written by scripts/gates_to_spice.py. Every cell ties its VSS rail to the body through its",
                "* own tap, so the domain must sit in an isolated p-well (nBuLay under an NWell ring) or the",
                "* substrate shorts the footer.",
                f"x{instance_node}_footer {child_ground} {node(switch)} {ground} {ground} {FOOTER_DEVICE}"
                f" ; {FOOTER_REASON}",
            ]
        lines.append(f"x{instance_node} " + " ".join(nodes + [power, child_ground]) + f" {names[kind]}")
    lines += footers
    lines.append(f".ends {name}")
    return lines


def convert(text, cells, name, order, supplies, library, gated_module=None, switch=None):
    modules, top = parse(text, cells)
    power, ground = supplies
    bits = port_bits(modules[top])
    missing = sorted(set(bits) - set(order))
    extra = sorted(set(order) - set(bits) - {power, ground})
    if missing or extra:
        raise NetlistError(f"port list differs from module {plain_name(top)}: missing {missing}, not in module {extra}")

    names = {module: f"{plain_name(module)}_gates" for module in modules}
    names[top] = name

    # GATED DOMAIN
    gated = {}
    if gated_module is not None:
        kinds = [module for module in modules if plain_name(module) == gated_module and module != top]
        if not kinds:
            raise NetlistError(f"no module {gated_module} below the top of the netlist to gate")
        for kind in kinds:
            if switch not in modules[kind].ports or modules[kind].widths[switch] is not None:
                raise NetlistError(f"module {gated_module} has no one-bit port {switch} for the footer gate")
            gated[kind] = switch

    lines = [
        f"* Generated by scripts/gates_to_spice.py from the yosys netlist of {plain_name(top)}. Do not edit.",
        f".include {library}",
    ]
    for module in order_of_writing(modules, top):
        pins = order if module == top else port_bits(modules[module]) + [power, ground]
        lines.append("")
        lines += subcircuit(modules[module], names[module], pins, supplies, cells, modules, names, gated)
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate netlist written by yosys write_verilog -noattr")
    parser.add_argument("--cells", required=True, help="SPICE library of the standard cells")
    parser.add_argument("--name", required=True, help="name of the subcircuit to write for the top module")
    parser.add_argument("--ports", required=True, help="port order, bus bits as seg0, supplies last")
    parser.add_argument("--gated", help="module whose instances sit on a virtual ground behind a footer")
    parser.add_argument("--switch", help="one-bit input port of the gated module that drives the footer gate")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    order = args.ports.split()
    try:
        if len(order) < 2:
            raise NetlistError("the port list needs the supply and ground at its end")
        if (args.gated is None) != (args.switch is None):
            raise NetlistError("--gated and --switch go together")
        text = convert(Path(args.netlist).read_text(), read_cells(args.cells), args.name, order,
                       (order[-2], order[-1]), Path(args.cells).resolve(), args.gated, args.switch)
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_to_spice: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
