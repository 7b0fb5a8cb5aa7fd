from dataclasses import dataclass
from pathlib import Path

import yaml

from wardedrows.template import ROOT

REQUIRED = ("function", "outputs", "groups")
OPTIONAL = ("copies", "probes", "sampling", "qcrit", "tiles", "floorplan")
GROUP_KEYS = {"name", "kind", "devices"}
SPLIT_KEYS = {"part_of", "reason"}      # a group split over tiles names its whole and why


class RecordError(Exception):
    pass


@dataclass
class Record:
    path: Path
    cell: str
    functions: list             # one "OUT = expression" text per output
    outputs: list
    groups: list                # {name, kind, devices} mappings in the record's order
    copies: list                # sets of nets that hold copies of one bit
    probes: dict                # labelled net to node class, empty where the record gives none
    sampling: dict              # the sampling bench's section, empty for a cell without one
    qcrit: dict                 # the critical-charge bench's section, empty for a cell without one
    tiles: list                 # {name, groups} mappings; empty for a cell drawn as one group pair
    floorplan: list             # tile names left to right, empty where CP-SAT orders the tiles


def path_of(cell, root=ROOT):
    return Path(root) / "cells" / f"{cell}.yaml"


def load(path, cell):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: cell record of {cell} not found") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read the cell record of {cell} ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise RecordError(f"{path}: not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: the cell record of {cell} is not a mapping")

    unknown = sorted(str(key) for key in data if key not in REQUIRED + OPTIONAL)
    if unknown:
        raise RecordError(f"{path}: unknown key {unknown[0]} (known: {', '.join(REQUIRED + OPTIONAL)})")
    for key in REQUIRED:
        if key not in data:
            raise RecordError(f"{path}: missing {key}")

    return Record(path, cell, _functions(path, data["function"]), _names(path, "outputs", data["outputs"]),
                  _groups(path, data["groups"]), _copies(path, data.get("copies")),
                  _probes(path, data.get("probes")), _section(path, "sampling", data.get("sampling")),
                  _section(path, "qcrit", data.get("qcrit")), _tiles(path, data.get("tiles")),
                  _floorplan(path, data.get("floorplan"), data.get("tiles")))


# SECTIONS

def _functions(path, value):
    texts = [value] if isinstance(value, str) else value
    if not isinstance(texts, list) or not texts or not all(isinstance(text, str) and text for text in texts):
        raise RecordError(f"{path}: function must be a text or a list of texts")
    return list(texts)


def _names(path, key, value):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) for name in value):
        raise RecordError(f"{path}: {key} must be a list of net names")
    return list(value)


def _groups(path, value):
    if not isinstance(value, list) or not value:
        raise RecordError(f"{path}: no groups")
    for group in value:
        if not isinstance(group, dict) or not GROUP_KEYS <= set(group):
            raise RecordError(f"{path}: group {group} needs name, kind and devices")
        if not isinstance(group["devices"], list):
            raise RecordError(f"{path}: group {group['name']} must list its devices")
        extra = set(group) - GROUP_KEYS
        if extra and extra != SPLIT_KEYS:
            raise RecordError(f"{path}: group {group['name']} has keys {sorted(extra)}; a part of a split group "
                              f"gives both part_of and reason, and nothing else")
    return [dict(group) for group in value]


def _copies(path, value):
    if value is None:
        return []
    if not isinstance(value, list) or not all(isinstance(copy, list) and len(copy) >= 2 for copy in value):
        raise RecordError(f"{path}: copies must be a list of sets of two or more nets")
    return [[str(net) for net in copy] for copy in value]


def _probes(path, value):
    # A list names labelled nets that carry no node class.
    if value is None:
        return {}
    if isinstance(value, list) and all(isinstance(net, str) for net in value):
        return {net: "" for net in value}
    if not isinstance(value, dict):
        raise RecordError(f"{path}: probes must list nets or map each net to its node class")
    return {str(net): str(node_class) for net, node_class in value.items()}


def _tiles(path, value):
    if value is None:
        return []
    if not isinstance(value, list) or not value:
        raise RecordError(f"{path}: tiles must be a list of {{name, groups}}")
    for tile in value:
        if not isinstance(tile, dict) or set(tile) != {"name", "groups"} or not isinstance(tile["name"], str):
            raise RecordError(f"{path}: tile {tile} needs exactly a name and its groups")
        if not isinstance(tile["groups"], list) or not tile["groups"]:
            raise RecordError(f"{path}: tile {tile['name']} must list its groups")
    return [dict(tile) for tile in value]


def _floorplan(path, value, tiles):
    if value is None:
        return []
    if not tiles:
        raise RecordError(f"{path}: a floorplan needs tiles")
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise RecordError(f"{path}: the floorplan must list tile names")
    return list(value)


def _section(path, key, value):
    if value is None:
        return {}
    if not isinstance(value, dict):
        raise RecordError(f"{path}: the {key} section must be a mapping")
    return value
