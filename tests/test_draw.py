import importlib.util
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from tritbank import catalog, template
from tritbank.draw import CellLayout, Gate
from tritbank.rules import ALLOWED_SIZES, GRID, LAYERS, Size, check_size, rule

ROOT = Path(__file__).resolve().parents[1]
GRID_NM = round(GRID * 1000)
PROBE_WIDTH = 2.76  # six sites


def generator(family):
    spec = importlib.util.spec_from_file_location(family, ROOT / "cells" / family / f"{family}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return getattr(module, family)


def off_grid(path):
    """Points of every shape and label that miss the drawing grid, and the number of points seen."""
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    misses, seen = [], 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text_pos]
                else:
                    points = list(shape.polygon.each_point_hull())
                seen += len(points)
                misses += [(cell.name, layout.get_info(index).to_s(), p.x, p.y)
                           for p in points if p.x % GRID_NM or p.y % GRID_NM]
    return misses, seen


# CELL WIDTH


def test_width_rounds_up_to_the_site():
    assert template.width_for(0.0) == template.SITE_WIDTH
    assert template.width_for(template.SITE_WIDTH) == template.SITE_WIDTH
    assert template.width_for(template.SITE_WIDTH + GRID) == 2 * template.SITE_WIDTH
    assert template.width_for(7.3) == 7.36


def test_width_limit():
    # MAX_WIDTH is not a whole number of sites, so the widest cell is the last site line under it.
    widest = round(int(template.MAX_WIDTH / template.SITE_WIDTH) * template.SITE_WIDTH, 3)
    assert widest <= template.MAX_WIDTH < widest + template.SITE_WIDTH
    assert template.width_for(widest) == widest
    for extent in (widest + GRID, template.MAX_WIDTH, template.MAX_WIDTH + GRID):
        with pytest.raises(ValueError, match="limit"):
            template.width_for(extent)


# DEVICE SIZES


@pytest.mark.parametrize("size", ALLOWED_SIZES, ids=lambda s: f"{s.model}-{s.w}-{s.l}")
def test_allowed_size_is_accepted(size):
    assert check_size(size.model, size.w, size.l) == size


@pytest.mark.parametrize("model, w, l", [
    ("nfet_01v8", 0.42, 5.0),
    ("nfet_01v8", 0.42 + GRID, 6.0),
    ("nfet_01v8", 0.42 - GRID, 6.0),
    ("nfet_01v8", 0.42, 6.0 + GRID),
    ("nfet_01v8", 0.65, 0.35 - GRID),
    ("nfet_01v8", 6.0, 0.42),  # W and L swapped
    ("pfet_01v8_hvt", 0.65, 0.5),  # an nfet size on a pfet
    ("pfet_01v8", 0.42, 0.35),  # known model with no allowed size
])
def test_size_off_the_table_is_refused(model, w, l):
    with pytest.raises(ValueError, match="allowed-size table"):
        check_size(model, w, l)


def test_unknown_model_is_refused():
    with pytest.raises(ValueError, match="unknown device model"):
        check_size("nokit_fet", 0.42, 6.0)


def test_rule_lookup():
    assert rule("li.1") == 0.17
    for name, other in (("nokit.1", None), ("li.1", "nokit")):
        with pytest.raises(KeyError):
            rule(name, other)


# RECTANGLES


@pytest.mark.parametrize("box", [
    (0.0, 0.0, 0.0, 1.0),
    (0.0, 0.0, 1.0, 0.0),
    (0.5, 0.5, 0.5, 0.5),
    (0.0, 0.0, 0.002, 1.0),  # snaps to zero width
])
def test_empty_rectangle_is_refused(box):
    with pytest.raises(ValueError, match="empty li1"):
        CellLayout("probe", PROBE_WIDTH).rect("li1", *box)


def test_one_grid_step_rectangle_is_drawn():
    drawing = CellLayout("probe", PROBE_WIDTH)
    assert drawing.rect("li1", 1.0, 1.0, 1.0 - GRID, 0.0) == (0.995, 0.0, 1.0, 1.0)
    assert len(drawing.cell.polygons) == 1


# BAND CUT-OUTS


def band_cutouts(where, gap):
    """Cut-outs that leave exactly one piece of the band `gap` wide."""
    if where == "left":
        return [(gap, 1.0)]
    if where == "right":
        return [(1.0, round(PROBE_WIDTH - gap, 3))]
    return [(0.5, 1.0), (round(1.0 + gap, 3), 1.8)]


def draw_band(layer, cutouts):
    drawing = CellLayout("probe", PROBE_WIDTH)
    drawing.draw_template(**{f"{layer}_cutouts": cutouts})
    return drawing


@pytest.mark.parametrize("layer, width_rule", [("hvtp", "hvtp.1"), ("npc", "npc.1")])
@pytest.mark.parametrize("where", ["left", "right", "between"])
def test_band_sliver_under_the_width_rule_is_refused(layer, width_rule, where):
    gap = round(rule(width_rule) - GRID, 3)
    with pytest.raises(ValueError, match=f"{layer} sliver"):
        draw_band(layer, band_cutouts(where, gap))


@pytest.mark.parametrize("layer, width_rule, where", [
    ("hvtp", "hvtp.1", "left"),
    pytest.param("hvtp", "hvtp.1", "right"),
    pytest.param("hvtp", "hvtp.1", "between"),
    ("npc", "npc.1", "left"),
    pytest.param("npc", "npc.1", "right"),
    ("npc", "npc.1", "between"),
])
def test_band_piece_at_the_width_rule_is_drawn(layer, width_rule, where):
    drawing = draw_band(layer, band_cutouts(where, rule(width_rule)))
    assert drawing.cell.polygons


def test_hvtp_strip_at_the_width_rule_is_drawn():
    top = round(template.HEIGHT - rule("hvtp.1"), 3)
    CellLayout("probe", PROBE_WIDTH).draw_template(hvtp_cutouts=[(1.0, 2.0)], hvtp_window_top=top)


def test_hvtp_strip_under_the_width_rule_is_refused():
    top = round(template.HEIGHT - rule("hvtp.1") + GRID, 3)
    with pytest.raises(ValueError):
        CellLayout("probe", PROBE_WIDTH).draw_template(hvtp_cutouts=[(1.0, 2.0)], hvtp_window_top=top)


# GENERATORS


@pytest.mark.parametrize("family, options", [
    ("tpti", {"pull_down": (0.42, 5.0)}),
    ("tpti", {"always_on": (0.42, 4.0)}),
    ("tnti", {"always_on": (0.42, 5.0)}),
    ("tpti", {"pull_up_l": 0.35 - GRID}),
    ("tnti", {"pull_up": (0.42, 4.0)}),
    ("tnti", {"pull_down": (0.65 + GRID, 0.35)}),
])
def test_generator_refuses_a_size_off_the_table(family, options):
    with pytest.raises(ValueError, match="allowed-size table"):
        generator(family)(**options)


@pytest.mark.parametrize("fingers", [3, 5])
def test_tdrv_refuses_an_odd_pull_up(fingers):
    with pytest.raises(ValueError, match="even count"):
        generator("tdrv")(up=(1.0, fingers))


def test_limited_contact_column_starts_at_the_low_end():
    drawing = CellLayout("probe", PROBE_WIDTH)
    strip = drawing.strip("p", 1.0, 0.2, [("c", "a", 1), ("g", Gate("g", 0.15, "pfet_01v8_hvt")), ("c", "b")])
    short, full = drawing.contact_li(strip, 0), drawing.contact_li(strip, 2)
    low = strip.y0 + rule("licon.5c")
    assert short[1] == pytest.approx(low - rule("li.5"))
    assert short[3] == pytest.approx(low + rule("licon.1") + rule("li.5"))
    assert full[3] - full[1] > short[3] - short[1]
    licons = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["licon1"]]
    assert len(licons) == 1 + 2


@pytest.mark.parametrize("fingers", [2, 4])
def test_tnti_refuses_an_even_pull_down(fingers):
    with pytest.raises(ValueError, match="only an odd count"):
        generator("tnti")(fingers=fingers)


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_drawn_cell_is_on_the_grid(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    drawing = generator(catalog.cell(name).family)(name)
    drawing.write(path)
    misses, seen = off_grid(path)
    assert seen > 100
    assert misses == []
    assert drawing.devices
    for model, w, l in drawing.devices:
        assert check_size(model, w, l) == Size(model, w, l)


def test_grid_scan_finds_an_off_grid_point(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("offgrid")
    layer, datatype = LAYERS["met1"]
    cell.add(gdstk.rectangle((0, 0), (0.142, 1.0), layer=layer, datatype=datatype))
    library.write_gds(str(tmp_path / "offgrid.gds"))
    misses, _ = off_grid(tmp_path / "offgrid.gds")
    assert sorted((m[2], m[3]) for m in misses) == [(142, 0), (142, 1000)]
