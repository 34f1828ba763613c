import os
from pathlib import Path

import pytest

from tritbank import deck as own_deck
from tritbank import ruletest
from tritbank.rules import MARKERS, RULES
from tritbank.ruletest import RuleTestError, Structure, Violation

MISSES = Path(__file__).parent / "cases" / "rule_misses.txt"


class NotFlagged(AssertionError):
    pass


def rule_cases():
    misses = ruletest.read_misses(MISSES)
    for entry in ruletest.entries():
        for deck in ruletest.DECKS:
            if deck == ruletest.OWN_DECK and entry not in own_deck.RULES:
                continue
            marks = []
            if (deck, entry) in misses:
                # Only a missing flag is expected. A dirty minimum still fails.
                marks.append(pytest.mark.xfail(raises=NotFlagged, strict=True, reason=misses[(deck, entry)]))
            yield pytest.param(deck, entry, marks=marks, id=f"{deck}-{entry}")


@pytest.fixture(scope="session")
def drc_results():
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    _, results = ruletest.run(ruletest.PROJECT / "build" / "ruletest" / worker)
    return results


# RULE ENTRIES


@pytest.mark.slow
@pytest.mark.parametrize("deck, entry", list(rule_cases()))
def test_rule(drc_results, deck, entry):
    clean, flagged = ruletest.outcome(drc_results, deck, entry)
    assert not clean, f"{deck} flags {entry} at its value: {[(v.rule, v.box) for v in clean]}"
    if not flagged:
        raise NotFlagged(f"{deck} does not flag {entry} one grid step under its value")


@pytest.mark.slow
@pytest.mark.parametrize("entry", list(ruletest.entries()))
def test_own_deck_is_clean_at_every_minimum(drc_results, entry):
    # Our deck must not flag a structure that meets the rule table, whichever rule the structure is drawn for.
    clean, _ = ruletest.outcome(drc_results, ruletest.OWN_DECK, entry)
    assert not clean, f"our deck flags {entry} at its value: {[(v.rule, v.box) for v in clean]}"


def test_own_deck_covers_every_entry_both_kit_decks_miss():
    misses = ruletest.read_misses(MISSES)
    both = {entry for entry in ruletest.entries() if all((deck, entry) in misses for deck in ruletest.KIT_DECKS)}
    assert both - set(own_deck.RULES) == set()
    assert set(own_deck.RULES) <= set(ruletest.entries())


def test_standardc_marker_has_no_rule():
    # The kit has no width or spacing rule for areaid.standardc. The template draws it as the cell rectangle.
    assert "areaid.standardc" in MARKERS
    assert not [rule for rule in RULES if "areaid.standardc" in (rule.layer, rule.other)]


# STRUCTURES


def test_every_entry_has_a_structure():
    assert set(ruletest.entries()) == set(ruletest.BUILDERS)


def test_off_grid_edge_is_refused():
    sketch = ruletest.Sketch("offgrid")
    with pytest.raises(RuleTestError, match="off the grid"):
        sketch.box("met1", 0, 0, 142, 1000)


@pytest.mark.parametrize("name", ["li.6", "m1.6"])
def test_area_rectangles_straddle_the_limit(name):
    rule = next(r for r in RULES if r.name == name)
    side = ruletest.nm(next(r.value for r in RULES if r.layer == rule.layer and r.kind == "width"))
    target = round(rule.value * 1e6)
    at_limit = ruletest.area_size(rule, under=False)
    under = ruletest.area_size(rule, under=True)
    assert min(at_limit + under) >= side
    assert at_limit[0] * at_limit[1] >= target > under[0] * under[1]


def test_structure_map(tmp_path):
    structures = ruletest.build_layout(tmp_path / "map.gds")
    assert len(structures) == 2 * len(ruletest.entries())
    ruletest.write_map(structures, tmp_path / "map.json")
    assert "rt_li_6_under" in (tmp_path / "map.json").read_text()


# MAPPING

PAIR = {
    "a": Structure("a", "m1.1", "min", (0, 0), (0, 0, 2000, 2000)),
    "b": Structure("b", "m1.1", "under", (10000, 0), (10000, 0, 12000, 2000)),
}


def test_violation_at_the_halo_edge_is_kept():
    found = ruletest.assign(
        [Violation("x", (-1000, 0, 100, 100)), Violation("y", (12900, 0, 13000, 3000))], PAIR
    )
    assert [v.rule for v in found["a"]] == ["x"]
    assert [v.rule for v in found["b"]] == ["y"]


@pytest.mark.parametrize("box", [(-1005, 0, 100, 100), (12900, 0, 13005, 100), (5000, 0, 5100, 100)])
def test_violation_outside_every_structure_fails(box):
    with pytest.raises(RuleTestError, match="outside every structure"):
        ruletest.assign([Violation("x", box)], PAIR)


def test_missing_structure_result_fails():
    with pytest.raises(RuleTestError, match="no result"):
        ruletest.outcome({"magic": {"rt_m1_1_min": []}}, "magic", "m1.1")


def test_magic_cell_missing_fails():
    with pytest.raises(RuleTestError, match="missing"):
        ruletest.magic_results({"a": []}, PAIR)


# MAGIC REPORT

MAGIC_GOOD = "style\tdrc(full)\ncell\ta\ncell\tb\nerror\tb\t0.1 0.2 0.3 0.4\tMetal1 width < 0.14um (met1.1)\nend\t2\n"


def test_magic_report_is_read(tmp_path):
    path = tmp_path / "magic.txt"
    path.write_text(MAGIC_GOOD)
    cells = ruletest.parse_magic(path)
    assert cells["a"] == []
    assert cells["b"] == [Violation("Metal1 width < 0.14um (met1.1)", (100, 200, 300, 400))]
    found = ruletest.magic_results(cells, PAIR)
    assert found["b"][0].box == (10100, 200, 10300, 400)


@pytest.mark.parametrize(
    "text",
    [
        "",
        MAGIC_GOOD.replace("drc(full)", "drc(fast)"),
        MAGIC_GOOD.replace("end\t2\n", ""),
        MAGIC_GOOD.replace("end\t2", "end\t3"),
        MAGIC_GOOD.replace("0.1 0.2 0.3 0.4", "0.1 0.2 0.3"),
        MAGIC_GOOD.replace("0.1 0.2 0.3 0.4", "0.3 0.2 0.1 0.4"),
        MAGIC_GOOD.replace("0.1 0.2", "0.1 x"),
        MAGIC_GOOD.replace("error\tb", "error\tc"),
        MAGIC_GOOD.replace("cell\tb\n", "cell\tb\nDRC done\n"),
    ],
    ids=["empty", "style", "no-end", "count", "short-box", "inverted-box", "number", "cell", "stray-line"],
)
def test_garbled_magic_report_fails(tmp_path, text):
    path = tmp_path / "magic.txt"
    path.write_text(text)
    with pytest.raises(RuleTestError):
        ruletest.parse_magic(path)


def test_missing_magic_report_fails(tmp_path):
    with pytest.raises(RuleTestError, match="unreadable"):
        ruletest.parse_magic(tmp_path / "magic.txt")


# KLAYOUT REPORT

KLAYOUT_GOOD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>RULETEST</top-cell>
 <categories>
  <category><name>nwell.1</name></category>
  <category><name>li.1</name></category>
 </categories>
 <cells>
  <cell><name>RULETEST</name><variant/><references/></cell>
  <cell><name>b</name><variant/>
   <references><ref><parent>RULETEST</parent><trans>r0 *1 10,0</trans></ref></references>
  </cell>
 </cells>
 <items>
  <item><category>'li.1'</category><cell>b</cell>
   <values><value>edge-pair: (1.3,0;1.3,1)|(1.465,1;1.465,0)</value></values>
  </item>
  <item><category>'nwell.1'</category><cell>RULETEST</cell>
   <values><value>polygon: (0.5,0.5;0.5,0.6;0.6,0.6;0.6,0.5)</value></values>
  </item>
 </items>
</report-database>
"""


def test_klayout_report_is_read(tmp_path):
    path = tmp_path / "klayout.lyrdb"
    path.write_text(KLAYOUT_GOOD)
    violations = ruletest.parse_klayout(path)
    assert violations == [Violation("li.1", (11300, 0, 11465, 1000)), Violation("nwell.1", (500, 500, 600, 600))]
    found = ruletest.assign(violations, PAIR)
    assert [v.rule for v in found["a"]] == ["nwell.1"]
    assert [v.rule for v in found["b"]] == ["li.1"]


@pytest.mark.parametrize(
    "old, new",
    [
        ("</report-database>", ""),
        ("<top-cell>RULETEST", "<top-cell>OTHER"),
        ("<category><name>li.1</name></category>", ""),
        ("<cell>b</cell>", "<cell>c</cell>"),
        ("r0 *1 10,0", "r90 *1 10,0"),
        ("edge-pair: (1.3,0;1.3,1)", "text: ('li1'"),
        ("polygon: (0.5,0.5;0.5,0.6;0.6,0.6;0.6,0.5)", "polygon: ()"),
    ],
    ids=["truncated", "top-cell", "beol-off", "cell", "rotated", "value-kind", "no-points"],
)
def test_garbled_klayout_report_fails(tmp_path, old, new):
    assert old in KLAYOUT_GOOD
    path = tmp_path / "klayout.lyrdb"
    path.write_text(KLAYOUT_GOOD.replace(old, new))
    with pytest.raises(RuleTestError):
        ruletest.parse_klayout(path)


# TOOLS


def test_unknown_kit_fails():
    with pytest.raises(RuleTestError, match="nokit"):
        ruletest.kit_files(os.environ.get("PDK_ROOT", "/opt/pdk"), kit="nokit")


def fake_tools(tmp_path, magic_code, klayout_code):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, code in (("magic", magic_code), ("klayout", klayout_code)):
        tool = folder / name
        tool.write_text(f"#!/bin/sh\nexit {code}\n")
        tool.chmod(0o755)
    return folder


def test_missing_tool_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RuleTestError, match="cannot start magic"):
        ruletest.run(tmp_path / "run")


def test_crashed_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_tools(tmp_path, 0, 139)))
    with pytest.raises(RuleTestError, match="KLayout exited with code 139"):
        ruletest.run(tmp_path / "run")


def test_silent_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_tools(tmp_path, 0, 0)))
    with pytest.raises(RuleTestError, match="Magic report unreadable"):
        ruletest.run(tmp_path / "run")


# MISS LIST


@pytest.mark.parametrize(
    "line, message",
    [
        ("magic nokit.1 no such rule", "unknown entry"),
        ("nodeck m1.1 no such deck", "unknown deck"),
        ("magic m1.1", "needs a deck"),
        ("magic npc.1 first\nmagic npc.1 second", "twice"),
        ("tritbank hvtp.4 not flagged", "must flag every entry"),
    ],
    ids=["entry", "deck", "reason", "twice", "own-deck"],
)
def test_bad_miss_list_fails(tmp_path, line, message):
    path = tmp_path / "misses.txt"
    path.write_text(f"# header\n{line}\n")
    with pytest.raises(RuleTestError, match=message):
        ruletest.read_misses(path)
