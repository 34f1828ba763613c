import tomllib
from pathlib import Path

import pytest

from tritbank import sti_sweep
from tritbank.sti_sweep import Design, check, levels, parse, ranked, score, skew_error, skew_ranked, slack

DESIGN = Design(("pfet_01v8", 0.55, 0.15), (0.55, 0.6), 1.5)
HVT = Design(("pfet_01v8_hvt", 1.0, 0.15), (0.42, 3.0), 3.0, fingers=2)
SKEW = "slow_nfet_fast_pfet_100C_1v60"


def entry(high=0.97, mid=0.0, low=0.05, current=1e-6, design=DESIGN, skew_mid=None):
    figures = {"high": high, "mid": mid, "low": low, "current": current}
    corners = {"tt": dict(figures), "ss": dict(figures)}
    if skew_mid is not None:
        corners[SKEW] = dict(figures, mid=skew_mid)
    return {"design": design, "corners": corners}


# LIMITS
def test_slack_at_each_limit_is_zero():
    assert slack({"high": 0.9, "mid": 0.0, "low": 0.0}) == pytest.approx(0.0)
    assert slack({"high": 1.0, "mid": 0.1, "low": 0.0}) == pytest.approx(0.0)
    assert slack({"high": 1.0, "mid": -0.1, "low": 0.0}) == pytest.approx(0.0)
    assert slack({"high": 1.0, "mid": 0.0, "low": 0.1}) == pytest.approx(0.0)


@pytest.mark.parametrize("figures", [
    {"high": 0.899, "mid": 0.0, "low": 0.0},
    {"high": 1.0, "mid": 0.101, "low": 0.0},
    {"high": 1.0, "mid": -0.101, "low": 0.0},
    {"high": 1.0, "mid": 0.0, "low": 0.101},
])
def test_just_past_a_limit_is_negative(figures):
    assert slack(figures) < 0


def test_levels_are_shares_of_vdd():
    figures = levels(1.71, 0.99, 0.09, 1.8)
    assert figures == pytest.approx({"high": 0.95, "mid": 0.05, "low": 0.05})


def test_score_takes_the_worse_signed_off_corner():
    one = entry()
    one["corners"]["ss"]["mid"] = 0.08
    assert score(one) == pytest.approx(0.02)


# RANKING
def test_ranking_is_the_same_in_both_orders():
    better = entry(mid=0.02, low=0.0, design=Design(("pfet_01v8", 0.65, 0.15), (0.55, 0.6), 1.5))
    worse = entry(mid=0.05, low=0.0)
    assert ranked([better, worse])[0] is better
    assert ranked([worse, better])[0] is better


def test_equal_slack_goes_to_the_smaller_current_in_both_orders():
    small = entry(current=2e-6, design=Design(("pfet_01v8", 0.65, 0.15), (0.55, 0.6), 2.0))
    large = entry(current=5e-6)
    assert ranked([small, large])[0] is small
    assert ranked([large, small])[0] is small


def test_nothing_to_rank_fails():
    with pytest.raises(ValueError):
        ranked([])


def test_skew_ranking_takes_the_smaller_skew_error_in_both_orders():
    small = entry(skew_mid=-0.12, current=5e-6, design=HVT)
    large = entry(skew_mid=0.2, current=1e-6)
    assert skew_error(small) == pytest.approx(0.12)
    assert skew_ranked([small, large])[0] is small
    assert skew_ranked([large, small])[0] is small


def test_equal_skew_error_goes_to_the_smaller_current_in_both_orders():
    small = entry(skew_mid=0.2, current=2e-6, design=HVT)
    large = entry(skew_mid=-0.2, current=5e-6)
    assert skew_ranked([small, large])[0] is small
    assert skew_ranked([large, small])[0] is small


def test_skew_ranking_leaves_out_a_miss_at_tt_or_ss():
    missed = entry(low=0.101, skew_mid=0.0, design=HVT)
    met = entry(skew_mid=0.3)
    assert skew_ranked([missed, met]) == [met]
    with pytest.raises(ValueError):
        skew_ranked([missed])


def test_entry_without_skew_points_fails():
    with pytest.raises(ValueError):
        skew_error(entry())
    with pytest.raises(ValueError):
        skew_ranked([entry()])


def test_report_marks_the_points_a_design_did_not_run():
    ran = entry(skew_mid=0.05, design=HVT)
    missed = entry(low=0.2)
    text = sti_sweep.report([ran, missed])
    assert "not run" in text
    assert SKEW in text


# SIZE LIMITS
def test_sizes_at_each_limit_pass():
    widest = Design(("pfet_01v8_hvt", 1.0, 0.15), (0.42, 3.0), 3.0, fingers=3)
    single = Design(("pfet_01v8_hvt", 0.42, 0.15), (0.42, 0.3), 3.0, fingers=1)
    assert check(widest) is widest
    assert check(single) is single


@pytest.mark.parametrize("design", [
    Design(("pfet_01v8_hvt", 1.01, 0.15), (0.42, 3.0), 3.0),
    Design(("pfet_01v8_hvt", 1.0, 0.15), (0.42, 3.01), 3.0),
    Design(("pfet_01v8_hvt", 1.0, 0.15), (0.42, 3.0), 3.0, fingers=4),
    Design(("pfet_01v8_hvt", 1.0, 0.15), (0.42, 3.0), 3.0, fingers=0),
    Design(("pfet_01v8_hvt", 1.0, 0.15), (0.42, 3.0), 3.0, fingers=2.5),
])
def test_just_past_a_size_limit_fails(design):
    with pytest.raises(ValueError):
        check(design)


def test_hvt_candidates_hold_the_limits():
    candidates = sti_sweep.hvt_designs()
    assert {design.pull_up[0] for design in candidates} == {"pfet_01v8_hvt"}
    assert {design.fingers for design in candidates} == {1, 2, 3}
    assert max(design.pull_down[1] for design in candidates) == pytest.approx(3.0)


# NGSPICE OUTPUT
def test_results_are_read_by_index():
    text = "D 0 1.75 6.4e-06\nD 1 0.76 2e-06\n"
    assert parse(text, 2) == {0: (1.75, 6.4e-06), 1: (0.76, 2e-06)}


@pytest.mark.parametrize("text", [
    "D 0 1.75 6.4e-06\n",
    "D 0 1.75 6.4e-06\nD 1 abc 2e-06\n",
    "D 0 1.75 6.4e-06\nD 1 0.76 2e-06\nError: unknown subckt\n",
    "",
])
def test_missing_or_garbled_results_fail(text):
    with pytest.raises(ValueError):
        parse(text, 2)


def test_level_blocks_are_read_by_name():
    text = "L low\nD 0 1.75 6.4e-06\nL mid\nD 0 0.86 2e-06\nL high\nD 0 0.12 1e-10\n"
    blocks = sti_sweep.parse_levels(text, 1)
    assert blocks == {"low": {0: (1.75, 6.4e-06)}, "mid": {0: (0.86, 2e-06)}, "high": {0: (0.12, 1e-10)}}


@pytest.mark.parametrize("text", [
    "L low\nD 0 1.75 6.4e-06\nL mid\nD 0 0.86 2e-06\n",
    "L low\nD 0 1.75 6.4e-06\nD 0 0.86 2e-06\nL high\nD 0 0.12 1e-10\n",
    "L low\nD 0 1.75 6.4e-06\nL mid\nD 0 0.86 2e-06\nL mid\nD 0 0.12 1e-10\n",
    "L low\nD 0 1.75 6.4e-06\nL mid\nL high\nD 0 0.12 1e-10\n",
    "Fatal: Dsub = -0.0586 is negative.\nL low\nD 0 1.75 6.4e-06\nL mid\nD 0 0.86 2e-06\nL high\nD 0 0.12 1e-10\n",
])
def test_missing_or_garbled_level_blocks_fail(text):
    with pytest.raises(ValueError):
        sti_sweep.parse_levels(text, 1)


def test_deck_runs_each_level_in_turn():
    text = sti_sweep.deck([DESIGN], "tt", ("low", "mid", "high"), "/models.lib")
    assert "Va a 0 0.0" in text
    assert text.index("alter Va dc=0.9") < text.index('echo "L mid"') < text.index("alter Va dc=1.8")
    assert text.count("\nop\n") == 3


def test_deck_holds_vmid_at_half_vdd():
    text = sti_sweep.deck([DESIGN], "ss", "mid", "/models.lib")
    assert "Vmid vmid 0 0.8" in text
    assert "Va a 0 0.8" in text
    assert "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5" in text


def test_deck_of_a_skew_point_takes_its_section_and_fingers():
    text = sti_sweep.deck([HVT], SKEW, "low", "/models.lib")
    assert ".lib /models.lib fs" in text
    assert ".temp 100" in text and "Vdd vdd 0 1.6" in text
    assert "sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2" in text


def test_skew_points_are_those_of_the_skew_configuration():
    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "skew.toml").read_text())
    expected = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"]) for corner in config["corner"]}
    skewed = {name: point for name, point in sti_sweep.CORNERS.items() if name not in sti_sweep.SIGNED_OFF}
    assert skewed == expected
