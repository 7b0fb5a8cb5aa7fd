from dataclasses import dataclass, field

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}


class GeometryError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    box: tuple          # x0, y0, x1, y1 in nm
    net: str = None
    role: str = ""
    purpose: str = "drawing"


@dataclass
class Terminal:
    net: str
    kind: str           # "diffusion" or "gate"
    box: tuple          # Metal1 already drawn for it (strip) or the contact it must cover (gate)
    group: str
    device: str


@dataclass
class CellGeometry:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    claims: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    joins: dict = field(default_factory=dict)    # net -> Metal3 row its pin must run through (tiles)

    def add(self, layer, box, net=None, role="", purpose="drawing"):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(f"{self.name}: empty {layer} box {box} ({role})")
        self.shapes.append(Shape(layer, (x0, y0, x1, y1), net, role, purpose))
