import json
import random

import klayout.db as db
import pytest

from wardedrows.checks.recheck import METAL_LAYERS, RULES, VIAS, RecheckError, main, measure, recheck
from wardedrows.rules import DEFAULT, RuleTable

TABLE = RuleTable.load()
WIDE = {"M1.e.width": 0.3, "M1.e.run": 1.0, "M2.e.width": 0.39, "M2.e.run": 1.0,
        "M3.e.width": 0.39, "M3.e.run": 1.0}
CELL = "probe"
SITE = 480
STEP = 5                        # grid step in nm
OFFSET = 20000                  # between two probes in one cell
EXACT = {"Cnt.a", "V1.a", "V2.a"}
AREA = {"Act.d": "Activ", "Gat.e": "GatPoly", "M1.d": "Metal1", "M2.d": "Metal2", "M3.d": "Metal3"}


def nm(rule):
    return round(TABLE.value(rule) * 1000)


def up(value):
    return -(-value // STEP) * STEP


def rules_file(directory, entries=WIDE):
    """A copy of the rule table with the wide-metal entries set to the given values."""
    lines = [line for line in DEFAULT.read_text(encoding="utf-8").splitlines()
             if line.split(":")[0].strip() not in WIDE]
    at = lines.index("rules:") + 1
    lines[at:at] = [f'  {name}: {{value: {value}, unit: um, description: "Test value", source: "tests"}}'
                    for name, value in entries.items()]
    path = directory / "rules.yaml"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


class Sketch:
    """One cell drawn in nm, saved with its claims. Every metal box is claimed under the net
    given with it, or the sketch's own net."""

    def __init__(self, net="A"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.net = net
        self.metal = {layer: {} for layer in METAL_LAYERS}

    def box(self, layer, x0, y0, x1, y1, purpose="drawing", net=None):
        index = self.layout.layer(*TABLE.layer(layer, purpose))
        self.cell.shapes(index).insert(db.Box(x0, y0, x1, y1))
        if layer in METAL_LAYERS and purpose == "drawing":
            self.metal[layer].setdefault(net or self.net, []).append(um(x0, y0, x1, y1))

    def save(self, directory, rules, outline=None, width_sites=None, height_um=None,
             shared=(), breaks=()):
        if outline is None:
            box = self.cell.bbox().enlarged(1000, 1000)
            width = -(-box.width() // SITE) * SITE
            outline = (box.left, box.bottom, box.left + width, box.top)
        self.box("prBoundary", *outline, purpose="boundary")
        x0, y0, x1, y1 = outline
        gds = directory / f"{CELL}.gds"
        self.layout.write(str(gds))
        claims = {
            "cell": CELL,
            "width_sites": width_sites if width_sites is not None else (x1 - x0) // SITE,
            "site_um": SITE / 1000,
            "height_um": height_um if height_um is not None else (y1 - y0) / 1000,
            "assumed_rules": list(rules),
            "shared_diffusions": [{"group": name, "gates": gates} for name, gates in shared],
            "breaks": [{"group": name, "gates": gates} for name, gates in breaks],
            "metal": self.metal,
        }
        path = directory / f"{CELL}.json"
        path.write_text(json.dumps(claims))
        return gds, path


def um(*box):
    return [v / 1000 for v in box]


# PROBES
# Each draws one structure at x whose measured value is the rule's limit plus delta, and
# returns that value in um (um2 for areas).

def probe_width(layer):
    def draw(s, x, delta, limit):
        s.box(layer, x, 0, x + limit + delta, 1000)
        return limit + delta
    return draw


def probe_space(layer, size=500):
    def draw(s, x, delta, limit):
        s.box(layer, x, 0, x + size, size)
        s.box(layer, x + size + limit + delta, 0, x + 2 * size + limit + delta, size)
        return limit + delta
    return draw


def area_height(limit):
    for height in range(400, 4000, STEP):
        if limit % height == 0 and (limit // height) % STEP == 0:
            return height
    raise ValueError(f"no grid rectangle has the area {limit}")


def probe_area(layer):
    def draw(s, x, delta, limit):
        height = area_height(limit)
        width = limit // height + delta
        s.box(layer, x, 0, x + width, height)
        return width * height / 1000
    return draw


def probe_size(layer):
    def draw(s, x, delta, limit):
        s.box(layer, x, 0, x + limit + delta, limit)
        return limit + delta
    return draw


def probe_cover_all(metal, cut, size):
    def draw(s, x, delta, limit):
        s.box(cut, x, 0, x + nm(size), nm(size))
        s.box(metal, x - limit - delta, -500, x + nm(size) + 500, nm(size) + 500)
        return limit + delta
    return draw


def probe_cover_opposite(metal, cut, size):
    def draw(s, x, delta, limit):
        s.box(cut, x, 0, x + nm(size), nm(size))
        s.box(metal, x - limit - delta, 0, x + nm(size) + limit + delta, nm(size))
        return limit + delta
    return draw


def transistor(s, x, left=700, length=450, activ=2000, cap=300):
    s.box("Activ", x, 0, x + activ, 1000)
    s.box("GatPoly", x + left, -cap, x + left + length, 1000 + cap)


def probe_act_c(s, x, delta, limit):
    transistor(s, x, left=limit + delta, activ=limit + delta + 1450)
    return limit + delta


def probe_gat_a3(s, x, delta, limit):
    transistor(s, x, length=limit + delta)
    return limit + delta


def probe_gat_a4(s, x, delta, limit):
    transistor(s, x, length=limit + delta)
    s.box("NWell", x - 1000, -1000, x + 3000, 2300)
    s.box("pSD", x - 500, -500, x + 2500, 1800)
    return limit + delta


def probe_gat_b1(s, x, delta, limit):
    s.box("Activ", x, 0, x + 3000, 1000)
    s.box("GatPoly", x + 500, -300, x + 950, 1300)
    s.box("GatPoly", x + 950 + limit + delta, -300, x + 1400 + limit + delta, 1300)
    return limit + delta


def probe_gat_c(s, x, delta, limit):
    s.box("Activ", x, 0, x + 2000, 1000)
    s.box("GatPoly", x + 700, -500, x + 1150, 1000 + limit + delta)
    return limit + delta


def probe_gat_d(s, x, delta, limit):
    s.box("Activ", x, 0, x + 1000, 1000)
    s.box("GatPoly", x + 1000 + limit + delta, 0, x + 1500 + limit + delta, 1000)
    return limit + delta


def probe_enclosed_cont(layer):
    def draw(s, x, delta, limit):
        s.box(layer, x, 0, x + 1000, 1000)
        s.box("Cont", x + limit + delta, 400, x + limit + delta + nm("Cnt.a"), 400 + nm("Cnt.a"))
        return limit + delta
    return draw


def probe_cnt_e(s, x, delta, limit):
    size = nm("Cnt.a")
    s.box("GatPoly", x, 0, x + 200 + size + 70, 1000)
    s.box("Cont", x + 200, 400, x + 200 + size, 400 + size)
    s.box("Activ", x + 200 + size + limit + delta, 0, x + 2000 + limit, 1000)
    return limit + delta


def probe_cnt_f(s, x, delta, limit):
    size = nm("Cnt.a")
    s.box("Activ", x, 0, x + 2000, 1000)
    s.box("Cont", x + 200, 400, x + 200 + size, 400 + size)
    gate = x + 200 + size + limit + delta
    s.box("GatPoly", gate, -300, gate + 450, 1300)
    return limit + delta


def probe_psd_c(s, x, delta, limit):
    s.box("NWell", x - 1500, -1500, x + 2500, 2500)
    return probe_psd_c1(s, x, delta, limit)


def probe_psd_c1(s, x, delta, limit):
    s.box("Activ", x, 0, x + 1000, 1000)
    s.box("pSD", x - limit - delta, -300, x + 1300, 1300)
    return limit + delta


def probe_psd_d(s, x, delta, limit):
    s.box("Activ", x, 0, x + 1000, 1000)
    s.box("pSD", x + 1000 + limit + delta, 0, x + 2000 + limit + delta, 1000)
    return limit + delta


def probe_psd_d1(s, x, delta, limit):
    s.box("NWell", x - 1000, -1000, x + 4000, 2000)
    return probe_psd_d(s, x, delta, limit)


def probe_psd_i1(s, x, delta, limit):
    s.box("NWell", x - 1000, -1500, x + 5000, 2500)
    transistor(s, x, left=1000, activ=3000)
    s.box("pSD", x + 1000 - limit - delta, -1000, x + 3500, 2000)
    return limit + delta


def probe_psd_j1(s, x, delta, limit):
    transistor(s, x, left=1000, activ=1900)
    s.box("pSD", x + 1450 + limit + delta, 0, x + 2500 + limit + delta, 1000)
    return limit + delta


def probe_nw_c1(s, x, delta, limit):
    s.box("NWell", x - limit - delta, -1000, x + 3000, 2000)
    s.box("Activ", x, 0, x + 1000, 1000)
    s.box("pSD", x - 300, -300, x + 1300, 1300)
    return limit + delta


def probe_nw_e1(s, x, delta, limit):
    s.box("NWell", x - limit - delta, -1000, x + 3000, 2000)
    s.box("Activ", x, 0, x + 1000, 1000)
    return limit + delta


def probe_nw_f1(s, x, delta, limit):
    s.box("NWell", x, 0, x + 1000, 1000)
    tap = x + 1000 + limit + delta
    s.box("Activ", tap, 0, tap + 1000, 1000)
    s.box("pSD", tap, -300, tap + 1300, 1300)
    return limit + delta


def probe_wide_space(layer, rule, narrow):
    def draw(s, x, delta, limit):
        wide = round(WIDE[f"{rule}.width"] * 1000) + STEP
        length = round(WIDE[f"{rule}.run"] * 1000) + 1000
        gap = limit + delta
        s.box(layer, x, 0, x + length, wide)
        s.box(layer, x, wide + gap, x + length, wide + gap + nm(narrow))
        return gap
    return draw


def probe_tgo_a(s, x, delta, limit):
    s.box("ThickGateOx", x - limit - delta, -1000, x + 2000, 2000)
    s.box("Activ", x, 0, x + 1000, 1000)
    return limit + delta


def probe_tgo_c(s, x, delta, limit):
    transistor(s, x)
    s.box("ThickGateOx", x + 700 - limit - delta, -500, x + 2500, 1500)
    return limit + delta


PROBES = {
    "Act.a": probe_width("Activ"),
    "Act.b": probe_space("Activ"),
    "Act.c": probe_act_c,
    "Act.d": probe_area("Activ"),
    "Gat.a3": probe_gat_a3,
    "Gat.a4": probe_gat_a4,
    "Gat.b1": probe_gat_b1,
    "Gat.c": probe_gat_c,
    "Gat.d": probe_gat_d,
    "Gat.e": probe_area("GatPoly"),
    "Cnt.a": probe_size("Cont"),
    "Cnt.b": probe_space("Cont", 160),
    "Cnt.c": probe_enclosed_cont("Activ"),
    "Cnt.d": probe_enclosed_cont("GatPoly"),
    "Cnt.e": probe_cnt_e,
    "Cnt.f": probe_cnt_f,
    "M1.a": probe_width("Metal1"),
    "M1.b": probe_space("Metal1"),
    "M1.c": probe_cover_all("Metal1", "Cont", "Cnt.a"),
    "M1.c1": probe_cover_opposite("Metal1", "Cont", "Cnt.a"),
    "M1.d": probe_area("Metal1"),
    "M1.e": probe_wide_space("Metal1", "M1.e", "M1.a"),
    "V1.a": probe_size("Via1"),
    "V1.b": probe_space("Via1", 190),
    "V1.c": probe_cover_all("Metal1", "Via1", "V1.a"),
    "V1.c1": probe_cover_opposite("Metal1", "Via1", "V1.a"),
    "M2.a": probe_width("Metal2"),
    "M2.b": probe_space("Metal2"),
    "M2.c": probe_cover_all("Metal2", "Via1", "V1.a"),
    "M2.c1": probe_cover_opposite("Metal2", "Via1", "V1.a"),
    "M2.d": probe_area("Metal2"),
    "M2.e": probe_wide_space("Metal2", "M2.e", "M2.a"),
    "V2.a": probe_size("Via2"),
    "V2.b": probe_space("Via2", 190),
    "V2.c": probe_cover_all("Metal2", "Via2", "V2.a"),
    "V2.c1": probe_cover_opposite("Metal2", "Via2", "V2.a"),
    "M3.a": probe_width("Metal3"),
    "M3.b": probe_space("Metal3"),
    "M3.c": probe_cover_all("Metal3", "Via2", "V2.a"),
    "M3.c1": probe_cover_opposite("Metal3", "Via2", "V2.a"),
    "M3.d": probe_area("Metal3"),
    "M3.e": probe_wide_space("Metal3", "M3.e", "M3.a"),
    "pSD.c": probe_psd_c,
    "pSD.c1": probe_psd_c1,
    "pSD.d": probe_psd_d,
    "pSD.d1": probe_psd_d1,
    "pSD.i1": probe_psd_i1,
    "pSD.j1": probe_psd_j1,
    "NW.c1": probe_nw_c1,
    "NW.e1": probe_nw_e1,
    "NW.f1": probe_nw_f1,
    "TGO.a": probe_tgo_a,
    "TGO.c": probe_tgo_c,
}
MIN_RULES = sorted(set(PROBES) - EXACT)


def limit_of(rule):
    if rule in AREA:
        return round(TABLE.value(rule) * 1e6)
    return nm(rule)


def run(tmp_path, rule, deltas):
    """Probes at 0, OFFSET, ... with the given deltas; the result of the rule and the values."""
    sketch = Sketch()
    values = [PROBES[rule](sketch, index * OFFSET, delta, limit_of(rule))
              for index, delta in enumerate(deltas)]
    gds, claims = sketch.save(tmp_path, [rule])
    results = {result.rule: result for result in measure(gds, claims, rules_file(tmp_path))}
    return results[rule], [value / 1000 for value in values]


def test_every_rule_has_a_probe():
    assert set(PROBES) == set(RULES)


# RULES AT AND PAST THE LIMIT

@pytest.mark.parametrize("rule", sorted(PROBES))
def test_at_limit_passes(tmp_path, rule):
    result, (value,) = run(tmp_path, rule, [0])
    assert result.findings == []
    assert result.least_um == pytest.approx(value)


@pytest.mark.parametrize("rule", MIN_RULES)
def test_one_step_past_limit_fails(tmp_path, rule):
    result, (value,) = run(tmp_path, rule, [-STEP])
    assert result.findings
    assert {finding.rule for finding in result.findings} == {rule}
    assert min(finding.measured_um for finding in result.findings) == pytest.approx(value)
    assert result.least_um == pytest.approx(value)
    assert result.limit_um == pytest.approx(TABLE.value(rule))


@pytest.mark.parametrize("rule", sorted(EXACT))
@pytest.mark.parametrize("delta", [-STEP, STEP])
def test_exact_size_off_by_one_step_fails(tmp_path, rule, delta):
    result, (value,) = run(tmp_path, rule, [delta])
    assert [finding.measured_um for finding in result.findings] == [pytest.approx(value)]


@pytest.mark.parametrize("rule", sorted(PROBES))
@pytest.mark.parametrize("bad_first", [True, False])
def test_worst_of_two_probes_is_found(tmp_path, rule, bad_first):
    bad = -STEP
    good = 0 if rule in EXACT else 20 * STEP
    deltas = [bad, good] if bad_first else [good, bad]
    result, values = run(tmp_path, rule, deltas)
    bad_x = 0 if bad_first else OFFSET / 1000
    assert result.findings
    for finding in result.findings:
        assert bad_x - 3 <= finding.where[0] and finding.where[2] <= bad_x + 10
    assert result.least_um == pytest.approx(values[0 if bad_first else 1])


# SPECIAL CASES

def single(tmp_path, sketch, rules, **options):
    gds, claims = sketch.save(tmp_path, rules, **options)
    return recheck(gds, claims, rules_file(tmp_path))


def test_poly_flush_with_activ_is_an_end_cap_error(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 2000, 1000)
    sketch.box("GatPoly", 700, -500, 1150, 1000)
    findings = single(tmp_path, sketch, ["Gat.c", "Act.c"])
    assert [(f.rule, f.measured_um) for f in findings] == [("Gat.c", 0.0)]


def test_poly_ending_on_activ_is_an_end_cap_error(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 2000, 1000)
    sketch.box("GatPoly", 700, -500, 1150, 600)
    findings = single(tmp_path, sketch, ["Gat.c"])
    assert findings and {(f.rule, f.measured_um) for f in findings} == {("Gat.c", 0.0)}


def test_gate_flush_with_activ_end_is_a_diffusion_error(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 2000, 1000)
    sketch.box("GatPoly", 0, -500, 450, 1500)
    findings = single(tmp_path, sketch, ["Gat.c", "Act.c", "Gat.a3"])
    assert [(f.rule, f.measured_um) for f in findings] == [("Act.c", 0.0)]


def test_contact_half_off_activ_is_negative_enclosure(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 1000, 1000)
    sketch.box("Cont", -80, 400, 80, 560)
    findings = single(tmp_path, sketch, ["Cnt.c"])
    assert [(f.rule, f.measured_um) for f in findings] == [("Cnt.c", -0.08)]


def test_pmos_activ_half_under_psd_fails_enclosure(tmp_path):
    sketch = Sketch()
    sketch.box("NWell", -1500, -1500, 2500, 2500)
    sketch.box("Activ", 0, 0, 1000, 1000)
    sketch.box("pSD", 500, -300, 1300, 1300)
    findings = single(tmp_path, sketch, ["pSD.c"])
    assert [finding.rule for finding in findings] == ["pSD.c"]
    assert min(finding.measured_um for finding in findings) < 0


def test_nmos_gate_under_psd_fails_spacing(tmp_path):
    sketch = Sketch()
    transistor(sketch, 0)
    sketch.box("pSD", 1000, -500, 3000, 1500)
    findings = single(tmp_path, sketch, ["pSD.j1"])
    assert findings and min(f.measured_um for f in findings) < 0


def test_metal_cover_on_the_other_pair_of_sides_passes(tmp_path):
    limit = nm("M1.c1")
    size = nm("Cnt.a")
    sketch = Sketch()
    sketch.box("Cont", 0, 0, size, size)
    sketch.box("Metal1", 0, -limit, size, size + limit)
    assert single(tmp_path, sketch, ["M1.c1", "M1.c"]) == []


def test_uncovered_contact_fails_metal_cover(tmp_path):
    sketch = Sketch()
    sketch.box("Cont", 0, 0, nm("Cnt.a"), nm("Cnt.a"))
    findings = single(tmp_path, sketch, ["M1.c", "M1.c1"])
    assert sorted(f.rule for f in findings) == ["M1.c", "M1.c1"]
    assert all(f.measured_um < 0 for f in findings)


def test_contact_that_is_not_a_rectangle_fails_size(tmp_path):
    size = nm("Cnt.a")
    sketch = Sketch()
    sketch.box("Cont", 0, 0, size, size // 2)
    sketch.box("Cont", 0, 0, size // 2, size)
    findings = single(tmp_path, sketch, ["Cnt.a"])
    assert [f.rule for f in findings] == ["Cnt.a"]


@pytest.mark.parametrize("delta", [0, -STEP])
def test_ntap_keeps_well_rule_from_the_outline(tmp_path, delta):
    # The well runs past the outline, so only the distance to the cell edge limits the tap.
    limit = nm("NW.e1")
    sketch = Sketch()
    sketch.box("NWell", -2000, -2000, 5280, 4000)
    sketch.box("Activ", limit + delta, 1000, limit + delta + 1000, 1500)
    findings = single(tmp_path, sketch, ["NW.e1"], outline=(0, 0, 4800, 3000))
    if delta:
        assert [(f.rule, f.measured_um) for f in findings] == [("NW.e1", (limit + delta) / 1000)]
    else:
        assert findings == []


# CLAIMS

def outline_sketch():
    sketch = Sketch()
    sketch.box("Activ", 1000, 1000, 2000, 2000)
    return sketch


@pytest.mark.parametrize("sites", [6, 8])
def test_width_off_by_one_site_fails(tmp_path, sites):
    sketch = outline_sketch()
    findings = single(tmp_path, sketch, [], outline=(0, 0, 7 * SITE, 7560), width_sites=sites)
    assert [(f.rule, f.measured_um, f.limit_um) for f in findings] == [
        ("width", 7 * SITE / 1000, pytest.approx(sites * SITE / 1000))]


def test_width_and_height_as_claimed_pass(tmp_path):
    sketch = outline_sketch()
    assert single(tmp_path, sketch, [], outline=(0, 0, 7 * SITE, 7560), width_sites=7,
                  height_um=7.56) == []


def test_height_off_fails(tmp_path):
    sketch = outline_sketch()
    findings = single(tmp_path, sketch, [], outline=(0, 0, 7 * SITE, 7560), height_um=7.98)
    assert [f.rule for f in findings] == ["height"]


def two_gates(sketch, split=False, joined_around=False, between=False):
    if split or joined_around:
        sketch.box("Activ", 0, 0, 1300, 1000)
        sketch.box("Activ", 1600, 0, 3000, 1000)
    else:
        sketch.box("Activ", 0, 0, 3000, 1000)
    if joined_around:
        sketch.box("Activ", 0, 1000, 300, 2000)
        sketch.box("Activ", 2700, 1000, 3000, 2000)
        sketch.box("Activ", 0, 1600, 3000, 2000)
    sketch.box("GatPoly", 500, -300, 950, 1300)
    sketch.box("GatPoly", 2050, -300, 2500, 1300)
    if between:
        sketch.box("GatPoly", 1250, -300, 1700, 1300)
    return [um(500, 0, 950, 1000), um(2050, 0, 2500, 1000)]


@pytest.mark.parametrize("order", [1, -1])
def test_shared_diffusion_on_one_activ_passes(tmp_path, order):
    sketch = Sketch()
    gates = two_gates(sketch)[::order]
    assert single(tmp_path, sketch, [], shared=[("n1", gates)]) == []


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("layout", ["split", "joined_around", "between"])
def test_shared_diffusion_that_is_not_shared_fails(tmp_path, order, layout):
    sketch = Sketch()
    gates = two_gates(sketch, **{layout: True})[::order]
    findings = single(tmp_path, sketch, [], shared=[("n1", gates)])
    assert [f.rule for f in findings] == ["shared_diffusion n1"]
    assert findings[0].measured_um > 0


@pytest.mark.parametrize("order", [1, -1])
def test_break_on_one_activ_fails(tmp_path, order):
    sketch = Sketch()
    gates = two_gates(sketch)[::order]
    findings = single(tmp_path, sketch, [], breaks=[("p1", gates)])
    assert [f.rule for f in findings] == ["break p1"]


@pytest.mark.parametrize("order", [1, -1])
def test_break_on_two_activ_passes(tmp_path, order):
    sketch = Sketch()
    gates = two_gates(sketch, split=True)[::order]
    assert single(tmp_path, sketch, [], breaks=[("p1", gates)]) == []


def stepped_share(sketch, step, narrow_left=True):
    """A 0.3 um gate and a 0.8 um gate 0.38 um apart on one diffusion, the wider Activ stepped
    back from the narrower gate by step. The narrower gate's poly runs on past the wider Activ."""
    def x(value):
        return value if narrow_left else 2300 - value

    def box(layer, x0, y0, x1, y1):
        left, right = sorted((x(x0), x(x1)))
        sketch.box(layer, left, y0, right, y1)

    box("Activ", 0, 0, 1330, 300)
    box("Activ", 950 + step, 0, 2300, 800)
    box("GatPoly", 500, -180, 950, 1300)
    box("GatPoly", 1330, -180, 1780, 1300)
    gates = [um(min(x(500), x(950)), 0, max(x(500), x(950)), 300),
             um(min(x(1330), x(1780)), 0, max(x(1330), x(1780)), 800)]
    return gates if narrow_left else gates[::-1]


STEPPED = ["Gat.d", "Act.a", "Act.b", "Act.c", "Gat.c"]


@pytest.mark.parametrize("narrow_left", [True, False])
@pytest.mark.parametrize("step, failed", [
    (nm("Gat.d"), []),
    (nm("Gat.d") - STEP, [("Gat.d", nm("Gat.d") - STEP)]),
    (0, [("Gat.d", 0)]),
    (380 - nm("Act.c"), []),
    (380 - nm("Act.c") + STEP, [("Act.c", nm("Act.c") - STEP)]),
])
def test_stepped_shared_diffusion(tmp_path, narrow_left, step, failed):
    sketch = Sketch()
    gates = stepped_share(sketch, step, narrow_left)
    findings = single(tmp_path, sketch, STEPPED, shared=[("n1", gates)])
    assert sorted({(f.rule, round(f.measured_um * 1000)) for f in findings}) == failed


# CLAIMED METAL

def result_of(tmp_path, sketch, name, rules=()):
    gds, claims = sketch.save(tmp_path, rules)
    return {result.rule: result for result in measure(gds, claims, rules_file(tmp_path))}[name]


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b")])
@pytest.mark.parametrize("delta", [0, -STEP])
def test_space_between_nets(tmp_path, layer, rule, delta):
    gap = nm(rule) + delta
    sketch = Sketch()
    sketch.box(layer, 0, 0, 1000, 500, net="Y")
    sketch.box(layer, 1000 + gap, 0, 2000 + gap, 500, net="A")
    result = result_of(tmp_path, sketch, f"nets {layer}")
    assert result.least_um == pytest.approx(gap / 1000)
    expected = [(pytest.approx(gap / 1000), "A, Y")] if delta else []
    assert [(f.measured_um, f.note) for f in result.findings] == expected


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3"])
@pytest.mark.parametrize("other", [(1000, 0, 2000, 500), (1000, 500, 2000, 1000), (800, 0, 2000, 500)],
                         ids=["abutting", "corner", "overlapping"])
def test_nets_that_touch_fail(tmp_path, layer, other):
    sketch = Sketch()
    sketch.box(layer, 0, 0, 1000, 500, net="A")
    sketch.box(layer, *other, net="Y")
    gds, claims = sketch.save(tmp_path, [])
    findings = recheck(gds, claims, rules_file(tmp_path))
    assert findings and {f.rule for f in findings} == {f"nets {layer}"}
    assert all(f.measured_um <= 0 for f in findings)


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_over_three_nets(tmp_path, order):
    wide_gap, narrow_gap = nm("M1.b") + 70, nm("M1.b") - STEP
    lines = [("A", 0), ("B", 1000 + wide_gap), ("C", 2000 + wide_gap + narrow_gap)]
    sketch = Sketch()
    for net, x in lines[::order]:
        sketch.box("Metal1", x, 0, x + 1000, 500, net=net)
    result = result_of(tmp_path, sketch, "nets Metal1")
    assert result.least_um == pytest.approx(narrow_gap / 1000)
    assert [(f.measured_um, f.note) for f in result.findings] == [(pytest.approx(narrow_gap / 1000), "B, C")]


def via_sketch(upper_net, via="Via1", lower_net="Y"):
    size = nm(f"V{via[-1]}.a")
    lower, upper = VIAS[via]
    sketch = Sketch()
    for layer, net in ((lower, lower_net), (upper, upper_net)):
        if net:
            sketch.box(layer, -500, -500, size + 500, size + 500, net=net)
    sketch.box(via, 0, 0, size, size, net="Y")
    return sketch


@pytest.mark.parametrize("via", sorted(VIAS))
@pytest.mark.parametrize("lower_net, upper_net, notes", [
    ("Y", "Y", []),
    ("Y", "A", ["via of Y on {upper} of A"]),
    ("A", "Y", ["via of Y on {lower} of A"]),
    ("Y", None, ["via of Y outside its {upper}"]),
    (None, "Y", ["via of Y outside its {lower}"]),
], ids=["own_net", "upper_of_another_net", "lower_of_another_net", "no_upper", "no_lower"])
def test_via_on_its_own_net(tmp_path, via, lower_net, upper_net, notes):
    lower, upper = VIAS[via]
    result = result_of(tmp_path, via_sketch(upper_net, via, lower_net), f"nets {via}")
    assert [f.note for f in result.findings] == [note.format(lower=lower, upper=upper) for note in notes]
    assert all(f.measured_um == pytest.approx(-nm(f"V{via[-1]}.a") / 1000) for f in result.findings)
    if not notes:
        assert result.least_um == pytest.approx(0.5)


def test_via2_is_not_judged_as_via1(tmp_path):
    result = result_of(tmp_path, via_sketch("A", "Via2"), "nets Via1")
    assert result.findings == [] and result.least_um is None


@pytest.mark.parametrize("rule, layer, narrow", [("M1.e", "Metal1", "M1.a"), ("M2.e", "Metal2", "M2.a"),
                                                 ("M3.e", "Metal3", "M3.a")])
@pytest.mark.parametrize("extra_width, gap, run, fails", [
    (STEP, -STEP, 1010, True),
    (STEP, -STEP, 1000, False),
    (STEP, -STEP, 990, False),
    (STEP, 0, 1010, False),
    (0, -20, 2000, False),
], ids=["over_the_run", "at_the_run", "short_run", "at_the_space", "exactly_the_width"])
def test_space_to_wide_metal(tmp_path, rule, layer, narrow, extra_width, gap, run, fails):
    wide = round(WIDE[f"{rule}.width"] * 1000) + extra_width
    space = nm(rule) + gap
    sketch = Sketch()
    sketch.box(layer, 0, 0, 3000, wide)
    sketch.box(layer, 1000, wide + space, 1000 + run, wide + space + nm(narrow))
    result = result_of(tmp_path, sketch, rule, [rule])
    expected = [pytest.approx(space / 1000)] if fails else []
    assert [f.measured_um for f in result.findings] == expected


# CLEAN CELL

def clean_cell(sketch):
    """An NMOS pair on a shared diffusion and a PMOS pair with a diffusion break, with taps,
    gate contacts, Metal1 to Metal3 with Via1 and Via2 on several nets, and a wide and a narrow
    line on each metal, every rule met."""
    cnt, via = nm("Cnt.a"), nm("V1.a")
    length = up(max(nm("Gat.a3"), nm("Gat.a4"), cnt + 2 * nm("Cnt.d")))
    extension = max(nm("Act.c"), nm("Cnt.c") + cnt + nm("Cnt.f"))
    cover = max(nm("M1.c1"), nm("M1.c"))
    tap = cnt + 2 * nm("Cnt.c")
    gap = nm("Act.b") + 100
    shared = nm("Gat.b1") + 100
    device = length + 2 * extension
    pmos_span = 2 * device + gap
    nmos_span = 2 * length + shared + 2 * extension
    width = -(-(max(pmos_span, nmos_span) + 2 * (nm("NW.c1") + 100)) // SITE) * SITE
    middle = width // 2
    strap_side = up(max(cover, (via + 2 * nm("V1.c") - cnt + 1) // 2,
                        (nm("M1.a") - cnt + 1) // 2, (via + 2 * nm("V1.c1") - cnt + 1) // 2))
    metal2_side = up(max(nm("M2.c"), (nm("M2.a") - via + 1) // 2))
    metal2_width = via + 2 * metal2_side
    metal2_reach = up(max(nm("M2.c1"), (limit_of("M2.d") // metal2_width - via) // 2)) + 100

    def contact(x, y):
        sketch.box("Cont", x, y, x + cnt, y + cnt)

    def strap(x, y, net, with_via=False):
        contact(x, y)
        sketch.box("Metal1", x - strap_side, y - cover - 200, x + cnt + strap_side, y + cnt + cover + 200,
                   net=net)
        if with_via:
            vx, vy = up(x + (cnt - via) // 2), up(y + (cnt - via) // 2)
            sketch.box("Via1", vx, vy, vx + via, vy + via, net=net)
            sketch.box("Metal2", vx - metal2_side, vy - metal2_reach,
                       vx + via + metal2_side, vy + via + metal2_reach, net=net)

    def rail(x0, x1, y, net):
        contact(up(middle - cnt // 2), y + nm("Cnt.c"))
        sketch.box("Metal1", x0, y + nm("Cnt.c") - cover, x1, y + nm("Cnt.c") + cnt + cover, net=net)

    # ptap along the bottom edge
    edge = nm("TGO.a")
    sketch.box("Activ", edge, edge, width - edge, edge + tap)
    sketch.box("pSD", edge - nm("pSD.c1"), edge - nm("pSD.c1"),
               width - edge + nm("pSD.c1"), edge + tap + nm("pSD.c1"))
    rail(edge, width - edge, edge, "VSS")
    psd_top = edge + tap + nm("pSD.c1")

    # NMOS pair on one diffusion
    n0 = psd_top + max(nm("pSD.j1"), nm("pSD.d")) + 200
    n1 = n0 + 800
    left = up(middle - nmos_span // 2)
    sketch.box("Activ", left, n0, left + nmos_span, n1)
    nmos_gates = []
    for gate in (left + extension, left + extension + length + shared):
        sketch.box("GatPoly", gate, n0 - nm("Gat.c") - 100, gate + length, n1 + nm("Gat.c") + 100)
        nmos_gates.append(um(gate, n0, gate + length, n1))
    row = up(n0 + (800 - cnt) // 2)
    strap(left + nm("Cnt.c"), row, "VSS")
    strap(left + nmos_span - nm("Cnt.c") - cnt, row, "X", with_via=True)

    # PMOS pair with a diffusion break, gate contacts below it
    contact_y = n1 + nm("Gat.c") + 700
    well = contact_y + cnt + 300
    p0 = well + nm("NW.c1") + 100
    p1 = p0 + 1200
    left = up(middle - pmos_span // 2)
    pmos_gates = []
    for index, x in enumerate((left, left + device + gap)):
        gate = x + extension
        sketch.box("Activ", x, p0, x + device, p1)
        sketch.box("GatPoly", gate, contact_y - nm("Cnt.d"), gate + length, p1 + nm("Gat.c") + 100)
        pad = up(gate + (length - cnt) // 2)
        contact(pad, contact_y)
        sketch.box("GatPoly", pad - nm("Cnt.d"), contact_y - nm("Cnt.d"),
                   pad + cnt + nm("Cnt.d"), contact_y + cnt + nm("Cnt.d"))
        sketch.box("Metal1", pad - 300, contact_y - cover, pad + cnt + 300, contact_y + cnt + cover,
                   net="AB"[index])
        row = up(p0 + (1200 - cnt) // 2)
        strap(x + nm("Cnt.c"), row, "VDD")
        strap(x + device - nm("Cnt.c") - cnt, row, "XY"[index], with_via=index == 1)
        pmos_gates.append(um(gate, p0, gate + length, p1))
    psd_margin = max(nm("pSD.c"), nm("pSD.i1") - extension) + 100
    psd_top = p1 + nm("pSD.i1") + 100
    sketch.box("pSD", left - psd_margin, p0 - nm("pSD.i1") - 100, left + pmos_span + psd_margin, psd_top)

    # ntap along the top edge
    t0 = max(psd_top + nm("pSD.d1"), p1 + nm("Gat.c") + 100 + nm("Gat.d"), psd_top) + 200
    inset = nm("NW.e1")
    sketch.box("Activ", inset, t0, width - inset, t0 + tap)
    rail(inset, width - inset, t0, "VDD")
    height = t0 + tap + max(nm("NW.e1"), nm("TGO.a"))

    # wide and narrow lines above the ntap
    for layer, rule, narrow in (("Metal1", "M1.e", "M1.a"), ("Metal2", "M2.e", "M2.a"),
                                ("Metal3", "M3.e", "M3.a")):
        wide = round(WIDE[f"{rule}.width"] * 1000) + 100
        sketch.box(layer, 0, height, width, height + wide, net="VDD")
        top = height + wide + nm(rule)
        sketch.box(layer, 0, top, width, top + nm(narrow), net="Z")

    # Via2 on both lines, two of them on the wide one
    # The Metal2 and Metal3 lines lie on the same rows only while their wide-metal rules are equal.
    assert WIDE["M2.e.width"] == WIDE["M3.e.width"] and nm("M2.e") == nm("M3.e")
    via2 = nm("V2.a")
    row = height + (wide - via2) // 2
    for x in (500, 500 + via2 + nm("V2.b")):
        sketch.box("Via2", x, row, x + via2, row + via2, net="VDD")
    row = top + max(nm("V2.c"), nm("M3.c"))
    sketch.box("Via2", 500, row, 500 + via2, row + via2, net="Z")
    height += 2000

    sketch.box("NWell", 0, well, width, height)
    sketch.box("ThickGateOx", 0, 0, width, height)
    return (0, 0, width, height), nmos_gates, pmos_gates


def save_clean(tmp_path, rules=tuple(RULES)):
    sketch = Sketch()
    outline, nmos_gates, pmos_gates = clean_cell(sketch)
    return sketch.save(tmp_path, rules, outline=outline,
                       shared=[("n1", nmos_gates)], breaks=[("p1", pmos_gates)])


def test_clean_cell_passes_every_rule(tmp_path):
    gds, claims = save_clean(tmp_path)
    results = measure(gds, claims, rules_file(tmp_path))
    assert [finding for result in results for finding in result.findings] == []
    assert [result.rule for result in results if result.least_um is None] == []
    least = {result.rule: result.least_um for result in results}
    assert least["M1.e"] == pytest.approx(TABLE.value("M1.e"))
    assert least["M2.e"] == pytest.approx(TABLE.value("M2.e"))
    assert least["M3.e"] == pytest.approx(TABLE.value("M3.e"))


# BUILT CELL

@pytest.fixture
def built_inv(shared):
    _, out = shared.build("inv_1")
    return out / "gds" / "inv_1.gds", out / "claims" / "inv_1.json"


def test_built_cell_without_metal3_passes(built_inv):
    gds, claims = built_inv
    metal = json.loads(claims.read_text())["metal"]
    assert metal["Metal3"] == {} and metal["Via2"] == {}
    results = {result.rule: result for result in measure(gds, claims)}
    assert [finding for result in results.values() for finding in result.findings] == []
    assert results["claims Metal3"].least_um == 0
    assert results["nets Metal3"].least_um is None and results["nets Via2"].least_um is None


def test_claims_written_before_metal3_fail(tmp_path, built_inv):
    gds, claims = built_inv
    record = json.loads(claims.read_text())
    del record["metal"]["Metal3"], record["metal"]["Via2"]
    old = tmp_path / "old.json"
    old.write_text(json.dumps(record))
    with pytest.raises(RecheckError, match="old.json: 'metal' has no layer Via2"):
        recheck(gds, old)


# BAD INPUT

def test_missing_gds(tmp_path):
    _, claims = save_clean(tmp_path)
    with pytest.raises(RecheckError, match="nothere.gds"):
        recheck(tmp_path / "nothere.gds", claims)


def test_garbled_gds(tmp_path):
    _, claims = save_clean(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(RecheckError, match="garbled.gds"):
        recheck(garbled, claims)


def test_gds_without_the_cell(tmp_path):
    gds, claims = save_clean(tmp_path)
    record = json.loads(claims.read_text())
    record["cell"] = "nand9_1"
    claims.write_text(json.dumps(record))
    with pytest.raises(RecheckError, match="nand9_1"):
        recheck(gds, claims)


def test_gds_without_boundary(tmp_path):
    sketch = Sketch()
    sketch.box("Activ", 0, 0, 1000, 1000)
    gds = tmp_path / "bare.gds"
    sketch.layout.write(str(gds))
    _, claims = outline_sketch().save(tmp_path, [])
    with pytest.raises(RecheckError, match="prBoundary"):
        recheck(gds, claims)


def test_missing_claims(tmp_path):
    gds, _ = save_clean(tmp_path)
    with pytest.raises(RecheckError, match="nothere.json"):
        recheck(gds, tmp_path / "nothere.json")


def test_garbled_claims(tmp_path):
    gds, claims = save_clean(tmp_path)
    claims.write_text(claims.read_text()[:-20])
    with pytest.raises(RecheckError, match=f"{claims.name}.*JSON"):
        recheck(gds, claims)


@pytest.mark.parametrize("key", ["cell", "width_sites", "assumed_rules", "breaks", "metal"])
def test_claims_missing_a_field(tmp_path, key):
    gds, claims = save_clean(tmp_path)
    record = json.loads(claims.read_text())
    del record[key]
    claims.write_text(json.dumps(record))
    with pytest.raises(RecheckError, match=f"{claims.name}.*'{key}'"):
        recheck(gds, claims)


def test_claims_with_a_bad_gate_box(tmp_path):
    gds, claims = save_clean(tmp_path)
    record = json.loads(claims.read_text())
    record["shared_diffusions"][0]["gates"][1] = [1.0, 2.0, 0.5, 3.0]
    claims.write_text(json.dumps(record))
    with pytest.raises(RecheckError, match=r"shared_diffusions\[0\] \(n1\)"):
        recheck(gds, claims)


def small_metal(tmp_path):
    sketch = Sketch()
    sketch.box("Metal1", 0, 0, 1000, 500)
    sketch.box("Metal1", 2000, 0, 3000, 500)
    return sketch.save(tmp_path, [])


def change_metal(claims, change):
    record = json.loads(claims.read_text())
    change(record["metal"])
    claims.write_text(json.dumps(record))


@pytest.mark.parametrize("change, message", [
    (lambda metal: metal.update(Metal4={}), "unknown layer 'Metal4'"),
    (lambda metal: metal.pop("Via1"), "no layer Via1"),
    (lambda metal: metal.pop("Metal3"), "no layer Metal3"),
    (lambda metal: metal.pop("Via2"), "no layer Via2"),
    (lambda metal: metal.update(Metal2=[[0, 0, 1, 1]]), "Metal2 is not a mapping"),
    (lambda metal: metal["Metal1"].update(A={"x0": 0}), "net 'A' is not a list"),
    (lambda metal: metal["Metal1"]["A"].append([0, 0, 1]), r"net 'A' box 2 \[0, 0, 1\]"),
    (lambda metal: metal["Metal1"]["A"].append([1.0, 0, 1.0, 0.5]), r"net 'A' box 2 \[1.0, 0, 1.0, 0.5\]"),
    (lambda metal: metal["Metal1"]["A"].append([0, 0, "1", 0.5]), "net 'A' box 2"),
], ids=["unknown_layer", "missing_via1", "missing_metal3", "missing_via2", "layer_not_a_mapping",
        "net_not_a_list", "three_numbers", "x0_not_below_x1", "text"])
def test_garbled_metal_claims(tmp_path, change, message):
    gds, claims = small_metal(tmp_path)
    change_metal(claims, change)
    with pytest.raises(RecheckError, match=f"{claims.name}: 'metal' .*{message}"):
        recheck(gds, claims)


@pytest.mark.parametrize("change, expected", [
    (lambda metal: metal["Metal1"]["A"].pop(), ("claims Metal1", (2.0, 0.0, 3.0, 0.5), "drawn, claimed by no net")),
    (lambda metal: metal["Metal2"].update(Y=[[5, 5, 6, 6]]), ("claims Metal2", (5.0, 5.0, 6.0, 6.0), "claimed, not drawn")),
], ids=["unclaimed", "not_drawn"])
def test_claims_that_differ_from_the_drawing_fail(tmp_path, change, expected):
    gds, claims = small_metal(tmp_path)
    change_metal(claims, change)
    assert [(f.rule, f.where, f.note) for f in recheck(gds, claims)] == [expected]


@pytest.mark.parametrize("entry", sorted(WIDE))
def test_missing_wide_metal_entry_is_an_error(tmp_path, entry):
    rule = entry[:4]
    sketch = Sketch()
    PROBES[rule](sketch, 0, 0, nm(rule))
    gds, claims = sketch.save(tmp_path, [rule])
    table = rules_file(tmp_path, {name: value for name, value in WIDE.items() if name != entry})
    with pytest.raises(RecheckError, match=f"{table.name}: no entry {entry}"):
        recheck(gds, claims, table)


def test_unknown_rule_is_an_error(tmp_path):
    gds, claims = save_clean(tmp_path, rules=["Act.a", "Gat.zz"])
    with pytest.raises(RecheckError, match=f"{claims.name}.*Gat.zz"):
        recheck(gds, claims)


# COMMAND LINE

def test_main_clean(tmp_path, capsys):
    gds, claims = save_clean(tmp_path)
    assert main([str(gds), str(claims), "--rules", str(rules_file(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(RULES) + 4 + 10
    assert all(line.endswith("OK") for line in lines)


def test_main_failure(tmp_path, capsys):
    sketch = Sketch()
    PROBES["M1.b"](sketch, 0, -STEP, nm("M1.b"))
    gds, claims = sketch.save(tmp_path, ["M1.b"])
    assert main([str(gds), str(claims)]) == 1
    out = capsys.readouterr().out
    assert any(line.startswith("M1.b") and line.endswith("FAIL") for line in out.splitlines())


def test_main_names_the_nets(tmp_path, capsys):
    gds, claims = via_sketch("A").save(tmp_path, [])
    assert main([str(gds), str(claims)]) == 1
    assert "via of Y on Metal2 of A" in capsys.readouterr().out


def test_main_bad_input(tmp_path, capsys):
    gds, _ = save_clean(tmp_path)
    assert main([str(gds), str(tmp_path / "nothere.json")]) == 2
    assert "nothere.json" in capsys.readouterr().err


# THE FIRST PASS OVER TWICE THE LIMIT
# The space and enclosure rules look only within twice the limit first, and over the whole window
# when that finds nothing there. The probes of pSD.c, NW.c1, NW.e1 and TGO.c draw a second
# feature, whose own value is the least once the probed one passes about twice the limit, so they
# cannot show this.
TWO_PASS = ["Act.b", "Gat.b1", "Cnt.b", "Cnt.c", "Cnt.d", "M1.b", "V1.b", "M2.b", "V2.b", "M3.b",
            "pSD.c1", "pSD.i1", "TGO.a"]


@pytest.mark.parametrize("rule", TWO_PASS)
@pytest.mark.parametrize("delta", [-STEP, 0, STEP])
def test_least_value_just_inside_and_past_twice_the_limit(tmp_path, rule, delta):
    result, (value,) = run(tmp_path, rule, [limit_of(rule) + delta])
    assert result.findings == []
    assert result.least_um == pytest.approx(value)


@pytest.mark.parametrize("rule", TWO_PASS)
@pytest.mark.parametrize("near_first", [True, False])
def test_least_of_values_either_side_of_twice_the_limit(tmp_path, rule, near_first):
    deltas = [STEP, limit_of(rule) + STEP]
    result, values = run(tmp_path, rule, deltas if near_first else deltas[::-1])
    assert result.findings == []
    assert result.least_um == pytest.approx(min(values))
