#!/usr/bin/env python3
"""Synthesise the trim decoder with Yosys and write it as a SPICE subcircuit of kit cells.

Yosys's JSON netlist gives each cell's pins by name; each instance is written in the pin order
of the kit's own .subckt line, with VDD and VSS tied to the subcircuit supplies. An output that
shares its net with another port gets a buffer cell, and a constant gets a tie cell.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "trim_decoder"
RTL = ROOT / "rtl" / "trim_decoder.sv"
WORK = ROOT / "build" / "synth" / "trim_decoder"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LIBERTY = Path("platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
YOSYS_TIMEOUT = 300

PORTS = (
    "gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0 en loop_en "
    "gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 mag2 mag1 mag0 tosig torep enb lon lonb"
).split()
SUPPLIES = ("vdd", "vss")
KIT_SUPPLIES = ("VDD", "VSS")
RESERVED_NETS = {"0", "gnd"}
DIRECTIONS = ("input", "output")

BUFFER = ("sg13g2_buf_1", "A", "X")
TIE = {0: ("sg13g2_tielo", "L_LO"), 1: ("sg13g2_tiehi", "L_HI")}


class NetlistError(Exception):
    pass


def read_kit_cells(path):
    """Pin lists of the kit's .subckt lines, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit cell netlist {path}: {error}") from error

    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = line.split()
        if not tokens or tokens[0].lower() != ".subckt":
            continue
        if len(tokens) < 2:
            raise NetlistError(f"{path}: .subckt line without a name: {line!r}")
        pins = []
        for token in tokens[2:]:
            if "=" in token or token.lower() == "params:":
                break
            pins.append(token)
        name = tokens[1]
        if name in cells:
            raise NetlistError(f"{path}: cell {name} defined twice")
        if any(supply not in pins for supply in KIT_SUPPLIES):
            raise NetlistError(f"{path}: cell {name} has no VDD and VSS pins")
        cells[name] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells


# Yosys JSON reader

class Port:
    def __init__(self, name, direction, bits):
        self.name = name
        self.direction = direction
        self.bits = bits  # (index or None, bit), left to right as declared


class Cell:
    def __init__(self, name, hidden, kind, directions, connections):
        self.name = name
        self.hidden = hidden
        self.kind = kind
        self.directions = directions
        self.connections = connections  # pin -> list of bits


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.cells = []
        self.netnames = []  # (name, hidden, bits)


def unique_keys(pairs):
    """JSON object hook that refuses a key given twice."""
    result = {}
    for key, value in pairs:
        if key in result:
            raise NetlistError(f"{key!r} given twice in one object")
        result[key] = value
    return result


def flag(value):
    """Yosys attribute or hide_name as a truth value."""
    if isinstance(value, bool):
        return value
    if isinstance(value, int):
        return value != 0
    if isinstance(value, str) and value and set(value) <= {"0", "1"}:
        return int(value, 2) != 0
    return None


def bit_of(value, where):
    """A bit of a Yosys signal: a net number, or 0 or 1 for a constant."""
    if isinstance(value, int) and not isinstance(value, bool) and value >= 0:
        return ("net", value)
    if value in ("0", "1"):
        return ("constant", int(value))
    if value in ("x", "z"):
        raise NetlistError(f"{where}: undefined constant {value!r}")
    raise NetlistError(f"{where}: bad bit {value!r}")


def field(record, key, kind, where, default=None):
    if key not in record:
        if default is not None:
            return default
        raise NetlistError(f"{where}: no {key!r}")
    value = record[key]
    if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
        raise NetlistError(f"{where}: {key!r} is not a {kind.__name__}")
    return value


def parse_mapped(text, source):
    """The one module of a Yosys JSON netlist that is not a cell declaration."""
    if not text.strip():
        raise NetlistError(f"{source}: empty netlist")
    try:
        design = json.loads(text, object_pairs_hook=unique_keys)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{source}: not valid JSON: {error}") from error
    except NetlistError as error:
        raise NetlistError(f"{source}: {error}") from error
    if not isinstance(design, dict):
        raise NetlistError(f"{source}: not a Yosys netlist")
    modules = field(design, "modules", dict, source)

    tops = []
    for name, record in modules.items():
        if not isinstance(record, dict):
            raise NetlistError(f"{source}: module {name} is not an object")
        attributes = field(record, "attributes", dict, f"{source}: module {name}", {})
        if "blackbox" in attributes and flag(attributes["blackbox"]) is None:
            raise NetlistError(f"{source}: module {name}: bad blackbox attribute")
        if not flag(attributes.get("blackbox", 0)):
            tops.append(name)
    if not tops:
        raise NetlistError(f"{source}: no module")
    if len(tops) > 1:
        raise NetlistError(f"{source}: more than one module: {', '.join(tops)}")
    return read_module(tops[0], modules[tops[0]], source)


def read_module(name, record, source):
    module = Module(name)
    where = f"{source}: module {name}"

    for port_name, port in field(record, "ports", dict, where).items():
        place = f"{where}: port {port_name}"
        if not isinstance(port, dict):
            raise NetlistError(f"{place} is not an object")
        direction = field(port, "direction", str, place)
        if direction not in DIRECTIONS:
            raise NetlistError(f"{place}: unsupported direction {direction!r}")
        bits = [bit_of(bit, place) for bit in field(port, "bits", list, place)]
        if not bits:
            raise NetlistError(f"{place} has no bits")
        offset = field(port, "offset", int, place, 0)
        upto = flag(port.get("upto", 0))
        if upto is None:
            raise NetlistError(f"{place}: bad upto")
        width = len(bits)
        if width == 1 and offset == 0:
            indices = [None]
        elif upto:
            indices = [offset + width - 1 - position for position in range(width)]
        else:
            indices = [offset + position for position in range(width)]
        # Yosys lists bits from the right; ports are written left to right
        module.ports.append(Port(port_name, direction, list(zip(indices, bits))[::-1]))

    for cell_name, cell in field(record, "cells", dict, where, {}).items():
        place = f"{where}: cell {cell_name}"
        if not isinstance(cell, dict):
            raise NetlistError(f"{place} is not an object")
        hidden = flag(cell.get("hide_name", 0))
        if hidden is None:
            raise NetlistError(f"{place}: bad hide_name")
        kind = field(cell, "type", str, place)
        directions = field(cell, "port_directions", dict, place)
        connections = {}
        if not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"{place}: connections must map pin names to bits")
        for pin, bits in cell["connections"].items():
            if not isinstance(bits, list):
                raise NetlistError(f"{place}: pin {pin} is not a list of bits")
            connections[pin] = [bit_of(bit, f"{place}: pin {pin}") for bit in bits]
        module.cells.append(Cell(cell_name, hidden, kind, directions, connections))

    for net_name, net in field(record, "netnames", dict, where, {}).items():
        place = f"{where}: net {net_name}"
        if not isinstance(net, dict):
            raise NetlistError(f"{place} is not an object")
        hidden = flag(net.get("hide_name", 0))
        if hidden is None:
            raise NetlistError(f"{place}: bad hide_name")
        # Undefined bits of a name are left out; on a pin or port they fail above
        bits = [
            ("undefined", bit) if bit in ("x", "z") else bit_of(bit, place)
            for bit in field(net, "bits", list, place)
        ]
        module.netnames.append((net_name, hidden, bits))
    return module


# SPICE writer

def spice_name(name, index=None):
    plain = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"[\[\]]", "", name))
    return plain if index is None else f"{plain}{index}"


class Names:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self, taken=()):
        self.taken = {name.lower() for name in taken}

    def add(self, name):
        candidate = name
        number = 1
        while candidate.lower() in self.taken or candidate.lower() in RESERVED_NETS:
            candidate = f"{name}_{number}"
            number += 1
        self.taken.add(candidate.lower())
        return candidate


def numbered(count, names, avoid=(), prefix=""):
    """Names _0_, _1_, ... for objects that Yosys left unnamed, clear of names in use or in avoid."""
    width = len(str(max(count - 1, 0)))
    avoid = {name.lower() for name in avoid}
    result = []
    number = 0
    while len(result) < count:
        name = f"{prefix}_{number:0{width}d}_"
        if name.lower() not in names.taken and name.lower() not in avoid:
            result.append(names.add(name))
        number += 1
    return result


def write_spice(module, cells, header, ports=None):
    """SPICE text of one mapped module; ports is the subcircuit pin order without supplies."""
    source = f"module {module.name}"
    for cell in (BUFFER[0], TIE[0][0], TIE[1][0]):
        if cell not in cells:
            raise NetlistError(f"the kit has no {cell} cell")

    port_names = {}
    for port in module.ports:
        for index, _ in port.bits:
            port_names[(port.name, index)] = spice_name(port.name, index)
    lowered = [name.lower() for name in port_names.values()]
    for name in port_names.values():
        if lowered.count(name.lower()) > 1:
            raise NetlistError(f"{source}: two ports share the SPICE name {name}")
        if name.lower() in RESERVED_NETS or name.lower() in SUPPLIES:
            raise NetlistError(f"{source}: port name {name} is reserved")

    if ports is None:
        ports = list(port_names.values())
    elif sorted(port.lower() for port in ports) != sorted(lowered):
        missing = sorted(set(port.lower() for port in ports) - set(lowered))
        extra = sorted(set(lowered) - set(port.lower() for port in ports))
        raise NetlistError(f"{source}: ports differ from the subcircuit, missing {missing}, extra {extra}")

    # Drivers of each net: input ports and cell outputs
    drivers = {}

    def drive(bit, driver):
        if bit in drivers:
            raise NetlistError(f"{source}: net {bit} is driven twice, by {drivers[bit]} and {driver}")
        drivers[bit] = driver

    for port in module.ports:
        if port.direction != "input":
            continue
        for index, (kind, value) in port.bits:
            if kind == "constant":
                raise NetlistError(f"{source}: input {port_names[(port.name, index)]} is a constant")
            drive(value, f"input {port_names[(port.name, index)]}")

    for cell in module.cells:
        if cell.kind not in cells:
            raise NetlistError(f"{source}: cell {cell.name}: unknown cell {cell.kind}")
        kit_pins = cells[cell.kind]
        for pin, bits in cell.connections.items():
            if pin in KIT_SUPPLIES:
                raise NetlistError(f"{source}: {cell.name}.{pin}: supply pins are tied by the writer")
            if pin not in kit_pins:
                raise NetlistError(f"{source}: cell {cell.kind} has no pin {pin}")
            if not bits:
                raise NetlistError(f"{source}: {cell.name}.{pin} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"{source}: {cell.name}.{pin} is connected to {len(bits)} bits")
            direction = cell.directions.get(pin)
            if direction not in DIRECTIONS:
                raise NetlistError(f"{source}: {cell.name}.{pin} has no input or output direction")
            kind, value = bits[0]
            if direction == "output":
                if kind == "constant":
                    raise NetlistError(f"{source}: {cell.name}.{pin} drives a constant")
                drive(value, f"{cell.name}.{pin}")
        missing = [pin for pin in kit_pins if pin not in KIT_SUPPLIES and pin not in cell.connections]
        if missing:
            raise NetlistError(f"{source}: {cell.name} ({cell.kind}) has no connection on {', '.join(missing)}")

    # Net names: ports first, then the netlist's own names, public before hidden
    net_names = {}
    copies = []
    for port in module.ports:
        for index, (kind, value) in port.bits:
            name = port_names[(port.name, index)]
            if kind == "constant":
                copies.append((name, kind, value))
            elif value in net_names:
                copies.append((name, kind, value))
            else:
                if port.direction == "output" and value not in drivers:
                    raise NetlistError(f"{source}: output {name} is not driven")
                net_names[value] = name

    nets = Names(list(port_names.values()) + list(SUPPLIES))
    known = {}
    for hidden in (False, True):
        for name, net_hidden, bits in module.netnames:
            if net_hidden != hidden:
                continue
            for position, (kind, value) in enumerate(bits):
                if kind == "net" and value not in known:
                    known[value] = (name, position if len(bits) > 1 else None, hidden)

    unnamed = []
    for cell in module.cells:
        for bits in cell.connections.values():
            kind, value = bits[0]
            if kind != "net" or value in net_names:
                continue
            if value not in drivers:
                raise NetlistError(f"{source}: {cell.name} reads net {value}, which nothing drives")
            if value not in known:
                raise NetlistError(f"{source}: net {value} is on no named net")
            name, position, hidden = known[value]
            if hidden:
                unnamed.append(value)
                net_names[value] = None
            else:
                net_names[value] = nets.add(spice_name(name, position))
    public = [spice_name(name) for name, hidden, _ in module.netnames if not hidden]
    for value, name in zip(unnamed, numbered(len(unnamed), nets, public)):
        net_names[value] = name

    instances = Names()
    cell_names = {}
    for cell in module.cells:
        if not cell.hidden:
            cell_names[cell.name] = instances.add("X" + spice_name(cell.name))
    hidden_cells = [cell for cell in module.cells if cell.hidden]
    for cell, name in zip(hidden_cells, numbered(len(hidden_cells), instances, prefix="X")):
        cell_names[cell.name] = name
    lines = []

    def connect(kit_pins, nets_by_pin):
        return " ".join(
            SUPPLIES[KIT_SUPPLIES.index(pin)] if pin in KIT_SUPPLIES else nets_by_pin[pin]
            for pin in kit_pins
        )

    def tie(value, net):
        cell, pin = TIE[value]
        instance = instances.add(f"Xtie_{net}")
        lines.append(f"{instance} {connect(cells[cell], {pin: net})} {cell}")

    for cell in module.cells:
        nets_by_pin = {}
        for pin, bits in cell.connections.items():
            kind, value = bits[0]
            if kind == "constant":
                net = nets.add(f"tie_{'hi' if value else 'lo'}")
                tie(value, net)
            else:
                net = net_names[value]
            nets_by_pin[pin] = net
        lines.append(f"{cell_names[cell.name]} {connect(cells[cell.kind], nets_by_pin)} {cell.kind}")

    # Outputs that share another port's net, or hold a constant
    for target, kind, value in copies:
        if kind == "constant":
            tie(value, target)
            continue
        cell, input_pin, output_pin = BUFFER
        instance = instances.add(f"Xbuf_{target}")
        pins = {input_pin: net_names[value], output_pin: target}
        lines.append(f"{instance} {connect(cells[cell], pins)} {cell}")

    subckt = " ".join([module.name] + list(ports) + list(SUPPLIES))
    return "\n".join([header, f".subckt {subckt}"] + lines + [f".ends {module.name}", ""])


# Synthesis

def environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise NetlistError(f"{variable} is not set")
    return Path(value)


def synthesise(rtl, work, liberty):
    """Run Yosys on the RTL; return the JSON netlist and the mapped Verilog (for gate-level runs)."""
    if not rtl.is_file():
        raise NetlistError(f"no RTL file {rtl}")
    if not liberty.is_file():
        raise NetlistError(f"no Liberty file {liberty}")
    work.mkdir(parents=True, exist_ok=True)
    mapped = work / f"{TOP}_mapped.json"
    verilog = work / f"{TOP}_mapped.v"
    log = work / "yosys.log"
    for stale in (mapped, verilog, log):
        stale.unlink(missing_ok=True)

    script = work / "synth.ys"
    script.write_text(
        "\n".join([
            f"read_liberty -lib {liberty}",
            f"read_slang {rtl}",
            f"synth -top {TOP} -flatten",
            f"abc -liberty {liberty}",
            "opt_clean -purge",
            f"hilomap -singleton -hicell {TIE[1][0]} {TIE[1][1]} -locell {TIE[0][0]} {TIE[0][1]}",
            f"insbuf -buf {' '.join(BUFFER)}",
            "check -assert",
            f"write_json {mapped.name}",
            f"write_verilog -noattr {verilog.name}",
            "",
        ])
    )

    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    try:
        result = subprocess.run(
            ["yosys", "-q", "-l", log.name, "-s", script.name],
            cwd=work, env=environment, capture_output=True, text=True, timeout=YOSYS_TIMEOUT,
        )
    except FileNotFoundError as error:
        raise NetlistError("yosys is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"yosys did not finish in {YOSYS_TIMEOUT} s") from error

    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise NetlistError(f"yosys failed with exit code {result.returncode}, see {log}\n{output[-2000:]}")
    warnings = [line for line in log.read_text().splitlines() if line.startswith("Warning:")]
    if warnings:
        raise NetlistError(f"yosys warnings, see {log}\n" + "\n".join(warnings))
    for path in (mapped, verilog):
        if not path.is_file():
            raise NetlistError(f"yosys wrote no {path}")
    return mapped, verilog


def project_path(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, type=Path, help="SPICE netlist to write")
    parser.add_argument("--rtl", type=Path, default=RTL, help="decoder RTL")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for Yosys files and the mapped netlists")
    arguments = parser.parse_args(argv)
    arguments.out.unlink(missing_ok=True)

    try:
        cells = read_kit_cells(environment_path("PDK_ROOT") / KIT_CELLS)
        liberty = environment_path("FLOW_HOME") / LIBERTY
        mapped, _ = synthesise(arguments.rtl.resolve(), arguments.work.resolve(), liberty)
        module = parse_mapped(mapped.read_text(), str(mapped))
        if module.name != TOP:
            raise NetlistError(f"{mapped}: module {module.name}, expected {TOP}")
        header = f"* Generated by scripts/decoder_netlist.py from {project_path(arguments.rtl)}"
        text = write_spice(module, cells, header, PORTS)
    except NetlistError as error:
        print(f"decoder_netlist: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"decoder_netlist: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
