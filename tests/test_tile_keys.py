import pytest

from wardedrows import tiles
from wardedrows.netlist import read_cdl
from wardedrows.record import load
from wardedrows.template import ROOT, Template

CASES = ROOT / "tests" / "cases" / "tiles"


@pytest.fixture(scope="module")
def template():
    return Template.load()


def keys(tmp_path, template, record_text=None, cdl_text=None):
    """Each tile's placement key for the sdlat_1 case, with its record or CDL replaced if given."""
    record_path, cdl_path = tmp_path / "sdlat_1.yaml", tmp_path / "sdlat_1.cdl"
    record_path.write_text(record_text or (CASES / "sdlat_1.yaml").read_text())
    cdl_path.write_text(cdl_text or (CASES / "sdlat_1.cdl").read_text())
    record, subckt = load(record_path, "sdlat_1"), read_cdl(cdl_path, "sdlat_1")
    found = tiles.read_tiles(record, subckt)
    nets = tiles.tile_nets(found, subckt)
    order = tiles.order_tiles("sdlat_1", found, nets, [], template, tiles.join_rows(template))
    settings = {"seed": 1, "max_conflicts": 1000, "placer": {"blocks": True, "labelled": sorted(record.probes)},
                "router": {}}
    jobs = tiles.tile_jobs("sdlat_1", found, subckt, order, tmp_path / "cache", settings)
    return {job.tile.name: tiles.placement_key(template, job, job.settings) for job in jobs}


def test_a_new_port_re_places_only_the_tile_that_holds_its_net(tmp_path, template):
    before = keys(tmp_path, template)
    cdl = (CASES / "sdlat_1.cdl").read_text().replace(".SUBCKT sdlat_1 CLK D SI SE Q VDD VSS",
                                                      ".SUBCKT sdlat_1 CLK D SI SE Q o VDD VSS")
    after = keys(tmp_path, template, cdl_text=cdl)
    assert [name for name in before if before[name] != after[name]] == ["latch"]


@pytest.mark.parametrize("probes, changed", [("[m, seb]", ["mux"]), ("[seb, m]", ["mux"]), ("[]", ["latch"])])
def test_a_changed_probe_re_places_only_the_tile_that_holds_its_net(tmp_path, template, probes, changed):
    before = keys(tmp_path, template)
    record = (CASES / "sdlat_1.yaml").read_text().replace("probes: [m]", f"probes: {probes}")
    after = keys(tmp_path, template, record_text=record)
    assert [name for name in before if before[name] != after[name]] == changed
