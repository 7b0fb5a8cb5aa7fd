from dataclasses import dataclass, field
from pathlib import Path

import yaml

from wardedrows.rules import RuleTable

ROOT = Path(__file__).resolve().parent.parent
GRID = 5  # nm, the kit's manufacturing grid


class TemplateError(Exception):
    pass


def nm(value_um):
    return int(round(value_um * 1000))


def snap_up(value):
    return -(-value // GRID) * GRID


@dataclass
class Template:
    """Template record plus every distance that follows from it and the rule table, in nm."""
    record: dict
    rules: RuleTable
    path: Path
    rule: dict = field(default_factory=dict)
    area_rule: dict = field(default_factory=dict)

    @classmethod
    def load(cls, path=None, rules=None):
        path = Path(path) if path else ROOT / "rules" / "template.yaml"
        try:
            record = yaml.safe_load(path.read_text())
        except FileNotFoundError:
            raise TemplateError(f"{path}: template record not found")
        except yaml.YAMLError as error:
            raise TemplateError(f"{path}: not valid YAML ({error})")
        if not isinstance(record, dict):
            raise TemplateError(f"{path}: not a mapping")
        template = cls(record, rules or RuleTable.load(), path)
        template._derive()
        return template

    def item(self, *keys):
        node = self.record
        for key in keys:
            if not isinstance(node, dict) or key not in node:
                raise TemplateError(f"{self.path}: missing {'.'.join(keys)}")
            node = node[key]
        return node

    def number(self, *keys, whole=False):
        value = self.item(*keys)
        kinds = (int,) if whole else (int, float)
        if isinstance(value, bool) or not isinstance(value, kinds):
            raise TemplateError(f"{self.path}: {'.'.join(keys)} is {value!r}, not a {'whole ' if whole else ''}number")
        return value

    def r(self, name):
        if name not in self.rule:
            self.rule[name] = nm(self.rules.value(name))
        return self.rule[name]

    def area(self, name):
        """An area rule in nm2; like r, it records the rule among the assumed ones."""
        if self.rules.unit(name) != "um2":
            raise TemplateError(f"{self.path}: rule {name} is not an area")
        if name not in self.area_rule:
            self.area_rule[name] = int(round(self.rules.value(name) * 1e6))
        return self.area_rule[name]

    def assumed_rules(self):
        return sorted(set(self.rule) | set(self.area_rule))

    def _derive(self):
        r = self.r
        self.site = nm(self.number("site", "width_um"))
        self.track = nm(self.number("tracks", "metal1_pitch_um"))
        self.column_pitch = nm(self.number("tracks", "metal2_pitch_um"))
        self.column_offset = nm(self.number("tracks", "metal2_offset_um"))
        if self.column_pitch != self.site:
            raise TemplateError(f"{self.path}: tracks.metal2_pitch_um is {self.column_pitch / 1000} um, "
                                f"not the site width of {self.site / 1000} um")
        if 2 * self.column_offset != self.site:
            raise TemplateError(f"{self.path}: tracks.metal2_offset_um is {self.column_offset / 1000} um, "
                                f"not half the site width ({self.site / 2000} um)")
        self.height_tracks = self.number("row", "height_tracks", whole=True)
        self.height = self.height_tracks * self.track
        self.rail_width = nm(self.number("rails", "width_um"))
        self.pin_width = nm(self.number("pins", "width_um"))
        self.copy_spacing = nm(self.number("copies", "spacing_um"))
        self.max_width = {kind: nm(self.number("devices", kind, "max_width_um")) for kind in ("nmos", "pmos")}
        self.model = {kind: self.item("devices", kind, "model") for kind in ("nmos", "pmos")}
        self.min_length = {kind: r(self.item("devices", kind, "length_rule")) for kind in ("nmos", "pmos")}

        # DIFFUSION ROW
        self.ring = r("Cnt.a") + 2 * r("Cnt.c")
        self.end = r("Cnt.f") + r("Cnt.a") + r("Cnt.c")
        self.contacted = 2 * r("Cnt.f") + r("Cnt.a")
        self.plain = r("Gat.b1")
        self.broken = 2 * self.end + r("Act.b")
        if self.end < r("Act.c"):
            raise TemplateError(f"{self.path}: contacted end {self.end} nm is under Act.c")

        # A wider device's Activ stops Gat.d short of a narrower neighbour's gate. On a contacted
        # diffusion the rest must still be a source or drain, and the notch over a narrow gate
        # between two wider ones must keep Act.b. A plain diffusion is too short for the step,
        # so the placer shares one only between devices of equal width.
        if self.contacted - r("Gat.d") < max(r("Act.a"), r("Act.c")):
            raise TemplateError(f"{self.path}: contacted diffusion {self.contacted} nm leaves under "
                                f"Act.a or Act.c beside a narrower gate")
        if min(self.min_length.values()) + 2 * r("Gat.d") < r("Act.b"):
            raise TemplateError(f"{self.path}: the notch over the shortest gate is under Act.b")

        inner = {
            "nmos": max(r("Act.b"), r("pSD.c1") + r("pSD.d"), r("pSD.c1") + r("pSD.j1") - self.end),
            "pmos": max(r("Act.b"), r("pSD.d1") + r("pSD.c"), r("pSD.d1") + r("pSD.i1") - self.end),
        }
        self.inner = inner
        self.side = {"nmos": r("TGO.a"), "pmos": r("NW.e1")}
        self.margin = {kind: self.side[kind] + self.ring + inner[kind] for kind in inner}

        # VERTICAL STACK
        gate_contact = r("Cnt.e") + r("Cnt.a") + r("Cnt.d") + r("Gat.d")
        self.ptap_low = (r("TGO.a"), r("TGO.a") + self.ring)
        self.nmos_bottom = self.ptap_low[1] + r("pSD.c1") + r("pSD.j1")
        self.nmos_top = self.nmos_bottom + self.max_width["nmos"]
        self.nmos_gate_y = self.nmos_top + r("Cnt.e") + r("Cnt.a") // 2
        ptap_high = max(self.nmos_top + gate_contact, self.nmos_top + r("pSD.j1") + r("pSD.c1"))
        self.ptap_high = (ptap_high, ptap_high + self.ring)
        self.nwell_bottom = self.ptap_high[1] + r("NW.f1")
        self.ntap_low = (self.nwell_bottom + r("NW.e1"), self.nwell_bottom + r("NW.e1") + self.ring)
        self.pmos_bottom = max(self.ntap_low[1] + gate_contact, self.ntap_low[1] + r("pSD.d1") + r("pSD.i1"))
        self.pmos_top = self.pmos_bottom + self.max_width["pmos"]
        self.pmos_gate_y = self.pmos_bottom - r("Cnt.e") - r("Cnt.a") // 2
        self.stack = self.pmos_top + r("pSD.i1") + r("pSD.d1") + self.ring + r("NW.e1")
        if self.stack > self.height:
            raise TemplateError(f"{self.path}: {self.height_tracks} tracks ({self.height} nm) are under the "
                                f"stack of {self.stack} nm")

        # the spare height goes between the PMOS and the top ring
        ntap_high = self.height - r("NW.e1") - self.ring
        self.ntap_high = (ntap_high, ntap_high + self.ring)

        # METAL
        self.wire = max(r("V1.a") + 2 * r("V1.c"), r("M1.a"))
        self.via_half = r("V1.a") // 2
        self.via_cap = self.via_half + r("V1.c1")
        self.spine_cap = self.via_half + r("M2.c1")
        self.spine_width = max(self.pin_width, r("V1.a") + 2 * r("M2.c"), r("M2.a"))
        self.gate_stub = (self.nmos_gate_y - self.wire // 2, self.pmos_gate_y + self.wire // 2)

    def pitches(self):
        from wardedrows.placement import Pitches
        return Pitches(end=self.end, contacted=self.contacted, plain=self.plain, broken=self.broken,
                       margin=dict(self.margin), site=self.site)

    def max_width_um(self):
        return {kind: value / 1000 for kind, value in self.max_width.items()}

    def columns(self, width_sites):
        return [self.column_offset + k * self.column_pitch for k in range(width_sites)]

    def tracks(self):
        return [k * self.track for k in range(self.height_tracks + 1)]
