import os
from pathlib import Path

import klayout.db as db

PIN_LAYERS = {"signal": "Metal2", "supply": "Metal1"}


def write_gds(template, cell, ports, path):
    """Stream one cell; pins on the pin purpose with a text label on the net's metal."""
    rules = template.rules
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    layers = {}

    def layer(name, purpose="drawing"):
        key = (name, purpose)
        if key not in layers:
            number, datatype = rules.layer(name, purpose)
            layers[key] = layout.layer(number, datatype)
        return layers[key]

    for shape in cell.shapes:
        top.shapes(layer(shape.layer, shape.purpose)).insert(db.Box(*shape.box))

    # PINS AND LABELS
    for name in ports:
        boxes = pin_boxes(cell, name)
        if not boxes:
            raise ValueError(f"{cell.name}: port {name} has no pin shape")
        metal = boxes[0].layer
        for shape in boxes:
            top.shapes(layer(metal, "pin")).insert(db.Box(*shape.box))
        x0, y0, x1, y1 = boxes[0].box
        label = db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        top.shapes(layer(metal, "text")).insert(label)

    for net in cell.probes:
        boxes = [shape for shape in cell.shapes if shape.net == net and shape.layer == "Metal1"]
        if not boxes:
            raise ValueError(f"{cell.name}: probed net {net} has no Metal1 to label")
        x0, y0, x1, y1 = boxes[0].box
        top.shapes(layer("Metal1", "text")).insert(db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".part.gds")
    layout.write(str(partial))
    os.replace(partial, path)


def pin_boxes(cell, name):
    """A signal port's pin is its Metal2 spine, a supply port's pin its rail."""
    if name in ("VDD", "VSS"):
        return [shape for shape in cell.shapes if shape.net == name and shape.role == "rail"]
    return [shape for shape in cell.shapes if shape.net == name and shape.layer == "Metal2"]
