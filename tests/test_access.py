import importlib.util
from pathlib import Path

import gdstk
import pytest

from tritbank import catalog
from tritbank.access import MCON, MET1_SPACE, PAD_SIDE, AccessError, check, gap, spot, tracks
from tritbank.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
# Cells drawn before the access rule, whose li1 pads sit on no track.
BLOCKED = {"tpti_1": "A, SLEEP, Y", "tnti_1": "A, SLEEP_B, Y", "tsti_1": "A, Y", "tdff2_1": "CLK"}

HALF = MCON / 2


def layout(tmp_path, pins, met1=(), name="probe", polygons=()):
    """A GDS with li1 pin rectangles {label: (x0, y0, x1, y1)} and met1 rectangles."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for label, (x0, y0, x1, y1) in pins.items():
        layer, datatype = LAYERS["li1.pin"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        layer, texttype = LAYERS["li1.label"]
        cell.add(gdstk.Label(label, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=texttype))
    for x0, y0, x1, y1 in met1:
        layer, datatype = LAYERS["met1"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for points in polygons:
        layer, datatype = LAYERS["met1"]
        cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def test_tracks_start_at_the_first_and_keep_the_pitch():
    assert tracks() == [0.17, 0.51, 0.85, 1.19, 1.53, 1.87, 2.21, 2.55]


def test_gap_is_euclidean_at_corners_and_zero_on_overlap():
    assert gap((0, 0, 1, 1), (1.3, 1.4, 2, 2)) == pytest.approx(0.5)
    assert gap((0, 0, 1, 1), (0.5, 0.5, 2, 2)) == 0


def test_pin_exactly_one_mcon_tall_on_a_track_is_reached(tmp_path):
    path = layout(tmp_path, {"A": (1.0, 0.85 - HALF, 1.3, 0.85 + HALF)})
    place, = check(path, "probe")
    assert (place.pin, place.y) == ("A", 0.85)


def test_pin_one_grid_step_short_of_the_mcon_is_not(tmp_path):
    path = layout(tmp_path, {"A": (1.0, 0.85 - HALF + 0.005, 1.3, 0.85 + HALF)})
    with pytest.raises(AccessError, match="for A"):
        check(path, "probe")


@pytest.mark.parametrize("distance, reached", [(MET1_SPACE, True), (MET1_SPACE - 0.005, False)])
def test_pad_keeps_its_spacing_from_other_met1(tmp_path, distance, reached):
    # The only room is on track 0.85 with the pad's narrow sides up and down; a met1 bar lies above it.
    shape = (1.0, 0.85 - HALF, 1.0 + MCON, 0.85 + HALF)
    top = 0.85 + HALF + PAD_SIDE
    bar = (0.0, top + distance, 3.0, top + distance + 0.3)
    found = spot("A", [shape], [bar])
    assert (found is not None) == reached


def test_pad_is_turned_when_only_the_other_way_fits():
    shape = (1.0, 0.85 - HALF, 1.0 + MCON, 0.85 + HALF)
    walls = [(1.0 - HALF - PAD_SIDE - MET1_SPACE - 0.3, 0, 1.0 - PAD_SIDE - MET1_SPACE, 3),
             (1.0 + MCON + PAD_SIDE + MET1_SPACE, 0, 3, 3)]
    found = spot("A", [shape], walls)
    assert found is not None and found.pad[2] - found.pad[0] == pytest.approx(MCON + 2 * PAD_SIDE)


def test_every_blocked_pin_is_named(tmp_path):
    path = layout(tmp_path, {"A": (1.0, 0.9, 1.3, 1.07), "B": (2.0, 0.9, 2.3, 1.07), "Y": (3.0, 0.7, 3.3, 1.0)})
    with pytest.raises(AccessError, match="for A, B$"):
        check(path, "probe")


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(AccessError, match="no layout"):
        check(tmp_path / "none.gds", "probe")
    (tmp_path / "bad.gds").write_bytes(b"not a gds file")
    with pytest.raises(AccessError):
        check(tmp_path / "bad.gds", "probe")
    path = layout(tmp_path, {"A": (1.0, 0.7, 1.3, 1.0)})
    with pytest.raises(AccessError, match="no cell other"):
        check(path, "other")


def test_label_off_its_pin_and_bent_met1_fail(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("probe")
    layer, datatype = LAYERS["li1.pin"]
    cell.add(gdstk.rectangle((1.0, 0.7), (1.3, 1.0), layer=layer, datatype=datatype))
    layer, texttype = LAYERS["li1.label"]
    cell.add(gdstk.Label("A", (2.0, 2.0), layer=layer, texttype=texttype))
    library.write_gds(str(tmp_path / "off.gds"))
    with pytest.raises(AccessError, match="on no li1 pin"):
        check(tmp_path / "off.gds", "probe")
    path = layout(tmp_path, {"A": (1.0, 0.7, 1.3, 1.0)}, name="bent",
                  polygons=[[(0, 0), (1, 0), (1, 0.5), (0.5, 0.5), (0.5, 1), (0, 1)]])
    with pytest.raises(AccessError, match="not a rectangle"):
        check(path, "bent")


# CELLS OF THE LIBRARY

def drawn(tmp_path, name):
    family = catalog.cell(name).family
    spec = importlib.util.spec_from_file_location(family, ROOT / "cells" / family / f"{family}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    path = tmp_path / f"{name}.gds"
    getattr(module, family)(name).write(path)
    return path


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"no track for {BLOCKED[name]}"))
    if name in BLOCKED else name for name in sorted(catalog.CELLS)])
def test_every_li1_pin_has_a_track(tmp_path, name):
    places = check(drawn(tmp_path, name), name)
    inputs_and_outputs = {pin.name for pin in catalog.cell(name).pins}
    assert {place.pin for place in places} >= inputs_and_outputs
