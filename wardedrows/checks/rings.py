import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import yaml

from wardedrows.checks.recheck import RecheckError
from wardedrows.checks.recheck import read_layout as read_gds
from wardedrows.netlist import NetlistError, read_cdl, spice_ports
from wardedrows.record import RecordError
from wardedrows.record import load as load_record
from wardedrows.rules import RuleError, RuleTable

ROOT = Path(__file__).resolve().parent.parent.parent
TEMPLATE = ROOT / "rules" / "template.yaml"
CLASSES = {"nmos": "SG13_HV_NMOS", "pmos": "SG13_HV_PMOS"}
BULKS = {"nmos": "BULK_N", "pmos": "BULK_P"}


class RingError(Exception):
    pass


@dataclass
class Finger:
    """One extracted transistor: a gate stripe over Activ, before parallel fingers are combined."""
    kind: str
    gate: db.Region
    nets: dict                      # terminal name to layout net
    name: str = None                # the CDL device, once matched
    group: str = None
    ring: "Ring" = None

    def where(self, dbu):
        box = self.gate.bbox()
        return f"({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f})"


@dataclass
class Ring:
    tap: str
    outer: db.Polygon               # the tap Activ piece
    opening: db.Polygon = None      # its hole, or None for an open piece
    contacts: int = 0
    net: str = ""
    fingers: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    name: str = ""

    @property
    def closed(self):
        return self.opening is not None


@dataclass
class Report:
    cell: str
    rings: list
    groups: dict                    # group name to its problems
    dbu: float
    supplies: dict                  # tap kind to the net it must reach

    @property
    def failed(self):
        """Groups that fail, plus rings that fail and hold no group of the record."""
        failed = {name for name, problems in self.groups.items() if problems}
        for ring in self.rings:
            if ring.problems:
                groups = {finger.group for finger in ring.fingers if finger.group}
                failed |= groups or {f"ring {ring.name}"}
        return sorted(failed)

    def lines(self):
        rows = [("cell", "ring", "tap", "closed", "opening_um", "contacts", "net", "devices", "result")]
        for ring in self.rings:
            opening = "-"
            if ring.closed:
                box = ring.opening.bbox()
                opening = f"{box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f}"
            devices = " ".join(sorted({finger.name or "?" for finger in ring.fingers})) or "-"
            rows.append((self.cell, ring.name, ring.tap, "yes" if ring.closed else "no", opening,
                         str(ring.contacts), ring.net or "-", devices, "fail" if ring.problems else "pass"))
        widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
        text = ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
        for ring in self.rings:
            text += [f"{self.cell}: ring {ring.name} {problem}" for problem in ring.problems]
        for group, problems in self.groups.items():
            text += [f"{self.cell}: group {group} {problem}" for problem in problems]
        return text


# INPUTS

def read_supplies(path=TEMPLATE):
    """Tap kind to (device kind, supply net), from the rings section of the template record."""
    try:
        record = yaml.safe_load(Path(path).read_text())
        rings = record["rings"]
        return {rings[kind]["tap"]: (kind, rings[kind]["net"]) for kind in ("nmos", "pmos")}
    except FileNotFoundError:
        raise RingError(f"{path}: template record not found") from None
    except (yaml.YAMLError, KeyError, TypeError) as error:
        raise RingError(f"{path}: no rings.nmos and rings.pmos with tap and net ({error})") from None


def read_groups(path, subckt):
    """Device name to group name, from the cell record; every device in exactly one group."""
    try:
        groups = load_record(path, subckt.name).groups
    except RecordError as error:
        raise RingError(str(error)) from None
    kinds = {device.name: device.kind for device in subckt.devices}
    owner, order = {}, []
    for group in groups:
        order.append(group["name"])
        for device in group["devices"]:
            if device not in kinds:
                raise RingError(f"{path}: group {group['name']} names {device}, which the CDL lacks")
            if kinds[device] != group["kind"]:
                raise RingError(f"{path}: group {group['name']} is {group['kind']} but {device} is {kinds[device]}")
            if device in owner:
                raise RingError(f"{path}: {device} is in groups {owner[device]} and {group['name']}")
            owner[device] = group["name"]
    missing = sorted(set(kinds) - set(owner))
    if missing:
        raise RingError(f"{path}: devices {' '.join(missing)} are in no group")
    return owner, order


def read_layout(path, cell_name):
    try:
        return read_gds(path, cell_name)
    except RecheckError as error:
        raise RingError(f"{error}, so the rings of {cell_name} cannot be checked") from None


# EXTRACTION

class Extraction:
    """Devices and nets of one flat cell, from the drawn layers of the rule table."""

    def __init__(self, layout, cell, rules, path):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1

        def number(name, purpose):
            try:
                pair = rules.layer(name, purpose)
            except RuleError as error:
                raise RingError(f"{path}: {error}") from None
            index = layout.find_layer(*pair)
            return layout.insert_layer(db.LayerInfo(*pair)) if index is None else index

        def drawn(name):
            return self.l2n.make_layer(number(name, "drawing"), name)

        def texts(name):
            purposes = [purpose for purpose in ("text", "label") if purpose in rules.layers.get(name, {})]
            if not purposes:
                raise RingError(f"{path}: rule table {rules.path} has no text or label purpose of {name}")
            return [self.l2n.make_text_layer(number(name, purpose), f"{name}.{purpose}") for purpose in purposes]

        activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
        metal1, via1, metal2 = drawn("Metal1"), drawn("Via1"), drawn("Metal2")
        via2, metal3 = drawn("Via2"), drawn("Metal3")      # the joins of a tiled cell
        psd, nwell, thick = drawn("pSD"), drawn("NWell"), drawn("ThickGateOx")
        labels = [(metal1, texts("Metal1")), (metal2, texts("Metal2"))]

        # DERIVED LAYERS
        # N+ is every Activ outside pSD; the kit's nSD layer is not drawn in our cells.
        gate = poly & activ
        pplus, nplus = activ & psd, activ - psd
        self.taps = {"ptap1": pplus - nwell, "ntap1": nplus & nwell}
        diffusion = {"nmos": (nplus - nwell) - gate, "pmos": (pplus & nwell) - gate}
        gates = {"nmos": (gate - psd - nwell) & thick, "pmos": (gate & psd & nwell) & thick}
        self.stray = (gate - gates["nmos"]) - gates["pmos"]
        bulks = {kind: gates[kind].dup() for kind in gates}
        for name, region in [("gate", gate), ("stray", self.stray)] + list(self.taps.items()):
            self.l2n.register(region, name)
        for kind in gates:
            self.l2n.register(diffusion[kind], f"{kind}.diffusion")
            self.l2n.register(gates[kind], f"{kind}.gate")
            self.l2n.register(bulks[kind], f"{kind}.bulk")
        self.contacts = cont

        # DEVICES
        # The bulk of every device goes to one net of its own kind, so that device identity
        # never depends on how a ring is tied.
        for kind in gates:
            extractor = db.DeviceExtractorMOS4Transistor(CLASSES[kind])
            self.l2n.extract_devices(extractor, {"SD": diffusion[kind], "G": gates[kind], "P": poly,
                                                 "W": bulks[kind]})
            self.l2n.connect_global(bulks[kind], BULKS[kind])

        # CONNECTIVITY
        conductors = [poly, cont, metal1, via1, metal2, via2, metal3, diffusion["nmos"], diffusion["pmos"]]
        conductors += list(self.taps.values())
        for layer in conductors:
            self.l2n.connect(layer)
        for layer in [poly, diffusion["nmos"], diffusion["pmos"]] + list(self.taps.values()):
            self.l2n.connect(layer, cont)
        self.l2n.connect(cont, metal1)
        self.l2n.connect(metal1, via1)
        self.l2n.connect(via1, metal2)
        self.l2n.connect(metal2, via2)
        self.l2n.connect(via2, metal3)
        for metal, layers in labels:
            for layer in layers:
                self.l2n.connect(metal, layer)
        self.l2n.extract_netlist()

        circuits = list(self.l2n.netlist().each_circuit())
        if len(circuits) != 1:
            raise RingError(f"{path}: expected one flat circuit, found {len(circuits)}")
        self.circuit = circuits[0]
        self.fingers = self._fingers()

    def _fingers(self):
        kinds = {name: kind for kind, name in CLASSES.items()}
        fingers = {}
        for device in self.circuit.each_device():
            device_class = device.device_class()
            nets = {terminal.name: device.net_for_terminal(terminal.id())
                    for terminal in device_class.terminal_definitions()}
            fingers[device.id()] = Finger(kinds[device_class.name], db.Region(), nets)
        for net in self.circuit.each_net():
            for reference in net.each_terminal():
                device = reference.device()
                if reference.terminal_id() == device.device_class().terminal_id("G"):
                    for region in self.l2n.shapes_of_terminal(reference).values():
                        fingers[device.id()].gate += region
        return [fingers[key] for key in sorted(fingers)]

    def net_name(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return net.name if net is not None and net.name else ""


def name_fingers(extraction, subckt, owner, cdl):
    """Match the extracted devices to the CDL with KLayout's comparer and name every finger.

    Parallel fingers are combined on both sides for the comparison, and each finger then takes
    the name of the CDL device with its kind, gate and source/drain nets.
    """
    schematic = db.Netlist()
    circuit = db.Circuit()
    circuit.name = extraction.circuit.name
    schematic.add(circuit)
    for kind, class_name in CLASSES.items():
        device_class = db.DeviceClassMOS4Transistor()
        device_class.name = class_name
        schematic.add(device_class)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in subckt.ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    for device in subckt.devices:
        element = circuit.create_device(schematic.device_class_by_name(CLASSES[device.kind]), device.name)
        element.set_parameter("W", device.w_um)
        element.set_parameter("L", device.l_um)
        for terminal, name in (("D", device.drain), ("G", device.gate), ("S", device.source)):
            element.connect_terminal(terminal, net(name))
        element.connect_terminal("B", net(BULKS[device.kind]))

    layout = extraction.l2n.netlist()
    ids = {id(finger): {key: value.cluster_id for key, value in finger.nets.items()}
           for finger in extraction.fingers}
    layout.combine_devices()
    schematic.combine_devices()
    comparer = db.NetlistComparer()
    for class_name in CLASSES.values():
        layout.device_class_by_name(class_name).equal_parameters = db.EqualDeviceParameters()
        schematic.device_class_by_name(class_name).equal_parameters = db.EqualDeviceParameters()
    cross = db.NetlistCrossReference()
    comparer.compare(layout, schematic, cross)

    names = {}
    for pair in cross.each_circuit_pair():
        for net_pair in cross.each_net_pair(pair):
            if net_pair.first() is not None and net_pair.second() is not None:
                names[net_pair.first().cluster_id] = net_pair.second().name

    for finger in extraction.fingers:
        mapped = {key: names.get(cluster) for key, cluster in ids[id(finger)].items()}
        if None in (mapped["G"], mapped["S"], mapped["D"]):
            continue
        candidates = [device for device in subckt.devices
                      if device.kind == finger.kind and device.gate == mapped["G"]
                      and {device.drain, device.source} == {mapped["D"], mapped["S"]}]
        groups = {owner[device.name] for device in candidates}
        if len(groups) == 1:
            finger.name = "/".join(sorted(device.name for device in candidates))
            finger.group = groups.pop()


# RINGS

def find_rings(extraction, supplies):
    rings = []
    dbu = extraction.dbu
    contacts = extraction.contacts.dup()
    contacts.merge()
    for tap in sorted(supplies):
        region = extraction.taps[tap].dup()
        region.merge()
        for polygon in region.each():
            piece = db.Region(polygon)
            touching = contacts.interacting(piece)
            net = ""
            for contact in touching.each():
                net = extraction.net_name(extraction.taps[tap], contact.bbox().center())
                break
            openings = [db.Polygon([point for point in polygon.each_point_hole(index)])
                        for index in range(polygon.holes())]
            for opening in openings or [None]:
                rings.append(Ring(tap, polygon.dup(), opening, touching.count(), net))
    for ring in rings:
        box = ring.outer.bbox()
        ring.name = f"{ring.tap} at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})"
    return rings


def place_fingers(extraction, rings):
    """Each finger goes to the smallest closed opening that holds its whole gate, or else to an
    open ring whose extent holds it."""
    lost = []
    for finger in extraction.fingers:
        holding = [ring for ring in rings if ring.closed and (finger.gate - db.Region(ring.opening)).is_empty()]
        if not holding:
            holding = [ring for ring in rings if not ring.closed
                       and (finger.gate - db.Region(ring.outer.bbox())).is_empty()]
        if holding:
            ring = min(holding, key=lambda ring: (ring.opening or ring.outer).area())
            ring.fingers.append(finger)
            finger.ring = ring
        else:
            lost.append(finger)
    return lost


def judge(extraction, rings, lost, supplies, order, cdl):
    dbu = extraction.dbu
    groups = {name: [] for name in order}
    holders = {name: {id(finger.ring) for finger in extraction.fingers if finger.group == name}
               for name in order}
    for ring in rings:
        kind, supply = supplies[ring.tap]
        members = sorted({finger.group for finger in ring.fingers if finger.group}, key=order.index)
        if len(members) == 1 and holders[members[0]] == {id(ring)}:
            ring.name = members[0]
        if not ring.closed:
            ring.problems.append("is open")
        for finger in ring.fingers:
            if finger.kind != kind:
                ring.problems.append(f"holds {finger.name or 'a device'} at {finger.where(dbu)}, "
                                     f"a {finger.kind} device, in a {ring.tap} ring")
            if finger.group is None:
                ring.problems.append(f"holds a device at {finger.where(dbu)} that matches no single "
                                     f"group of {cdl}")
        if len(members) > 1:
            ring.problems.append(f"holds devices of groups {' and '.join(members)}")
        if ring.contacts == 0:
            ring.problems.append(f"has no contact, so it is not tied to {supply}")
        elif ring.net != supply:
            ring.problems.append(f"is tied to {ring.net or 'an unlabelled net'}, not {supply}")

    for finger in lost:
        target = finger.group or "?"
        if finger.group:
            groups[finger.group].append(f"has {finger.name} at {finger.where(dbu)} outside every ring")
        else:
            groups.setdefault(target, []).append(f"has a device at {finger.where(dbu)} outside every ring")
    for name in order:
        fingers = [finger for finger in extraction.fingers if finger.group == name]
        held = {finger.ring.name for finger in fingers if finger.ring is not None}
        if not fingers:
            groups[name].append("has no device in the layout")
        elif len(held) > 1:
            groups[name].append(f"spans rings {' and '.join(sorted(held))}")

    # report order: rings of the record's groups first, in its order, then the rest by position
    def position(ring):
        if ring.name in order:
            return (0, order.index(ring.name), 0, 0)
        box = ring.outer.bbox()
        return (1, 0, box.bottom, box.left)

    rings.sort(key=position)
    return groups


def check(gds, cell, cdl, record, rules=None, template=TEMPLATE):
    """The ring report of one cell, from its GDS; the CDL and the record only name the groups."""
    try:
        table = rules if isinstance(rules, RuleTable) else RuleTable.load(rules)
    except RuleError as error:
        raise RingError(f"rule table: {error}") from None
    supplies = read_supplies(template)
    layout, top = read_layout(gds, cell)
    try:
        subckt = read_cdl(cdl, cell)
    except NetlistError as error:
        raise RingError(str(error)) from None
    owner, order = read_groups(record, subckt)
    extraction = Extraction(layout, top, table, gds)
    if not extraction.stray.is_empty():
        box = extraction.stray.bbox()
        raise RingError(f"{gds}: {cell} has a gate at ({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) "
                        f"that is neither a thick-oxide NMOS nor a thick-oxide PMOS")
    name_fingers(extraction, subckt, owner, cdl)
    rings = find_rings(extraction, supplies)
    lost = place_fingers(extraction, rings)
    groups = judge(extraction, rings, lost, supplies, order, cdl)
    return Report(cell, rings, groups, layout.dbu, {tap: net for tap, (_, net) in supplies.items()})


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wardedrows.checks.rings")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--cdl", default="cells/{cell}.cdl")
    parser.add_argument("--record", default="cells/{cell}.yaml")
    parser.add_argument("--rules")
    parser.add_argument("--bench", action="store_true",
                        help="sign-off bench: one cell, $SIGNOFF_NETLIST read, unclosed = N printed")
    options = parser.parse_args(argv)
    try:
        if options.bench:
            return bench(options)
        failed = 0
        for cell in options.cells:
            report = check(options.gds.format(cell=cell), cell, options.cdl.format(cell=cell),
                           options.record.format(cell=cell), options.rules)
            print("\n".join(report.lines()))
            failed += len(report.failed)
        print(f"rings: {failed} failing groups or rings in {len(options.cells)} cells")
        return 1 if failed else 0
    except RingError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 2


def bench(options):
    if len(options.cells) != 1:
        raise RingError("the bench measures exactly one cell")
    cell = options.cells[0]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise RingError("SIGNOFF_NETLIST is not set")
    report = check(options.gds.format(cell=cell), cell, options.cdl.format(cell=cell),
                   options.record.format(cell=cell), options.rules)
    print("\n".join(report.lines()))
    try:
        _, nets = spice_ports(netlist, cell)
    except NetlistError as error:
        raise RingError(str(error)) from None
    reached = sorted({ring.net for ring in report.rings if ring.net} | set(report.supplies.values()))
    absent = [net for net in reached if net.upper() not in nets]
    if absent:
        raise RingError(f"{netlist}: ring nets {' '.join(absent)} are not nets of {cell}")
    print(f"unclosed = {len(report.failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
