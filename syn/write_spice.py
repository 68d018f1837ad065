import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


# KIT VIEWS

def read_pin_orders(path):
    orders = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        pins = [word for word in words[2:] if "=" not in word]
        orders[words[1]] = pins
    if not orders:
        raise NetlistError(f"no .subckt found in {path}")
    return orders


def read_output_pins(path):
    outputs = {}
    cell = None
    pin = None
    token = re.compile(r'\b(cell|pin)\s*\(\s*"?([\w]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    for match in token.finditer(Path(path).read_text()):
        if match.group(1) == "cell":
            cell = match.group(2)
            outputs.setdefault(cell, set())
        elif match.group(1) == "pin":
            pin = match.group(2)
        elif cell and pin and match.group(3) == "output":
            outputs[cell].add(pin)
    return outputs


# VERILOG

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"

DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:{RANGE}\s+)?({IDENTIFIER})$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)\s*(?:,|$)")


def clean_name(name):
    return name[1:] if name.startswith("\\") else name


class Module:
    def __init__(self):
        self.name = None
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        if name not in self.ranges:
            raise NetlistError(f"undeclared net {name}")
        bounds = self.ranges[name]
        if bounds is None:
            return [name]
        high, low = bounds
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]

    def expand(self, text):
        text = text.strip()
        if text.startswith("{") and text.endswith("}"):
            bits = []
            for part in split_top_level(text[1:-1]):
                bits += self.expand(part)
            return bits
        if re.fullmatch(r"\d*'[bhdo][0-9a-fA-FxXzZ_]+", text):
            raise NetlistError(f"constant {text} left in the netlist (no tie cell)")
        match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?", text)
        if not match:
            raise NetlistError(f"cannot read expression '{text}'")
        name = clean_name(match.group(1))
        if match.group(2) is None:
            return self.bits(name)
        high = int(match.group(2))
        low = int(match.group(3)) if match.group(3) is not None else high
        step = -1 if high >= low else 1
        declared = set(self.bits(name))
        selected = [f"{name}[{index}]" for index in range(high, low + step, step)]
        for bit in selected:
            if bit not in declared:
                raise NetlistError(f"{bit} is outside the declaration of {name}")
        return selected


def split_top_level(text):
    parts, depth, current = [], 0, ""
    for character in text:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
        else:
            current += character
    parts.append(current)
    return [part for part in parts if part.strip()]


def parse_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.strip()
    if not text.endswith("endmodule"):
        raise NetlistError("netlist does not end with endmodule")
    body = text[: -len("endmodule")]
    if "endmodule" in body:
        raise NetlistError("more than one module; flatten the design first")

    module = Module()
    statements = [statement.strip() for statement in body.split(";")]
    if statements[-1]:
        raise NetlistError(f"unterminated statement: {statements[-1][:80]}")
    for statement in statements[:-1]:
        statement = " ".join(statement.split())
        if not statement:
            continue
        if module.name is None:
            match = MODULE.match(statement)
            if not match:
                raise NetlistError(f"expected a module header, found: {statement[:80]}")
            module.name = clean_name(match.group(1))
            module.port_order = [clean_name(port.strip()) for port in match.group(2).split(",")]
            continue

        match = DECLARATION.match(statement)
        if match:
            kind, high, low, name = match.groups()
            name = clean_name(name)
            bounds = None if high is None else (int(high), int(low))
            if name in module.ranges and module.ranges[name] != bounds:
                raise NetlistError(f"{name} declared twice with different ranges")
            module.ranges[name] = bounds
            if kind != "wire":
                module.directions[name] = kind
            continue

        match = ASSIGN.match(statement)
        if match:
            module.assigns.append((match.group(1), match.group(2)))
            continue

        match = INSTANCE.match(statement)
        if match:
            cell, instance, body_text = match.groups()
            connections = {}
            position = 0
            body_text = body_text.strip()
            while position < len(body_text):
                connection = CONNECTION.match(body_text, position)
                if not connection:
                    raise NetlistError(f"cannot read the connections of {instance}: {body_text[position:][:80]}")
                pin = clean_name(connection.group(1))
                if pin in connections:
                    raise NetlistError(f"pin {pin} of {instance} connected twice")
                connections[pin] = connection.group(2)
                position = connection.end()
                while position < len(body_text) and body_text[position].isspace():
                    position += 1
            module.instances.append((clean_name(cell), clean_name(instance), connections))
            continue

        raise NetlistError(f"unparsed statement: {statement[:80]}")

    if module.name is None:
        raise NetlistError("no module found")
    for port in module.port_order:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
    return module


# NETS

class Nets:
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


def spice_name(bit):
    name = re.sub(r"[^\w\[\]]", "_", bit)
    return name


def build_spice(module, pin_orders, output_pins):
    nets = Nets()
    port_bits = []
    for port in module.port_order:
        bits = module.bits(port)
        if module.ranges[port] is not None:
            bits = sorted(bits, key=lambda bit: -int(bit[bit.rindex("[") + 1 : -1]))
        port_bits += bits
    for bit in port_bits:
        nets.find(bit)

    for target, source in module.assigns:
        left = module.expand(target)
        right = module.expand(source)
        if len(left) != len(right):
            raise NetlistError(f"assign {target} = {source} joins {len(left)} bits to {len(right)}")
        for first, second in zip(left, right):
            nets.join(first, second)

    names = {}
    ports_in_group = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in ports_in_group:
            raise NetlistError(f"assign joins ports {ports_in_group[root]} and {bit}; a subcircuit cannot alias two ports")
        ports_in_group[root] = bit
        names[root] = bit

    used_names = {name.lower(): name for name in names.values()}

    def node(bit):
        root = nets.find(bit)
        if root not in names:
            name = spice_name(root)
            if name.lower() in used_names and used_names[name.lower()] != root:
                raise NetlistError(f"net {root} collides with {used_names[name.lower()]} as a SPICE node")
            used_names[name.lower()] = root
            names[root] = name
        return names[root]

    lines = []
    instance_names = set()
    driven = set()
    for cell, instance, connections in module.instances:
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the kit's SPICE library")
        pins = pin_orders[cell]
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"instance {instance} connects pins {sorted(unknown)} that {cell} does not have")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            expression = connections.get(pin, "")
            if not expression:
                if pin not in output_pins.get(cell, set()):
                    raise NetlistError(f"input pin {pin} of {instance} ({cell}) is unconnected")
                nodes.append(spice_name(f"unused_{instance}_{pin}"))
                continue
            bits = module.expand(expression)
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} gets {len(bits)} bits")
            nodes.append(node(bits[0]))
            if pin in output_pins.get(cell, set()):
                driven.add(nets.find(bits[0]))
        name = "X" + spice_name(instance)
        if name.lower() in instance_names:
            raise NetlistError(f"instance name {name} is not unique")
        instance_names.add(name.lower())
        lines.append(" ".join([name] + nodes + [cell]))

    for bit in port_bits:
        if module.directions[bit.split("[")[0]] == "output" and nets.find(bit) not in driven:
            raise NetlistError(f"output {bit} is driven by no cell")

    header = [".subckt", module.name, "vdd", "vss"] + [names[nets.find(bit)] for bit in port_bits]
    wrapped, current = [], ""
    for word in header:
        if current and len(current) + len(word) > 100:
            wrapped.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    wrapped.append(current)
    return "\n".join(wrapped + lines + [f".ends {module.name}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--cells", help="kit standard-cell SPICE library")
    parser.add_argument("--liberty", help="kit Liberty file for pin directions")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if (arguments.cells is None or arguments.liberty is None) and not pdk_root:
        sys.exit("write_spice: PDK_ROOT is not set")
    cells = arguments.cells or os.path.join(pdk_root, KIT_CELLS)
    liberty = arguments.liberty or os.path.join(pdk_root, KIT_LIBERTY)

    try:
        module = parse_verilog(Path(arguments.netlist).read_text())
        spice = build_spice(module, read_pin_orders(cells), read_output_pins(liberty))
    except (NetlistError, OSError) as error:
        sys.exit(f"write_spice: {error}")
    sys.stdout.write(spice)


if __name__ == "__main__":
    main()
