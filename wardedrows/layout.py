from dataclasses import dataclass

from wardedrows.cell import SUPPLY, CellGeometry, GeometryError, Terminal


def layout_cell(template, name, placement, ports, strap=False):
    """Devices, rings, rails and the terminals the router must reach; no signal metal yet. With
    strap, the fingers of a folded device share one gate contact through a poly strap."""
    width, edges = group_rows(template, placement)
    cell = CellGeometry(name, width, template.height, ports=list(ports))
    cell.claims = {"cell": name, "width_sites": placement.width_sites, "site_um": template.site / 1000,
                   "height_um": template.height / 1000, "shared_diffusions": [], "breaks": []}
    draw_outline(template, cell)
    for group in placement.groups:
        left, right = edges[group.name]
        draw_group(template, cell, group, left, right, strap)
    return cell


def group_rows(template, placement):
    """Left and right edge of every group, per half, with the groups side by side and the halves centred."""
    width = placement.width_sites * template.site
    edges = {}
    for kind in ("nmos", "pmos"):
        groups = [group for group in placement.groups if group.kind == kind]
        sizes = [group_size(template, group) for group in groups]
        start = (width - sum(sizes)) // 2 // 5 * 5
        if start < 0:
            raise GeometryError(f"{kind} groups need {sum(sizes)} nm, cell is {width} nm")
        for group, size in zip(groups, sizes):
            edges[group.name] = (start, start + size)
            start += size
    return width, edges


def group_size(template, group):
    """Width a group takes in its half, the row with its margin on each side."""
    return row_length(template, group) + 2 * template.margin[group.kind]


def row_length(template, group):
    gaps = {"contacted": template.contacted, "plain": template.plain, "broken": template.broken}
    lengths = [round(placed.device.l_um * 1000) for placed in group.devices]
    return 2 * template.end + sum(lengths) + sum(gaps[gap] for gap in group.gaps)


def device_rows(template, kind, width_nm):
    if kind == "nmos":
        return template.nmos_bottom, template.nmos_bottom + width_nm
    return template.pmos_top - width_nm, template.pmos_top


# OUTLINE, RAILS, WELLS

def draw_outline(t, cell):
    cell.add("prBoundary", (0, 0, cell.width, t.height), role="outline", purpose="boundary")
    cell.add("ThickGateOx", (0, 0, cell.width, t.height), role="outline")
    cell.add("NWell", (0, t.nwell_bottom, cell.width, t.height), role="well")
    half = t.rail_width // 2
    cell.add("Metal1", (0, -half, cell.width, half), "VSS", "rail")
    cell.add("Metal1", (0, t.height - half, cell.width, t.height + half), "VDD", "rail")


# RING AND ROW OF ONE GROUP

def draw_group(t, cell, group, left, right, strap=False):
    """The group's tap ring from left to right and its device row inside it."""
    draw_ring(t, cell, group.kind, left, right)
    draw_row(t, cell, group, left + t.margin[group.kind], strap)


def draw_ring(t, cell, kind, left, right):
    r = t.r
    if kind == "nmos":
        bottom, top = t.ptap_low[0], t.ptap_high[1]
    else:
        bottom, top = t.ntap_low[0], t.ntap_high[1]
    x0, x1 = left + t.side[kind], right - t.side[kind]
    net = SUPPLY[kind]
    for box in frame(x0, bottom, x1, top, t.ring):
        cell.add("Activ", box, net, f"{kind} ring")
    if kind == "nmos":
        grow = r("pSD.c1")
        for box in frame(x0 - grow, bottom - grow, x1 + grow, top + grow, t.ring + 2 * grow):
            cell.add("pSD", box, net, "ptap implant")

    # contacts on the rail side only, Metal1 joined to the rail
    size, space = r("Cnt.a"), r("Cnt.b")
    if kind == "nmos":
        cy0 = bottom + r("Cnt.c")
        metal = (0, cy0 + size + r("M1.c1"))
    else:
        cy0 = top - r("Cnt.c") - size
        metal = (cy0 - r("M1.c1"), t.height)
    first, last = x0 + r("Cnt.c"), x1 - r("Cnt.c")
    count = (last - first + space) // (size + space)
    span = count * size + (count - 1) * space
    start = first + (last - first - span) // 2 // 5 * 5
    for k in range(count):
        cx = start + k * (size + space)
        cell.add("Cont", (cx, cy0, cx + size, cy0 + size), net, f"{kind} ring contact")
    cell.add("Metal1", (start - r("M1.c1"), metal[0], start + span + r("M1.c1"), metal[1]), net, "ring metal")


def frame(x0, y0, x1, y1, width):
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


@dataclass
class Region:
    x0: int
    x1: int
    net: str
    contacted: bool
    devices: list       # indices of the devices whose diffusion this is
    side: str           # "left" or "right" end of an Activ piece, or "shared"


def finger_runs(group):
    """Runs of neighbouring fingers of one folded device, as (first, last) indices."""
    runs = []
    for index, placed in enumerate(group.devices):
        base = placed.name.rsplit("_f", 1)[0] if "_f" in placed.name else None
        if runs and base is not None and runs[-1][2] == base:
            runs[-1][1] = index
        else:
            runs.append([index, index, base])
    return [(first, last) for first, last, base in runs if base is not None and last > first]


def draw_row(t, cell, group, x, strap=False):
    r = t.r
    kind = group.kind
    supply = SUPPLY[kind]
    size = r("Cnt.a")
    regions, gates, claims = [], [], []

    # WALK THE ROW
    regions.append(Region(x, x + t.end, group.devices[0].left, True, [0], "left"))
    x += t.end
    for index, placed in enumerate(group.devices):
        length = round(placed.device.l_um * 1000)
        gates.append((x, x + length))
        x += length
        if index == len(group.devices) - 1:
            regions.append(Region(x, x + t.end, placed.right, True, [index], "right"))
            break
        gap = group.gaps[index]
        following = group.devices[index + 1]
        claim = {"group": group.name, "left": placed.name, "right": following.name}
        if gap == "broken":
            regions.append(Region(x, x + t.end, placed.right, True, [index], "right"))
            regions.append(Region(x + t.broken - t.end, x + t.broken, following.left, True, [index + 1], "left"))
            cell.claims["breaks"].append(claim)
            claims.append(claim)
            x += t.broken
        else:
            if placed.right != following.left:
                raise GeometryError(f"{cell.name}: {placed.name} and {following.name} share a diffusion "
                                    f"on different nets")
            step = t.contacted if gap == "contacted" else t.plain
            if gap == "plain" and round(placed.device.w_um * 1000) != round(following.device.w_um * 1000):
                raise GeometryError(f"{cell.name}: {placed.name} and {following.name} differ in width "
                                    f"and cannot share a plain diffusion")
            regions.append(Region(x, x + step, placed.right, gap == "contacted", [index, index + 1], "shared"))
            claim["net"] = placed.right
            cell.claims["shared_diffusions"].append(claim)
            claims.append(claim)
            x += step

    widths = [round(placed.device.w_um * 1000) for placed in group.devices]
    if max(widths) > t.max_width[kind]:
        raise GeometryError(f"{cell.name}: a {kind} device of group {group.name} is wider than "
                            f"{t.max_width[kind]} nm")

    # ACTIV, one box a device from its left diffusion to its right one
    # Beside a narrower neighbour on a shared diffusion the box stops Gat.d short of that
    # neighbour's gate, because the narrower gate's poly runs on past its own Activ.
    for index, (gx0, gx1) in enumerate(gates):
        y0, y1 = device_rows(t, kind, widths[index])
        touching = [region for region in regions if index in region.devices]
        x0, x1 = touching[0].x0, touching[-1].x1
        if touching[0].side == "shared" and widths[index - 1] < widths[index]:
            x0 += r("Gat.d")
        if touching[-1].side == "shared" and widths[index + 1] < widths[index]:
            x1 -= r("Gat.d")
        cell.add("Activ", (x0, y0, x1, y1), None, "diffusion")
        cell.claims.setdefault("gates", {})[group.devices[index].name] = [v / 1000 for v in (gx0, y0, gx1, y1)]
    for claim in claims:
        claim["gates"] = [cell.claims["gates"][claim["left"]], cell.claims["gates"][claim["right"]]]

    # GATES
    # A strapped run of fingers gets one contact, on its middle finger; the strap lies in the
    # contact row, which keeps Gat.d from every Activ of the row because Cnt.e does.
    cy = (t.nmos_gate_y if kind == "nmos" else t.pmos_gate_y) - size // 2
    contacted = set(range(len(gates)))
    for first, last in finger_runs(group) if strap else ():
        contacted -= set(range(first, last + 1)) - {(first + last) // 2}
        cell.add("GatPoly", (gates[first][0], cy - r("Cnt.d"), gates[last][1], cy + size + r("Cnt.d")),
                 group.devices[first].device.gate, f"gate strap {group.devices[first].name}")
    for index, ((gx0, gx1), placed) in enumerate(zip(gates, group.devices)):
        y0, y1 = device_rows(t, kind, widths[index])
        if gx1 - gx0 < size + 2 * r("Cnt.d"):
            raise GeometryError(f"{cell.name}: gate of {placed.name} is too short for a contact")
        cx = (gx0 + gx1 - size) // 2 // 5 * 5
        if kind == "nmos":
            poly = (gx0, y0 - r("Gat.c"), gx1, cy + size + r("Cnt.d"))
        else:
            poly = (gx0, cy - r("Cnt.d"), gx1, y1 + r("Gat.c"))
        cell.add("GatPoly", poly, placed.device.gate, f"gate {placed.name}")
        if index not in contacted:
            continue
        contact = (cx, cy, cx + size, cy + size)
        cell.add("Cont", contact, placed.device.gate, f"gate contact {placed.name}")
        half = t.wire // 2
        middle = cy + size // 2
        cell.add("Metal1", (cx - r("M1.c1"), middle - half, cx + size + r("M1.c1"), middle + half),
                 placed.device.gate, "gate pad")
        cell.terminals.append(Terminal(placed.device.gate, "gate", contact, group.name, placed.name))

    # DIFFUSION CONTACTS AND STRIPS
    for region in regions:
        if not region.contacted:
            continue
        spans = [device_rows(t, kind, widths[i]) for i in region.devices]
        low = max(span[0] for span in spans) + r("Cnt.c")
        high = min(span[1] for span in spans) - r("Cnt.c")
        # keep the strip M1.b clear of the gate contact row
        if kind == "nmos":
            high = min(high, t.gate_stub[0] - r("M1.b") - r("M1.c1"))
        else:
            low = max(low, t.gate_stub[1] + r("M1.b") + r("M1.c1"))
        rows = contact_rows(low, high, size, r("Cnt.b"), from_top=(kind == "pmos"))
        if not rows:
            raise GeometryError(f"{cell.name}: no diffusion contact fits on net {region.net} in group {group.name}")
        if region.side == "left":
            cx = region.x0 + r("Cnt.c")
        elif region.side == "right":
            cx = region.x1 - r("Cnt.c") - size
        else:
            cx = region.x0 + (region.x1 - region.x0 - size) // 2 // 5 * 5
        for cy in rows:
            cell.add("Cont", (cx, cy, cx + size, cy + size), region.net, "diffusion contact")
        strip = (cx, rows[0] - r("M1.c1"), cx + size, rows[-1] + size + r("M1.c1"))
        if region.net == supply:
            strip = (cx, 0, cx + size, strip[3]) if kind == "nmos" else (cx, strip[1], cx + size, t.height)
            cell.add("Metal1", strip, region.net, "supply strip")
        elif region.net in SUPPLY.values():
            raise GeometryError(f"{cell.name}: {kind} diffusion on {region.net} in group {group.name}")
        else:
            cell.add("Metal1", strip, region.net, "diffusion strip")
            cell.terminals.append(Terminal(region.net, "diffusion", strip, group.name, ""))

    # IMPLANT OF THE PMOS ROW
    if kind == "pmos":
        y0, y1 = t.pmos_top - max(widths), t.pmos_top
        cell.add("pSD", (regions[0].x0 - r("pSD.c"), y0 - r("pSD.i1"), regions[-1].x1 + r("pSD.c"),
                         y1 + r("pSD.i1")), None, "pmos implant")


def contact_rows(low, high, size, space, from_top):
    """Contact bottoms that fit in [low, high], packed from one end."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    if from_top:
        return [high - size - k * (size + space) for k in range(count)][::-1]
    return [low + k * (size + space) for k in range(count)]
