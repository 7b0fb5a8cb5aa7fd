from pathlib import Path

import pytest

from wardedrows.lef import LefError, read_pins

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
SITE_UM = 0.48
PIN_WIDTH_UM = 0.20
TOLERANCE_UM = 0.0005           # half the LEF's 1 nm resolution


def on_column(x):
    column = round((x - SITE_UM / 2) / SITE_UM)
    return abs(x - (SITE_UM / 2 + column * SITE_UM)) <= TOLERANCE_UM


def off_column(pins):
    """Signal pin pieces off the columns x = 0.24 + k * 0.48 um.

    A piece as narrow as the pin wire must be centred on a column. A wider piece is a jog, and
    each of its ends must lie where the edge of a wire on a column would.
    """
    found = []
    for name, pin in pins.items():
        if pin["use"] in ("POWER", "GROUND"):
            continue
        on_columns = 0
        for layer, x0, y0, x1, y1 in pin["rects"]:
            centre = round((x0 + x1) / 2, 4)
            if layer != "Metal2":
                found.append((name, layer, centre))
            elif x1 - x0 <= PIN_WIDTH_UM + TOLERANCE_UM:
                if on_column(centre):
                    on_columns += 1
                else:
                    found.append((name, layer, centre))
            else:
                for end in (x0, x1):
                    if not (on_column(end - PIN_WIDTH_UM / 2) or on_column(end + PIN_WIDTH_UM / 2)):
                        found.append((name, layer, round(end, 4)))
        if not on_columns:
            found.append((name, "no piece on a column", None))
    return found


def committed():
    paths = sorted(path for path in (ROOT / "lef").glob("*.lef") if path.name != "wardedrows_site.lef")
    assert paths, "no committed LEF in lef/"
    return paths


@pytest.mark.parametrize("path", committed(), ids=lambda path: path.stem)
def test_committed_signal_pins_sit_on_the_columns(path):
    pins = read_pins(path)
    assert any(pin["use"] == "SIGNAL" for pin in pins.values()), f"{path}: no signal pin"
    assert off_column(pins) == []


def test_pin_one_grid_step_off_the_column_is_found():
    pins = read_pins(CASES / "pin_off_column.lef")
    assert off_column(pins) == [("A", "Metal2", 1.685), ("A", "no piece on a column", None)]


def test_pin_on_the_column_passes():
    assert off_column(read_pins(CASES / "pin_on_column.lef")) == []


def test_jog_one_grid_step_short_of_its_column_is_found():
    pins = read_pins(CASES / "jog_off_column.lef")
    assert off_column(pins) == [("A", "Metal2", 2.255)]


def test_jog_between_two_columns_passes():
    assert off_column(read_pins(CASES / "jog_on_column.lef")) == []


def test_missing_and_garbled_lef(tmp_path):
    with pytest.raises(LefError, match="absent.lef: cannot read"):
        read_pins(tmp_path / "absent.lef")
    with pytest.raises(LefError, match="PIN A has a garbled RECT"):
        read_pins(CASES / "pin_garbled.lef")
    unclosed = tmp_path / "unclosed.lef"
    unclosed.write_text("MACRO x\n  PIN A\n    PORT\n      LAYER Metal2 ;\n        RECT 1 1 2 2 ;\n")
    with pytest.raises(LefError, match="PIN A is never closed"):
        read_pins(unclosed)
