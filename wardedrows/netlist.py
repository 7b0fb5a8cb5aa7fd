import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}
IGNORED_PARAMETERS = {"ad", "as", "pd", "ps", "nrd", "nrs"}   # geometry hints from extraction

VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(u|um|n|nm)?$", re.IGNORECASE)
SCALE = {None: 1e6, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    model: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)


def read_cdl(path, cell=None) -> Subckt:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist ({error.strerror})") from None

    statements = _join_lines(path, text)
    if not statements:
        raise NetlistError(f"{path}: empty netlist, no .SUBCKT found")

    found = []              # (line of .SUBCKT, subckt)
    current = None
    opened = 0
    names = set()
    for number, line in statements:
        tokens = line.split()
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .SUBCKT {_name(tokens)}: "
                                   f"nested inside {current.name}, .ENDS missing")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            ports = [token for token in tokens[2:] if token != "/"]
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise NetlistError(f"{path}:{number}: .SUBCKT {tokens[1]}: "
                                   f"port {repeated[0]} listed twice")
            current = Subckt(tokens[1], ports, [])
            opened = number
            names = set()
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise NetlistError(f"{path}:{number}: .ENDS {tokens[1]} closes "
                                   f".SUBCKT {current.name}")
            found.append((opened, current))
            current = None
        elif keyword == ".param" and len(tokens) == 1:
            continue
        elif keyword[0] == "m":
            if current is None:
                raise NetlistError(f"{path}:{number}: device {tokens[0]} outside any .SUBCKT")
            device = _device(path, number, tokens)
            if device.name.upper() in names:
                raise NetlistError(f"{path}:{number}: device {device.name} defined twice "
                                   f"in {current.name}")
            names.add(device.name.upper())
            current.devices.append(device)
        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {tokens[0]}: unsupported statement")
        else:
            raise NetlistError(f"{path}:{number}: {tokens[0]}: unsupported element, "
                               f"only MOS devices (M) are read")

    if current is not None:
        raise NetlistError(f"{path}:{opened}: .SUBCKT {current.name}: .ENDS missing")
    if not found:
        raise NetlistError(f"{path}: empty netlist, no .SUBCKT found")

    if cell is None:
        if len(found) > 1:
            listed = ", ".join(subckt.name for _, subckt in found)
            raise NetlistError(f"{path}: several subcircuits ({listed}), name the cell")
        number, subckt = found[0]
    else:
        matches = [(number, subckt) for number, subckt in found if subckt.name == cell]
        if not matches:
            number, subckt = found[0]
            raise NetlistError(f"{path}:{number}: .SUBCKT {subckt.name} found where {cell} "
                               f"was expected")
        if len(matches) > 1:
            raise NetlistError(f"{path}:{matches[1][0]}: .SUBCKT {cell} defined twice")
        number, subckt = matches[0]

    if not subckt.devices:
        raise NetlistError(f"{path}:{number}: .SUBCKT {subckt.name} has no devices")
    return subckt


# LINE JOINING

def _join_lines(path, text):
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            first, previous = statements[-1]
            statements[-1] = (first, previous + " " + line[1:].strip())
        else:
            statements.append((number, line))

    # Close up spaces around '=' before splitting, because CDL allows them.
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in statements]


def _name(tokens):
    return tokens[1] if len(tokens) > 1 else ""


# DEVICE LINE

def _device(path, number, tokens):
    name = tokens[0]
    where = f"{path}:{number}: device {name}"

    words = [token for token in tokens[1:] if "=" not in token and token != "/"]
    settings = [token for token in tokens[1:] if "=" in token]
    first_setting = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if any("=" not in token and token != "/" for token in tokens[first_setting:]):
        raise NetlistError(f"{where}: terminal or model after the parameters")
    if len(words) != 5:
        raise NetlistError(f"{where}: {len(words) - 1} terminals, a MOS device needs 4 "
                           f"(drain gate source bulk) and a model")

    drain, gate, source, bulk, model = words
    kind = MODELS.get(model.lower())
    if kind is None:
        raise NetlistError(f"{where}: unknown model {model}, expected one of "
                           f"{', '.join(sorted(MODELS))}")

    values = {}
    for setting in settings:
        key, _, text = setting.partition("=")
        key = key.lower()
        if key in values:
            raise NetlistError(f"{where}: parameter {key} given twice")
        if key in IGNORED_PARAMETERS:
            continue
        if key == "m":
            raise NetlistError(f"{where}: m={text} is not allowed, write each repeated "
                               f"device out as its own line")
        if key not in ("w", "l", "nf", "ng"):
            raise NetlistError(f"{where}: unknown parameter {key}={text}")
        values[key] = text

    for key in ("nf", "ng"):
        if key in values:
            count = _number(where, key, values[key])
            if count != 1:
                raise NetlistError(f"{where}: {key}={values[key]}, only single-finger "
                                   f"devices are read, the placer folds wide devices itself")

    sizes = {}
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {key.upper()} missing")
        sizes[key] = _length_um(where, key, values[key])

    if bulk != BULK[kind]:
        raise NetlistError(f"{where}: bulk {bulk}, a {model} must have its bulk on {BULK[kind]}")

    return Device(name=name, kind=kind, drain=drain, gate=gate, source=source, bulk=bulk,
                  w_um=sizes["w"], l_um=sizes["l"], model=model.lower())


def _number(where, key, text):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: {key}={text} is not a number") from None


def _length_um(where, key, text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"{where}: {key.upper()}={text} is not a length "
                           f"(units u, n or none)")
    unit = match.group(2).lower() if match.group(2) else None
    value = round(float(match.group(1)) * SCALE[unit], 9)
    if value <= 0:
        raise NetlistError(f"{where}: {key.upper()}={text} must be positive")
    return value


# SPICE NETLISTS

def spice_subckt(path, cell):
    """Ports and element lines, continuations joined, of one subcircuit of a SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, elements, inside, found = [], [], False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
            if inside:
                found = True
                ports = [word for word in words[2:] if "=" not in word]
        elif head == ".ends":
            inside = False
        elif inside:
            elements.append(line)
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return ports, elements


def spice_ports(path, cell):
    """Ports in order, and every port and terminal net in upper case, of one subcircuit of a SPICE
    netlist (extracted, or a schematic with M or X devices)."""
    ports, elements = spice_subckt(path, cell)
    nets = {port.upper() for port in ports}
    for line in elements:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        head = words[0].lower()
        if head[0] == "x" and len(plain) >= 3:
            nets.update(word.upper() for word in plain[1:-1])
        elif head[0] == "m" and len(plain) >= 6:
            nets.update(word.upper() for word in plain[1:5])
        elif head[0] in "crd" and len(plain) >= 4:
            nets.update(word.upper() for word in plain[1:3])
        else:
            raise NetlistError(f"{path}: cannot read element '{line.strip()}' of {cell}")
    return ports, nets


SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value (2.5, 1e-15, 0.5f, 3meg), or None."""
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SPICE_SCALE[match.group(2).lower() if match.group(2) else None]


def element_nodes(path, cell, words):
    """How many node words follow the name of an element line of a subcircuit."""
    head = words[0][0].lower()
    if head in "rcd":
        return 2
    if head == "x":
        return len([word for word in words if "=" not in word]) - 2
    if head == "m":
        return 4
    raise NetlistError(f"{path}: cannot read element '{' '.join(words)}' of {cell}")


def canonical_elements(path, cell, ports, elements):
    """The element lines of an extracted subcircuit in an order and with names that follow its
    circuit alone, so that two extractions of one layout which name and list the pieces of wire
    differently give the same text, and ngspice the same figures.

    Nets, ports and device lines keep their names. Every piece of a net (NET__SUFFIX) is renamed
    NET__wK and every wire element RwK or CwK, numbered in the order of a colour refinement of the
    circuit's graph (nodes and elements, edges labelled by terminal), started from the net names,
    the device models and parameters, and the element values. Where refinement leaves members of a
    class alike, the first of them in the file is set apart and refinement goes on. Members that are
    alike only by refinement, not by symmetry, would then follow the file's order; five extractions
    of sdffv_1 gave one text (doc/qcrit.rst, Extracted netlist)."""
    named = {port for port in ports}
    rows = []
    for line in elements:
        words = line.split()
        count = element_nodes(path, cell, words)
        nodes, rest = words[1:1 + count], words[1 + count:]
        head = words[0][0].lower()
        if len(nodes) < count or (head in "rc" and (not rest or spice_number(rest[0]) is None)):
            kind = {"r": "resistor", "c": "capacitor"}.get(head, "element")
            raise NetlistError(f"{path}: cannot read {kind} '{line.strip()}' of {cell}")
        rows.append((words[0], head, nodes, rest))

    # GRAPH
    node_index = {}
    for _, _, nodes, _ in rows:
        for node in nodes:
            node_index.setdefault(node, len(node_index))
    node_names = list(node_index)
    first = len(node_names)
    adjacent = [[] for _ in range(first + len(rows))]
    signatures = []
    for node in node_names:
        if node in named or "__" not in node:
            signatures.append(("net", node, ""))
        else:
            signatures.append(("piece", node.split("__")[0], ""))
    for number, (name, head, nodes, rest) in enumerate(rows):
        vertex = first + number
        if head in "rc":
            signatures.append(("wire", head, " ".join(rest)))
        else:
            signatures.append(("device", " ".join(rest), name if head not in "mx" else ""))
        for position, node in enumerate(nodes):
            label = 0 if head in "rc" else position
            adjacent[vertex].append((label, node_index[node]))
            adjacent[node_index[node]].append((label, vertex))

    # REFINEMENT
    def ranked(keys):
        order = {key: rank for rank, key in enumerate(sorted(set(keys)))}
        return [order[key] for key in keys]

    def refine(colours):
        classes = len(set(colours))
        while True:
            keys = [(colours[vertex], tuple(sorted((label, colours[other]) for label, other in adjacent[vertex])))
                    for vertex in range(len(colours))]
            refined = ranked(keys)
            count = len(set(refined))
            if count == classes:
                return refined
            colours, classes = refined, count

    colours = refine(ranked(signatures))
    while len(set(colours)) < len(colours):
        members = {}
        for vertex, colour in enumerate(colours):
            members.setdefault(colour, []).append(vertex)
        alike = min(colour for colour, group in members.items() if len(group) > 1)
        chosen = members[alike][0]
        colours = refine(ranked([(colour, vertex != chosen) for vertex, colour in enumerate(colours)]))

    # NAMES AND ORDER
    renamed, pieces = {}, {}
    for node in sorted(node_names, key=lambda node: colours[node_index[node]]):
        if node in named or "__" not in node:
            renamed[node] = node
        else:
            base = node.split("__")[0]
            renamed[node] = f"{base}__w{pieces.get(base, 0)}"
            pieces[base] = pieces.get(base, 0) + 1
    kept = {node for node, name in renamed.items() if name == node}
    for node, name in renamed.items():
        if name != node and name in kept:
            raise NetlistError(f"{path}: piece {node} of {cell} would take the name of net {name}")
    lines, numbers = [], {"r": 0, "c": 0}
    for number in sorted(range(len(rows)), key=lambda number: colours[first + number]):
        name, head, nodes, rest = rows[number]
        if head in "rc":
            name = f"{name[0]}w{numbers[head]}"
            numbers[head] += 1
            nodes = sorted(nodes, key=lambda node: colours[node_index[node]])
        lines.append(" ".join([name] + [renamed[node] for node in nodes] + rest))
    return lines


def lumped_capacitors(path, cell, ports, elements):
    """The element lines with every capacitor of an RC extraction moved from the pieces of its nets
    to each net's own node, parallel ones summed and one within a net dropped.

    Magic's resistance extraction hangs a net's capacitance on one of the net's terminal pieces,
    and which piece changes from one extraction of a layout to the next (doc/qcrit.rst, "Extracted
    netlist"). On the net's own node it follows the layout alone."""
    nets = wire_nets(path, cell, elements)
    lines, capacitors = [], {}
    for line in elements:
        words = line.split()
        if words[0][0].lower() != "c":
            lines.append(line)
            continue
        value = spice_number(words[3]) if len(words) > 3 else None
        if value is None:
            raise NetlistError(f"{path}: cannot read capacitor '{line.strip()}' of {cell}")
        ends = tuple(sorted(nets.get(node.upper(), node.upper()) for node in words[1:3]))
        if ends[0] != ends[1]:
            capacitors.setdefault(ends, []).append(value)
    names = {}
    nodes = list(ports)
    for line in elements:
        words = line.split()
        nodes += words[1:1 + element_nodes(path, cell, words)]
    for node in nodes:
        if nets.get(node.upper(), node.upper()) == node.upper():
            if names.setdefault(node.upper(), node) != node:
                raise NetlistError(f"{path}: nets {names[node.upper()]} and {node} of {cell} differ in case only, "
                                   "and ngspice reads them as one")
    for number, (ends, values) in enumerate(sorted(capacitors.items())):
        lines.append(f"C{number} {names[ends[0]]} {names[ends[1]]} {sum(sorted(values)):.6e}")
    return lines


def short_wires(path, cell, ohms, out):
    """Write the cell's subcircuit to out in its canonical form (canonical_elements) with every wire
    resistor under ohms shorted, its two nodes made one. The node that keeps its name is a port or
    a net's own name before a piece of wire (NET__SUFFIX), so the probed nets stay. Returns the
    count of resistors shorted."""
    ports, elements = spice_subckt(path, cell)
    port_names = {port.upper() for port in ports}
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def rank(node):
        return (node.upper() not in port_names, "__" in node, len(node), node)

    kept, shorted = [], 0
    for line in canonical_elements(path, cell, ports, lumped_capacitors(path, cell, ports, elements)):
        words = line.split()
        if words[0][0].lower() == "r":
            if spice_number(words[3]) < ohms:
                first, second = find(words[1]), find(words[2])
                if first != second:
                    keep, drop = sorted((first, second), key=rank)
                    parent[drop] = keep
                shorted += 1
                continue
        kept.append(words)

    lines = [f"* {cell} from {path}, canonical, wire resistors under {ohms} ohm shorted",
             f".subckt {cell} {' '.join(ports)}"]
    for words in kept:
        count = element_nodes(path, cell, words)
        nodes = [find(word) for word in words[1:1 + count]]
        if words[0][0].lower() in "rc" and nodes[0] == nodes[1]:
            continue
        lines.append(" ".join([words[0]] + nodes + words[1 + count:]))
    lines.append(".ends")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return shorted


def spice_transistors(path, cell):
    """(drain, gate, source) of every MOS device of one subcircuit of a SPICE netlist, in upper case,
    with the devices given as M lines or as X lines of the kit's MOS subcircuits. A terminal on a
    piece of wire of an RC extraction is given as the net of that piece."""
    elements = spice_subckt(path, cell)[1]
    nets = wire_nets(path, cell, elements)
    transistors = []
    for line in elements:
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 6 and words[0][0].lower() in "mx" and words[5].lower() in MODELS:
            transistors.append(tuple(nets.get(word.upper(), word.upper()) for word in words[1:4]))
    return transistors


def wire_nets(path, cell, elements):
    """Each node that resistors join to others, in upper case, with the net it belongs to.

    Our schematics hold MOS devices only, so every resistor is wire. Magic names the pieces of a
    net NET__SUFFIX, and the one node of a group without '__' is the net."""
    groups = {}
    for line in elements:
        words = [word.upper() for word in line.split() if "=" not in word]
        if words[0].startswith("R") and len(words) >= 3:
            joined = groups.get(words[1], {words[1]}) | groups.get(words[2], {words[2]})
            for node in joined:
                groups[node] = joined
    nets = {}
    for node, joined in groups.items():
        if node in nets:
            continue
        named = sorted(member for member in joined if "__" not in member)
        if len(named) != 1:
            listed = " and ".join(named) if named else "no named net"
            raise NetlistError(f"{path}: resistors of {cell} join {listed} ({' '.join(sorted(joined))})")
        nets.update(dict.fromkeys(joined, named[0]))
    return nets


# SCHEMATIC FOR NGSPICE

def spice_of_cdl(path):
    """A CDL netlist as ngspice reads it. The kit's MOS models are subcircuits there, so every device
    line becomes an X line and every other line is kept."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist ({error.reason} at byte {error.start})") from None
    read_cdl(path)
    return "".join("X" + line if line.startswith(("M", "m")) else line for line in text.splitlines(True))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    spice = commands.add_parser("spice", help="write a CDL schematic as a SPICE netlist for ngspice")
    spice.add_argument("cdl", type=Path)
    spice.add_argument("out", type=Path)
    options = parser.parse_args(argv)
    try:
        text = spice_of_cdl(options.cdl)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
