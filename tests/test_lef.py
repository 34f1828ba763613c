import collections
import importlib.util
import random
from pathlib import Path

import klayout.db as db
import pytest

from tritbank import catalog, lef, template
from tritbank.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CELL_NAMES = sorted(catalog.CELLS)
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}


def generator(family):
    spec = importlib.util.spec_from_file_location(family, ROOT / "cells" / family / f"{family}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return getattr(module, family)


def drawing_of(name, drawn_as=None):
    return generator(catalog.cell(drawn_as or name).family)(name)


def cdl_of(name):
    spec = catalog.cell(name)
    return (ROOT / spec.folder / f"{name}.cdl").read_text()


def parse_macro(text):
    """SIZE, pins in file order and OBS of the one macro in a LEF."""
    macro = {"size": None, "pins": {}, "obs": collections.defaultdict(list)}
    target, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword == "PIN":
            target = {"name": words[1], "layers": collections.defaultdict(list)}
            macro["pins"][words[1]] = target
        elif keyword == "OBS":
            target = {"layers": macro["obs"]}
        elif keyword in ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA") and target is not None:
            target[keyword] = words[1]
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            target["layers"][layer].append(tuple(float(v) for v in words[1:5]))
        elif keyword == "END" and len(words) == 2 and target is not None and words[1] == target.get("name"):
            target = None
    return macro


def region_of(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    assert index is not None, f"no {layer} in the layout"
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rects_region(rects, dbu):
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    return region.merged()


def cdl_gate_areas(text):
    areas = collections.Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != "M":
            continue
        size = {key.lower(): float(value) for key, value in (f.split("=") for f in fields if "=" in f)}
        areas[fields[2]] += size["w"] * size["l"] * size.get("m", 1)
    return areas


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_cells")
    built = {}
    for name in CELL_NAMES:
        gds = folder / f"{name}.gds"
        drawing_of(name).write(gds)
        layout = db.Layout()
        layout.read(str(gds))
        text = lef.abstract(gds, name, cdl_of(name))
        built[name] = {"gds": gds, "layout": layout, "cell": layout.cell(name), "text": text,
                       "macro": parse_macro(text)}
    return built


# ABSTRACTS OF THE REAL CELLS


@pytest.mark.parametrize("name", CELL_NAMES)
def test_pin_order_is_the_catalog_port_order(cells, name):
    assert list(cells[name]["macro"]["pins"]) == catalog.cell(name).ports


# The D straps of tdff2_1 are pins too, because a router that lands on D's li1 alone finds no room for a via.
MET1_PINS = {("tdff2_1", "D0"), ("tdff2_1", "D1")}


@pytest.mark.parametrize("name", CELL_NAMES)
def test_signal_pins_are_on_li1(cells, name):
    pins = cells[name]["macro"]["pins"]
    for pin in catalog.cell(name).pins:
        layers = {"li1", "met1"} if (name, pin.name) in MET1_PINS else {"li1"}
        assert set(pins[pin.name]["layers"]) == layers, pin.name
        assert pins[pin.name]["DIRECTION"] == pin.direction.upper()
        assert pins[pin.name]["USE"] == "SIGNAL"
        assert "SHAPE" not in pins[pin.name]


@pytest.mark.parametrize("name", CELL_NAMES)
def test_rails_are_met1_abutment(cells, name):
    pins = cells[name]["macro"]["pins"]
    width = cells[name]["macro"]["size"][0]
    bottom, top = sorted(tuple(round(v, 3) for v in edge[1:]) for edge in template.edges(width) if edge[0] == "met1")
    for net, rail in (("VGND", bottom), ("VPWR", top)):
        assert set(pins[net]["layers"]) == {"met1"}, net
        assert pins[net]["SHAPE"] == "ABUTMENT"
        assert pins[net]["USE"] == RAILS[net]
        assert pins[net]["layers"]["met1"] == [rail]


@pytest.mark.parametrize("name", CELL_NAMES)
def test_size_is_the_standardc_box(cells, name):
    layout, cell = cells[name]["layout"], cells[name]["cell"]
    box = region_of(layout, cell, "areaid.standardc").bbox()
    width, height = cells[name]["macro"]["size"]
    assert (box.left, box.bottom) == (0, 0)
    assert (width, height) == (round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
    assert height == template.HEIGHT
    sites = width / template.SITE_WIDTH
    assert sites == pytest.approx(round(sites))


@pytest.mark.parametrize("name", CELL_NAMES)
@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_pins_and_obs_cover_the_layout(cells, name, layer):
    layout, cell, macro = cells[name]["layout"], cells[name]["cell"], cells[name]["macro"]
    rects = list(macro["obs"].get(layer, []))
    for pin in macro["pins"].values():
        rects += pin["layers"].get(layer, [])
    drawn = region_of(layout, cell, layer)
    assert not drawn.is_empty()
    assert (drawn ^ rects_region(rects, layout.dbu)).is_empty()


@pytest.mark.parametrize("name", CELL_NAMES)
def test_antenna_gate_area_is_the_cdl_sum(cells, name):
    pins = cells[name]["macro"]["pins"]
    areas = cdl_gate_areas(cdl_of(name))
    for pin in catalog.cell(name).inputs:
        if areas[pin.name] == 0:
            assert pin.name in lef.diffusion_pins(cdl_of(name), [pin.name]), pin.name
            assert "ANTENNAGATEAREA" not in pins[pin.name]
            continue
        assert float(pins[pin.name]["ANTENNAGATEAREA"]) == pytest.approx(areas[pin.name], abs=1e-6)
    for pin in catalog.cell(name).outputs:
        assert "ANTENNAGATEAREA" not in pins[pin.name]


def test_labels_of_one_net_on_one_shape_are_accepted(tmp_path):
    drawing = drawing_of("tnti_1")
    label = next(label for label in drawing.cell.labels if label.text == "Y")
    drawing.label("li1.label", "Y", label.origin[0] + 0.05, label.origin[1])
    drawing.write(tmp_path / "tnti_1.gds")
    assert lef.abstract(tmp_path / "tnti_1.gds", "tnti_1", cdl_of("tnti_1"))


# BAD INPUT


def test_cell_missing_from_the_gds(cells):
    with pytest.raises(ValueError, match="no cell tnti_1"):
        lef.abstract(cells["tpti_1"]["gds"], "tnti_1", cdl_of("tnti_1"))


def test_shape_with_two_labels(tmp_path):
    drawing = drawing_of("tpti_1")
    label = next(label for label in drawing.cell.labels if label.text == "Y")
    drawing.label("li1.label", "A", *label.origin)
    drawing.write(tmp_path / "tpti_1.gds")
    with pytest.raises(ValueError, match="carries labels"):
        lef.abstract(tmp_path / "tpti_1.gds", "tpti_1", cdl_of("tpti_1"))


@pytest.mark.parametrize("name", CELL_NAMES)
def test_missing_output_label(tmp_path, name):
    output = catalog.cell(name).outputs[0].name
    drawing = drawing_of(name)
    drawing.cell.remove(*[label for label in drawing.cell.labels if label.text == output])
    drawing.write(tmp_path / f"{name}.gds")
    with pytest.raises(ValueError, match=rf"no labelled shape for \['{output}'\]"):
        lef.abstract(tmp_path / f"{name}.gds", name, cdl_of(name))


def test_missing_standardc_marker(tmp_path):
    drawing = drawing_of("tnti_1")
    marker = LAYERS["areaid.standardc"]
    drawing.cell.remove(*[p for p in drawing.cell.polygons if (p.layer, p.datatype) == marker])
    drawing.write(tmp_path / "tnti_1.gds")
    with pytest.raises(ValueError, match="not a row cell"):
        lef.abstract(tmp_path / "tnti_1.gds", "tnti_1", cdl_of("tnti_1"))


def test_cell_not_in_the_catalog(tmp_path):
    drawing_of("tpti_9", drawn_as="tpti_1").write(tmp_path / "tpti_9.gds")
    with pytest.raises(KeyError, match="unknown cell 'tpti_9'"):
        lef.abstract(tmp_path / "tpti_9.gds", "tpti_9", cdl_of("tpti_1"))


@pytest.mark.parametrize("kind", ["random", "truncated", "empty", "absent"])
def test_unreadable_gds(cells, tmp_path, kind):
    path = tmp_path / "bad.gds"
    if kind == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif kind == "truncated":
        data = cells["tpti_1"]["gds"].read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif kind == "empty":
        path.write_bytes(b"")
    with pytest.raises(RuntimeError):
        lef.abstract(path, "tpti_1", cdl_of("tpti_1"))


def test_input_that_reaches_nothing_fails(cells):
    text = cdl_of("tdff2_1").replace(" D0 VNB ", " floating VNB ").replace(" D0 VPB ", " floating VPB ")
    assert text != cdl_of("tdff2_1")
    with pytest.raises(ValueError, match="D0 reaches no gate or diffusion"):
        lef.abstract(cells["tdff2_1"]["gds"], "tdff2_1", text)


@pytest.mark.parametrize("cdl", ["", "tnti_1"])
def test_cdl_without_the_cell(cells, cdl):
    text = cdl_of(cdl) if cdl else ""
    with pytest.raises(ValueError):
        lef.abstract(cells["tpti_1"]["gds"], "tpti_1", text)


# LIBRARY LEF


def write_cell_lefs(cells, folder):
    paths = []
    for name in CELL_NAMES:
        path = folder / f"{name}.lef"
        path.write_text(lef.HEADER + cells[name]["text"] + "END LIBRARY\n")
        paths.append(path)
    return paths


def test_combine_keeps_every_macro_once(cells, tmp_path):
    out = tmp_path / "tritbank.lef"
    lef.combine(write_cell_lefs(cells, tmp_path), out)
    text = out.read_text()
    assert [line.split()[1] for line in text.splitlines() if line.startswith("MACRO ")] == CELL_NAMES
    assert text.count("END LIBRARY") == 1 and text.rstrip().endswith("END LIBRARY")


@pytest.mark.parametrize("kind", ["header only", "no end", "tech lef"])
def test_combine_refuses_a_file_that_is_not_a_cell_lef(cells, tmp_path, kind):
    paths = write_cell_lefs(cells, tmp_path)
    bad = tmp_path / "bad.lef"
    if kind == "header only":
        bad.write_text(lef.HEADER + "END LIBRARY\n")
    elif kind == "no end":
        bad.write_text(paths[0].read_text().replace("END LIBRARY", ""))
    else:
        bad.write_text(lef.HEADER + "SITE unithd\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n")
    with pytest.raises(ValueError, match="not a cell LEF"):
        lef.combine([*paths, bad], tmp_path / "tritbank.lef")
    assert not (tmp_path / "tritbank.lef").exists()
