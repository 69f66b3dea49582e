#!/usr/bin/env python3
"""Synthesise the trim decoder with Yosys and write it as a SPICE subcircuit of kit cells.

The mapped Verilog is read by pin name and each instance is written in the pin order of the
kit's own .subckt line, with VDD and VSS tied to the subcircuit supplies. Assign statements
become buffer cells, and constants become tie cells.
"""

import argparse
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
    "gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0 en "
    "gon3 gon2 gon1 gon0 goff3 goff2 goff1 goff0 mag2 mag1 mag0 tosig torep enb"
).split()
SUPPLIES = ("vdd", "vss")
KIT_SUPPLIES = ("VDD", "VSS")
RESERVED_NETS = {"0", "gnd"}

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


# Mapped Verilog reader

TOKEN = re.compile(
    r"\s+"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<constant>\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+)"
    r"|(?P<integer>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{}:;,.=])"
)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text, source):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"{source}:{line}: cannot parse {text[position:position + 20]!r}")
        if match.lastgroup:
            tokens.append(Token(match.lastgroup, match.group(0), line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


class Module:
    def __init__(self, name):
        self.name = name
        self.header = []
        self.directions = {}
        self.ranges = {}
        self.order = []
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def error(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else "end"
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            self.error("unexpected end of file")
        if text is not None and token.text != text:
            self.error(f"expected {text!r}, found {token.text!r}", token)
        if kind is not None and token.kind != kind:
            self.error(f"expected a {kind}, found {token.text!r}", token)
        self.position += 1
        return token

    def identifier(self):
        token = self.take()
        if token.kind == "escaped":
            return token.text[1:]
        if token.kind == "name" and token.text not in KEYWORDS:
            return token.text
        self.error(f"expected a name, found {token.text!r}", token)

    def integer(self):
        return int(self.take(kind="integer").text)

    def module(self):
        self.take("module")
        module = Module(self.identifier())
        self.take("(")
        if self.peek() and self.peek().text != ")":
            module.header.append(self.identifier())
            while self.peek() and self.peek().text == ",":
                self.take(",")
                module.header.append(self.identifier())
        self.take(")")
        self.take(";")

        while True:
            token = self.peek()
            if token is None:
                self.error("missing endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.text in ("input", "output", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.assign(module)
            elif token.kind in ("name", "escaped") and token.text not in KEYWORDS:
                self.instance(module)
            else:
                self.error(f"unsupported statement starting with {token.text!r}", token)

        if self.peek() is not None:
            self.error("more than one module")
        return module

    def declaration(self, module):
        kind = self.take().text
        bits = None
        if self.peek() and self.peek().text == "[":
            self.take("[")
            msb = self.integer()
            self.take(":")
            lsb = self.integer()
            self.take("]")
            bits = (msb, lsb)
        while True:
            token = self.peek()
            name = self.identifier()
            if name in module.ranges and module.ranges[name] != bits:
                self.error(f"{name} declared with two widths", token)
            if name not in module.ranges:
                module.order.append(name)
            module.ranges[name] = bits
            if kind != "wire":
                if name in module.directions:
                    self.error(f"{name} declared as a port twice", token)
                module.directions[name] = kind
            if self.peek() and self.peek().text == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def assign(self, module):
        self.take("assign")
        while True:
            line = self.peek().line
            target = self.expression()
            self.take("=")
            module.assigns.append((target, self.expression(), line))
            if self.peek() and self.peek().text == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, module):
        cell_token = self.peek()
        cell = self.identifier()
        name_token = self.peek()
        name = self.identifier()
        if any(instance[1] == name for instance in module.instances):
            self.error(f"instance {name} defined twice", name_token)
        self.take("(")
        pins = []
        if self.peek() and self.peek().text != ")":
            while True:
                if self.peek().text != ".":
                    self.error(f"instance {name}: connections must be by pin name")
                self.take(".")
                pin_token = self.peek()
                pin = self.identifier()
                self.take("(")
                expression = None
                if self.peek() and self.peek().text != ")":
                    expression = self.expression()
                self.take(")")
                pins.append((pin, expression, pin_token.line))
                if self.peek() and self.peek().text == ",":
                    self.take(",")
                    continue
                break
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins, cell_token.line))

    def expression(self):
        token = self.peek()
        if token is None:
            self.error("unexpected end of file")
        if token.text == "{":
            self.take("{")
            parts = [self.expression()]
            while self.peek() and self.peek().text == ",":
                self.take(",")
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts)
        if token.kind == "constant":
            self.take()
            return ("constant", constant_bits(token.text, self.source, token.line))
        name = self.identifier()
        if self.peek() and self.peek().text == "[":
            self.take("[")
            msb = self.integer()
            lsb = msb
            if self.peek() and self.peek().text == ":":
                self.take(":")
                lsb = self.integer()
            self.take("]")
            return ("select", name, msb, lsb, token.line)
        return ("net", name, token.line)


def constant_bits(text, source, line):
    width, value = text.split("'")
    width = int(width)
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[value[0].lower()]
    digits = value[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"{source}:{line}: undefined constant {text}")
    try:
        number = int(digits, base)
    except ValueError as error:
        raise NetlistError(f"{source}:{line}: bad constant {text}") from error
    if width < 1 or number >= 1 << width:
        raise NetlistError(f"{source}:{line}: constant {text} does not fit its width")
    return [(number >> index) & 1 for index in reversed(range(width))]


def parse_mapped(text, source):
    tokens = tokenize(text, source)
    if not tokens:
        raise NetlistError(f"{source}: empty netlist")
    return Parser(tokens, source).module()


# SPICE writer

def bus_bits(bits):
    msb, lsb = bits
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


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


def write_spice(module, cells, header, ports=None):
    """SPICE text of one mapped module; ports is the subcircuit pin order without supplies."""
    source = f"module {module.name}"
    for cell in (BUFFER[0], TIE[0][0], TIE[1][0]):
        if cell not in cells:
            raise NetlistError(f"the kit has no {cell} cell")

    for name in module.header:
        if name not in module.directions:
            raise NetlistError(f"{source}: port {name} has no input or output declaration")
    for name in module.directions:
        if name not in module.header:
            raise NetlistError(f"{source}: {name} is declared as a port but not listed as one")

    def bits_of(name):
        bits = module.ranges[name]
        return [(name, None)] if bits is None else [(name, index) for index in bus_bits(bits)]

    port_names = {}
    for name in module.header:
        for bit in bits_of(name):
            port_names[bit] = spice_name(*bit)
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

    nets = Names(list(port_names.values()) + list(SUPPLIES))
    net_names = dict(port_names)
    for name in module.order:
        for bit in bits_of(name):
            if bit not in net_names:
                net_names[bit] = nets.add(spice_name(*bit))

    def resolve(expression):
        kind = expression[0]
        if kind == "concat":
            return [bit for part in expression[1] for bit in resolve(part)]
        if kind == "constant":
            return [("constant", value) for value in expression[1]]
        name, line = expression[1], expression[-1]
        if name not in module.ranges:
            raise NetlistError(f"{source}:{line}: undeclared net {name}")
        if kind == "net":
            return [("net", bit) for bit in bits_of(name)]
        bits = module.ranges[name]
        if bits is None:
            raise NetlistError(f"{source}:{line}: bit select on scalar {name}")
        allowed = bus_bits(bits)
        msb, lsb = expression[2], expression[3]
        if msb not in allowed or lsb not in allowed:
            raise NetlistError(f"{source}:{line}: {name}[{msb}:{lsb}] is out of range")
        selected = bus_bits((msb, lsb))
        if (len(selected) > 1) and ((msb > lsb) != (bits[0] > bits[1])):
            raise NetlistError(f"{source}:{line}: {name}[{msb}:{lsb}] is reversed")
        return [("net", (name, index)) for index in selected]

    instances = Names()
    lines = []
    referenced = set()

    def connect(kit_pins, nets_by_pin):
        return " ".join(
            SUPPLIES[KIT_SUPPLIES.index(pin)] if pin in KIT_SUPPLIES else nets_by_pin[pin]
            for pin in kit_pins
        )

    def tie(value, net):
        cell, pin = TIE[value]
        instance = instances.add(f"Xtie_{net}")
        lines.append(f"{instance} {connect(cells[cell], {pin: net})} {cell}")

    for cell, name, pins, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"{source}:{line}: unknown cell {cell}")
        kit_pins = cells[cell]
        nets_by_pin = {}
        for pin, expression, pin_line in pins:
            if pin in KIT_SUPPLIES:
                raise NetlistError(f"{source}:{pin_line}: {name}.{pin}: supply pins are tied by the writer")
            if pin not in kit_pins:
                raise NetlistError(f"{source}:{pin_line}: cell {cell} has no pin {pin}")
            if pin in nets_by_pin:
                raise NetlistError(f"{source}:{pin_line}: {name}.{pin} connected twice")
            if expression is None:
                raise NetlistError(f"{source}:{pin_line}: {name}.{pin} is not connected")
            bits = resolve(expression)
            if len(bits) != 1:
                raise NetlistError(f"{source}:{pin_line}: {name}.{pin} is connected to {len(bits)} bits")
            kind, value = bits[0]
            if kind == "constant":
                net = nets.add(f"tie_{'hi' if value else 'lo'}")
                tie(value, net)
            else:
                net = net_names[value]
                referenced.add(value)
            nets_by_pin[pin] = net
        missing = [pin for pin in kit_pins if pin not in KIT_SUPPLIES and pin not in nets_by_pin]
        if missing:
            raise NetlistError(f"{source}:{line}: {name} ({cell}) has no connection on {', '.join(missing)}")
        lines.append(f"{instances.add('X' + spice_name(name))} {connect(kit_pins, nets_by_pin)} {cell}")

    driven = set()
    for target, value, line in module.assigns:
        targets = resolve(target)
        values = resolve(value)
        if len(targets) != len(values):
            raise NetlistError(f"{source}:{line}: assign of {len(values)} bits to {len(targets)} bits")
        for (target_kind, target_bit), (value_kind, value_bit) in zip(targets, values):
            if target_kind != "net":
                raise NetlistError(f"{source}:{line}: assign to a constant")
            if module.directions.get(target_bit[0]) == "input":
                raise NetlistError(f"{source}:{line}: assign to input {target_bit[0]}")
            if target_bit in driven:
                raise NetlistError(f"{source}:{line}: {net_names[target_bit]} is assigned twice")
            driven.add(target_bit)
            referenced.add(target_bit)
            target_net = net_names[target_bit]
            if value_kind == "constant":
                tie(value_bit, target_net)
                continue
            referenced.add(value_bit)
            cell, input_pin, output_pin = BUFFER
            instance = instances.add(f"Xbuf_{target_net}")
            pins = {input_pin: net_names[value_bit], output_pin: target_net}
            lines.append(f"{instance} {connect(cells[cell], pins)} {cell}")

    for name, direction in module.directions.items():
        for bit in bits_of(name):
            if direction == "output" and bit not in referenced:
                raise NetlistError(f"{source}: output {port_names[bit]} is not connected")

    subckt = " ".join([module.name] + list(ports) + list(SUPPLIES))
    return "\n".join([header, f".subckt {subckt}"] + lines + [f".ends {module.name}", ""])


# Synthesis

def environment_path(variable):
    value = os.environ.get(variable)
    if not value:
        raise NetlistError(f"{variable} is not set")
    return Path(value)


def synthesise(rtl, work, liberty):
    """Run Yosys on the RTL and return the path of the mapped Verilog."""
    if not rtl.is_file():
        raise NetlistError(f"no RTL file {rtl}")
    if not liberty.is_file():
        raise NetlistError(f"no Liberty file {liberty}")
    work.mkdir(parents=True, exist_ok=True)
    mapped = work / f"{TOP}_mapped.v"
    log = work / "yosys.log"
    for stale in (mapped, log):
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
            f"write_verilog -noattr {mapped.name}",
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
    if not mapped.is_file():
        raise NetlistError(f"yosys wrote no {mapped}")
    return mapped


def project_path(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, type=Path, help="SPICE netlist to write")
    parser.add_argument("--rtl", type=Path, default=RTL, help="decoder RTL")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for Yosys files and the mapped Verilog")
    arguments = parser.parse_args(argv)
    arguments.out.unlink(missing_ok=True)

    try:
        cells = read_kit_cells(environment_path("PDK_ROOT") / KIT_CELLS)
        liberty = environment_path("FLOW_HOME") / LIBERTY
        mapped = synthesise(arguments.rtl.resolve(), arguments.work.resolve(), liberty)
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
