import importlib.util
import subprocess
from pathlib import Path

import gdstk
import pytest

from tritbank import deck
from tritbank.deck import DeckError, Violation
from tritbank.rules import GRID, LAYERS

CASES = Path(__file__).parent / "cases"


def tsti_case():
    spec = importlib.util.spec_from_file_location("tsti_hvtp4", CASES / "tsti_hvtp4.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_gds(path, tops=("small",)):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in tops:
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1, 1), layer=66, datatype=20))
    library.write_gds(str(path))
    return path


def fake_klayout(tmp_path, code):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "klayout"
    tool.write_text(f"#!/bin/sh\nexit {code}\n")
    tool.chmod(0o755)
    return folder


# LAYER MAP


def test_layer_map_follows_the_rule_table():
    seen = set()
    for line in deck.LAYER_MAP.read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        name, number, datatype = fields
        assert LAYERS[name] == (int(number), int(datatype)), name
        seen.add(name)
    assert {"diff", "poly", "nwell", "hvtp", "lvtn", "npc", "nsdm", "psdm", "licon1", "tap"} <= seen


# TSTI_1 HVTP.4 CASE


@pytest.mark.slow
def test_tsti_hvtp4_case_is_flagged(tmp_path, capsys):
    case = tsti_case()
    layouts = []
    for name, shift in (("drawn", 0), ("moved", GRID)):
        (tmp_path / name).mkdir()
        layouts.append(tmp_path / name / "tsti_1.gds")
        case.draw(layouts[-1], shift=shift)

    code = deck.main([str(path) for path in layouts] + ["--out-dir", str(tmp_path / "out")])
    output = capsys.readouterr().out
    assert code == 1
    assert "drawn/tsti_1.gds: clean" in output
    assert "moved/tsti_1.gds: 1 error (hvtp.4 1)" in output
    assert output.rstrip().endswith("deck: 1 of 2 layouts clean")
    moved = deck.read_report(tmp_path / "out" / "moved-tsti_1.lyrdb", "tsti_1")
    assert [violation.rule for violation in moved] == ["hvtp.4"]


def test_case_moves_the_window_edge_by_one_step(tmp_path):
    case = tsti_case()
    edges = {}
    for name, shift in (("moved", GRID), ("drawn", 0)):
        case.draw(tmp_path / f"{name}.gds", shift=shift)
        cell = gdstk.read_gds(str(tmp_path / f"{name}.gds")).top_level()[0]
        hvtp = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["hvtp"]]
        edges[name] = sorted(round(box[1][0], 3) for box in hvtp)
    assert [round(b - a, 3) for a, b in zip(edges["drawn"], edges["moved"])].count(GRID) == 1


# FILES THE DECK NEEDS


def test_missing_gds_fails(tmp_path, capsys):
    assert deck.main([str(tmp_path / "none.gds"), "--out-dir", str(tmp_path / "out")]) == 1
    assert "none.gds: cannot run: layout" in capsys.readouterr().out


@pytest.mark.parametrize("option, message", [("--layers", "layer map"), ("--deck", "deck")])
def test_missing_deck_file_fails(tmp_path, capsys, option, message):
    gds = small_gds(tmp_path / "small.gds")
    code = deck.main([str(gds), option, str(tmp_path / "none"), "--out-dir", str(tmp_path / "out")])
    assert code == 1
    assert f"cannot run: {message} {tmp_path / 'none'} not found" in capsys.readouterr().out


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(DeckError, match="cannot be read"):
        deck.top_cell(path)


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(DeckError, match="2 top cells"):
        deck.top_cell(small_gds(tmp_path / "two.gds", tops=("one", "two")))


def test_reports_with_one_name_fail(tmp_path, capsys):
    for folder in ("a", "b"):
        (tmp_path / folder / "same").mkdir(parents=True)
    first = small_gds(tmp_path / "a" / "same" / "cell.gds")
    second = small_gds(tmp_path / "b" / "same" / "cell.gds")
    assert deck.main([str(first), str(second), "--out-dir", str(tmp_path / "out")]) == 1
    assert "share the report same-cell" in capsys.readouterr().err


@pytest.mark.slow
@pytest.mark.parametrize("layers", ["none", "no-hvtp", "garbled"])
def test_deck_stops_without_its_layers(tmp_path, layers):
    # The deck is run as by hand, so that its own checks are tested and not the runner's.
    gds = small_gds(tmp_path / "small.gds")
    report = tmp_path / "small.lyrdb"
    layer_map = tmp_path / "layers.map"
    lines = deck.LAYER_MAP.read_text().splitlines()
    if layers == "no-hvtp":
        layer_map.write_text("\n".join(line for line in lines if not line.startswith("hvtp")) + "\n")
    elif layers == "garbled":
        layer_map.write_text("\n".join(lines + ["hvtp 78"]) + "\n")
    result = subprocess.run(deck.command(gds, report, "small", layer_map=layer_map), capture_output=True, text=True,
                            timeout=deck.TOOL_TIMEOUT)
    assert result.returncode != 0
    assert "tritbank deck:" in result.stdout + result.stderr
    assert not report.exists()


# TOOL


def test_missing_klayout_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(DeckError, match="cannot start klayout"):
        deck.run(small_gds(tmp_path / "small.gds"), tmp_path / "small.lyrdb")


def test_crashed_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_klayout(tmp_path, 139)))
    with pytest.raises(DeckError, match="KLayout exited with code 139"):
        deck.run(small_gds(tmp_path / "small.gds"), tmp_path / "small.lyrdb")


def test_silent_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_klayout(tmp_path, 0)))
    with pytest.raises(DeckError, match="report unreadable"):
        deck.run(small_gds(tmp_path / "small.gds"), tmp_path / "small.lyrdb")


# REPORT

CATEGORIES = "".join(f"  <category><name>{rule}</name></category>\n" for rule in deck.RULES)
GOOD = f"""<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>tsti_1</top-cell>
 <categories>
{CATEGORIES} </categories>
 <cells>
  <cell><name>tsti_1</name><variant/><references/></cell>
 </cells>
 <items>
  <item><category>'hvtp.4'</category><cell>tsti_1</cell>
   <values><value>edge-pair: (0.385,2.077;0.385,1.443)/(0.56,1.485;0.56,2.035)</value></values>
  </item>
  <item><category>'npc.4'</category><cell>tsti_1</cell>
   <values><value>polygon: (0.5,0.5;0.5,0.6;0.6,0.6;0.6,0.5)</value></values>
  </item>
 </items>
</report-database>
"""


def test_report_is_read(tmp_path):
    path = tmp_path / "good.lyrdb"
    path.write_text(GOOD)
    assert deck.read_report(path, "tsti_1") == [
        Violation("hvtp.4", (385, 1443, 560, 2077)),
        Violation("npc.4", (500, 500, 600, 600)),
    ]


@pytest.mark.parametrize(
    "old, new",
    [
        ("</report-database>", ""),
        ("<top-cell>tsti_1", "<top-cell>tpti_1"),
        ("<category><name>lvtn.10</name></category>", ""),
        ("<category><name>lvtn.10</name></category>", "<category><name>lvtn.10</name></category><category><name>poly.4</name></category>"),
        ("<category>'npc.4'</category>", "<category>'poly.4'</category>"),
        ("<cell>tsti_1</cell>\n   <values><value>polygon", "<cell>other</cell>\n   <values><value>polygon"),
        ("edge-pair: (0.385", "text: ('hvtp'"),
        ("polygon: (0.5,0.5;0.5,0.6;0.6,0.6;0.6,0.5)", "polygon: ()"),
        ("<values><value>polygon: (0.5,0.5;0.5,0.6;0.6,0.6;0.6,0.5)</value></values>", "<values/>"),
    ],
    ids=["truncated", "top-cell", "rule-missing", "rule-extra", "item-rule", "item-cell", "value-kind", "no-points",
         "no-values"],
)
def test_garbled_report_fails(tmp_path, old, new):
    assert old in GOOD
    path = tmp_path / "garbled.lyrdb"
    path.write_text(GOOD.replace(old, new))
    with pytest.raises(DeckError):
        deck.read_report(path, "tsti_1")


def test_missing_report_fails(tmp_path):
    with pytest.raises(DeckError, match="unreadable"):
        deck.read_report(tmp_path / "none.lyrdb", "tsti_1")
