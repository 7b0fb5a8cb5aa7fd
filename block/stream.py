import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

THICK_GATE_OXIDE = (44, 0)
NWELL = (31, 0)
OUTLINE = (189, 4)


class StreamError(Exception):
    pass


def need(path, what):
    if not Path(path).is_file():
        raise StreamError(f"{path}: {what} is missing")
    return str(path)


def read_def_text(path):
    text = Path(need(path, "the routed DEF")).read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not design or not units or not re.search(r"^\s*END\s+DESIGN", text, re.M):
        raise StreamError(f"{path}: no DESIGN, UNITS or END DESIGN line, so it is no complete DEF")
    return text, design[1], int(units[1])


def masters(text, path):
    body = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if not body:
        raise StreamError(f"{path}: no COMPONENTS section")
    found = {match[1] for match in re.finditer(r"^\s*-\s+\S+\s+(\S+)", body[1], re.M)}
    if not found:
        raise StreamError(f"{path}: COMPONENTS holds no instance")
    return sorted(found)


def rows(text, path):
    """Rows as (site, x, y, orientation, length), in DEF units."""
    found = []
    pattern = r"^\s*ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\w+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)"
    for site, x, y, orient, count_x, count_y, step_x, _ in re.findall(pattern, text, re.M):
        if int(count_y) != 1:
            raise StreamError(f"{path}: row at ({x} {y}) is {count_y} sites high; only single rows are handled")
        found.append((site, int(x), int(y), orient, int(count_x) * int(step_x)))
    if not found:
        raise StreamError(f"{path}: no ROW line")
    return found


def nwell_span(layout, cells, gds_of):
    """Height of the NWell's lower edge above the cell's and the cell height, which every row cell must share."""
    layer = layout.layer(*NWELL)
    spans = {}
    for name in cells:
        cell = layout.cell(name)
        well = db.Region(cell.begin_shapes_rec(layer)).merged()
        outline = cell.bbox_per_layer(layout.layer(*OUTLINE))
        if well.count() != 1 or not well.is_box():
            raise StreamError(f"{gds_of[name]}: {name} must hold one NWell box across the cell, it has {well.count()} shapes")
        box = well.bbox()
        if outline.empty() or box.left != outline.left or box.right != outline.right or box.top != outline.top:
            raise StreamError(f"{gds_of[name]}: {name}'s NWell {box} does not reach both sides and the top of its outline {outline}")
        spans[name] = (box.bottom - outline.bottom, outline.height())
    if len(set(spans.values())) != 1:
        raise StreamError(f"the row cells disagree on their NWell span: {spans}")
    return next(iter(spans.values()))


def stream(def_path, lef_dir, gds_dir, tech_lef, map_file, out_path):
    text, design, units = read_def_text(def_path)
    cells = masters(text, def_path)
    lef_of = {name: need(Path(lef_dir) / f"{name}.lef", f"the LEF of {name}") for name in cells}
    gds_of = {name: need(Path(gds_dir) / f"{name}.gds", f"the layout of {name}") for name in cells}
    site_lef = need(Path(lef_dir) / "wardedrows_site.lef", "the site LEF")

    # CELL LAYOUTS
    library = db.Layout()
    for name, path in gds_of.items():
        library.read(path)
        if not library.has_cell(name):
            raise StreamError(f"{path}: holds no cell named {name}")

    # DEF WITH LEF
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = need(map_file, "the kit's layer map")
    config.lef_files = [need(tech_lef, "the kit's technology LEF"), site_lef] + list(lef_of.values())
    config.read_lef_with_def = False
    config.macro_resolution_mode = 0
    config.macro_layouts = [library]
    config.produce_cell_outlines = False
    config.paths_relative_to_cwd = True
    config.dbu = 1.0 / units
    layout = db.Layout()
    layout.read(def_path, options)
    top = layout.cell(design)
    if top is None:
        raise StreamError(f"{def_path}: no top cell {design} after reading")
    for name in cells:
        cell = layout.cell(name)
        if cell is None or cell.is_empty():
            raise StreamError(f"{gds_of[name]}: {name} did not replace its LEF macro in the block")
        if cell.bbox() != library.cell(name).bbox() or layout.dbu != library.dbu:
            raise StreamError(f"{gds_of[name]}: {name} in the block is not the drawn layout")

    # PINS
    # The reader puts DEF pins on the map's pin layers whatever its options say, so those are cleared and
    # every pin shape is written again on the drawing and pin purposes, with its net name at its centre.
    metals = read_map(map_file)
    for _, pin, label in metals.values():
        for layer in (pin, label):
            if layout.find_layer(*layer) is not None:
                top.shapes(layout.find_layer(*layer)).clear()
    pins = pin_shapes(text, def_path)
    for net, name, box in pins:
        if name not in metals:
            raise StreamError(f"{map_file}: no drawing, pin and label layers for {name}, which pin {net} is on")
        drawing, pin, label = metals[name]
        top.shapes(layout.layer(*drawing)).insert(box)
        top.shapes(layout.layer(*pin)).insert(box)
        top.shapes(layout.layer(*label)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

    # ROW BANDS
    # Until a fill cell exists, one-site gaps between cells break TGO.e and NW.b, so every row gets the
    # ThickGateOx and NWell a fill cell would carry. A flipped row has its PMOS half, and its NWell, at the bottom.
    well_bottom, height = nwell_span(layout, cells, gds_of)
    oxide, well = layout.layer(*THICK_GATE_OXIDE), layout.layer(*NWELL)
    for site, x, y, orient, length in rows(text, def_path):
        if site != "WardedSite":
            raise StreamError(f"{def_path}: row at ({x} {y}) is on site {site}, not WardedSite")
        top.shapes(oxide).insert(db.Box(x, y, x + length, y + height))
        if orient in ("N", "FN"):
            top.shapes(well).insert(db.Box(x, y + well_bottom, x + length, y + height))
        elif orient in ("S", "FS"):
            top.shapes(well).insert(db.Box(x, y, x + length, y + height - well_bottom))
        else:
            raise StreamError(f"{def_path}: row at ({x} {y}) has orientation {orient}")

    # WRITE
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell(design).copy_tree(top)
    for cell in out.each_cell():
        if cell.name != design and cell.parent_cells() == 0:
            raise StreamError(f"{out_path}: cell {cell.name} is not placed in {design}")
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_path))
    return design, len(pins)


def pin_shapes(text, path):
    """Top-level pins as (net, LEF layer, box in DEF units)."""
    body = re.search(r"^\s*PINS\s+\d+\s*;(.*?)^\s*END\s+PINS", text, re.M | re.S)
    if not body:
        raise StreamError(f"{path}: no PINS section")
    turns = {"N": 0, "W": 1, "S": 2, "E": 3, "FN": 4, "FW": 5, "FS": 6, "FE": 7}
    found = []
    for entry in body[1].split(";"):
        if not entry.strip():
            continue
        net = re.search(r"\+\s+NET\s+(\S+)", entry)
        if not net:
            raise StreamError(f"{path}: a pin has no NET: {' '.join(entry.split())[:80]}")
        for port in re.split(r"\+\s+PORT", entry):
            place = re.search(r"(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", port)
            if not place:
                continue
            move = db.Trans(turns[place[3]], False, int(place[1]), int(place[2])) if place[3] in turns else None
            if move is None:
                raise StreamError(f"{path}: pin {net[1]} has orientation {place[3]}")
            for layer, *corners in re.findall(r"LAYER\s+(\S+)[^(]*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", port):
                found.append((net[1].replace("\\", ""), layer, move * db.Box(*map(int, corners))))
    if not found:
        raise StreamError(f"{path}: no placed pin")
    return found


def read_map(path):
    """Drawing, pin and label layers of every metal, as the kit's map for DEF and LEF gives them."""
    drawing, pin, label = {}, {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0].startswith("#") or not fields[2].isdigit() or not fields[3].isdigit():
            continue
        layer, kinds, number = fields[0], fields[1].split(","), (int(fields[2]), int(fields[3]))
        if layer == "NAME" and kinds[0].endswith("/PIN"):
            label[kinds[0].removesuffix("/PIN")] = number
        elif "NET" in kinds:
            drawing[layer] = number
        elif "PIN" in kinds:
            pin[layer] = number
    metals = {name: (drawing[name], pin[name], label[name]) for name in drawing if name in pin and name in label}
    if not metals:
        raise StreamError(f"{path}: no metal with drawing, pin and label layers")
    return metals


def main():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    platform = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
    parser = argparse.ArgumentParser(description="Stream the routed block to GDS with the drawn cell layouts.")
    parser.add_argument("--def", dest="def_path", default="build/block/final.def")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--tech-lef", default=str(kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"))
    parser.add_argument("--map", default=str(platform / "sg13g2.map"))
    parser.add_argument("--out", default="build/block/final.gds")
    arguments = parser.parse_args()
    try:
        design, count = stream(arguments.def_path, arguments.lef_dir, arguments.gds_dir, arguments.tech_lef, arguments.map, arguments.out)
    except StreamError as error:
        sys.exit(f"stream: {error}")
    print(f"stream: wrote {arguments.out} ({design}, {count} pin shapes)")


if __name__ == "__main__":
    main()
