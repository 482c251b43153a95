#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice_to_verilog.py     kit-cell SPICE netlist to structural Verilog
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
KEYWORDS = {"always", "assign", "begin", "case", "default", "else", "end", "for", "function", "if",
            "inout", "input", "integer", "logic", "module", "endmodule", "not", "or", "and", "output",
            "reg", "supply0", "supply1", "wire", "xor", "xnor", "nand", "nor", "buf"}


class NetlistError(Exception):
    pass


# ==============================================================================
# Reading
# ==============================================================================

def logical_lines(path):
    """(line number, text) with continuations joined and comment lines dropped."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def kit_spice_pins(path):
    pins = {}
    for _, text in logical_lines(path):
        words = text.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def kit_verilog_ports(path):
    """{cell: (ports in order, set of outputs)} from the kit's behavioural models."""
    ports = {}
    text = re.sub(r"//[^\n]*", "", path.read_text())
    for name, header, body in re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S):
        order = [port.strip() for port in header.split(",") if port.strip()]
        outputs = set()
        for declared in re.findall(r"\boutput\s+([^;]+);", body):
            outputs |= {word.strip() for word in declared.split(",")}
        ports[name] = (order, outputs)
    return ports


# ==============================================================================
# Conversion
# ==============================================================================

class Cell:
    def __init__(self, name, spice_pins, verilog_ports):
        order, outputs = verilog_ports
        self.name = name
        self.pins = spice_pins
        self.supplies = [pin for pin in spice_pins if pin not in order]
        if sorted(set(spice_pins) - set(self.supplies)) != sorted(order) or sorted(self.supplies) != ["VDD", "VSS"]:
            raise NetlistError(f"{name}: SPICE pins {spice_pins} do not match the Verilog ports {order} and VDD VSS")
        self.outputs = outputs


class Subcircuit:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.instances = []


def parse(path, library, power, ground):
    subcircuits, current = [], None
    for number, text in logical_lines(path):
        words = text.split()
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2 or any("=" in word for word in words):
                raise NetlistError(f"{where}: cannot read '{text}' (parameters are not supported)")
            current = Subcircuit(words[1], words[2:], number)
            for supply in (power, ground):
                if supply not in current.ports:
                    raise NetlistError(f"{where}: {current.name} has no port {supply}")
        elif keyword == ".ends":
            if not current or len(words) > 2 or len(words) == 2 and words[1] != current.name:
                raise NetlistError(f"{where}: unmatched '{text}'")
            subcircuits.append(current)
            current = None
        elif keyword.startswith("x") and current:
            cell_name = words[-1]
            if any("=" in word for word in words):
                raise NetlistError(f"{where}: cannot read '{text}' (parameters are not supported)")
            if cell_name not in library:
                raise NetlistError(f"{where}: unknown cell {cell_name} (no kit cell with matching SPICE and Verilog views)")
            cell = library[cell_name]
            nodes = words[1:-1]
            if len(nodes) != len(cell.pins):
                raise NetlistError(f"{where}: {cell_name} takes {len(cell.pins)} nodes, got {len(nodes)}")
            current.instances.append((words[0], cell, dict(zip(cell.pins, nodes)), where))
        else:
            raise NetlistError(f"{where}: cannot read '{text}'")
    if current:
        raise NetlistError(f"{path}: {current.name} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{path}: no .subckt")
    return subcircuits


def verilog_name(name):
    if IDENTIFIER.fullmatch(name) and name not in KEYWORDS:
        return name
    return f"\\{name} "


def convert(subcircuit, power, ground):
    supplies = {power: "1'b1", ground: "1'b0"}
    spelling, drivers, readers = {}, {}, {}

    def net(node, where):
        known = spelling.setdefault(node.lower(), node)
        if known != node:
            raise NetlistError(f"{where}: net {node} differs only in case from {known}")
        return node

    for port in subcircuit.ports:
        net(port, f"{subcircuit.name} ports")

    for instance, cell, nodes, where in subcircuit.instances:
        if nodes["VDD"] != power or nodes["VSS"] != ground:
            raise NetlistError(f"{where}: {instance} is not supplied from {power} and {ground}")
        for pin, node in nodes.items():
            node = net(node, where)
            if pin in ("VDD", "VSS"):
                continue
            if pin in cell.outputs:
                if node in supplies:
                    raise NetlistError(f"{where}: {instance}.{pin} drives the supply {node}")
                if node in drivers:
                    raise NetlistError(f"{where}: {node} is driven by {instance} and by {drivers[node]}")
                drivers[node] = instance
            else:
                readers.setdefault(node, []).append(instance)

    ports = [port for port in subcircuit.ports if port not in supplies]
    inputs = [port for port in ports if port not in drivers]
    outputs = [port for port in ports if port in drivers]
    for port in inputs:
        if port not in readers:
            raise NetlistError(f"{subcircuit.name}: port {port} connects to nothing")
    for node, names in readers.items():
        if node not in drivers and node not in supplies and node not in ports:
            raise NetlistError(f"{subcircuit.name}: net {node} read by {', '.join(names)} has no driver")

    lines = [f"module {subcircuit.name} ("]
    lines += [f"    {'input ' if port in inputs else 'output'} wire {verilog_name(port)}{',' if n < len(ports) - 1 else ''}"
              for n, port in enumerate(ports)]
    lines += [");", ""]
    lines += [f"    wire {verilog_name(node)};" for node in drivers if node not in ports]
    lines.append("")
    for instance, cell, nodes, _ in subcircuit.instances:
        pins = [f".{pin}({supplies.get(node, verilog_name(node))})" for pin, node in nodes.items() if pin not in ("VDD", "VSS")]
        lines.append(f"    {cell.name} {verilog_name(instance)} ({', '.join(pins)});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Turn kit-cell SPICE subcircuits into structural Verilog.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--kit-spice", type=Path, required=True)
    parser.add_argument("--kit-verilog", type=Path, required=True)
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("-o", "--output", type=Path, required=True)
    options = parser.parse_args()

    try:
        for path in (options.netlist, options.kit_spice, options.kit_verilog):
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
        spice_pins = kit_spice_pins(options.kit_spice)
        verilog_ports = kit_verilog_ports(options.kit_verilog)
        library = {}
        for name in spice_pins.keys() & verilog_ports.keys():
            try:
                library[name] = Cell(name, spice_pins[name], verilog_ports[name])
            except NetlistError:
                continue
        subcircuits = parse(options.netlist, library, options.power, options.ground)
        modules = [convert(subcircuit, options.power, options.ground) for subcircuit in subcircuits]
    except NetlistError as error:
        print(f"spice_to_verilog: error: {error}", file=sys.stderr)
        return 1

    header = ["// " + "-" * 78, f"// {options.output.name}     made from {options.netlist.name}", "// " + "-" * 78, "",
              "`timescale 1ns/10ps", "", ""]
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text("\n".join(header) + "\n".join(modules))
    print(f"spice_to_verilog: {options.netlist} -> {options.output}: "
          + ", ".join(f"{s.name} ({len(s.instances)} cells)" for s in subcircuits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
