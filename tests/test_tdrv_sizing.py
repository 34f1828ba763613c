from pathlib import Path

import numpy as np
import pytest

from tritbank.tdrv_sizing import (ENTRY_LIMIT, HVT, LEVEL_LIMIT, MAX_TRANSITION, PAIRS, Design, crossing, edge_figures,
                                  entry, misses, parse_op, ranked, schematic)

ROOT = Path(__file__).resolve().parents[1]
CHOSEN = Design(HVT, 4, 3, 1, 1.0, 0.42, 0.15)  # first of the study in doc/tdrv_sizing.md
VDD = 1.6
TIME = np.linspace(0, 20e-9, 2001)


def settling(start, tau, at=1e-9):
    """Y leaving a rail for VMID at `at` with time constant tau."""
    wave = np.full_like(TIME, start)
    later = TIME >= at
    wave[later] = VDD / 2 + (start - VDD / 2) * np.exp(-(TIME[later] - at) / tau)
    return wave


# MEASUREMENTS

@pytest.mark.parametrize("start", [VDD, 0.0])
def test_entry_of_an_exponential_matches_the_hand_figure(start):
    tau = 1e-9
    expected = tau * np.log(0.5 / LEVEL_LIMIT)  # from half of VDD away to a tenth
    assert entry(TIME, settling(start, tau), VDD, 1e-9) == pytest.approx(expected, rel=2e-3)


def test_wave_that_never_enters_the_band_has_no_entry():
    assert entry(TIME, settling(VDD, 50e-9), VDD, 1e-9) is None


def test_wave_that_passes_through_and_leaves_has_no_entry():
    wave = np.where(TIME < 5e-9, settling(VDD, 1e-9), 0.0)
    assert entry(TIME, wave, VDD, 1e-9) is None


def test_wave_already_in_the_band_enters_at_once():
    assert entry(TIME, np.full_like(TIME, VDD / 2 + 0.05), VDD, 1e-9) == 0.0


@pytest.mark.parametrize("wave", [np.full(5, 0.8), np.array([0.0, np.nan] * 1000 + [0.0])])
def test_garbled_wave_fails(wave):
    with pytest.raises(ValueError):
        crossing(TIME, wave, 0.5, 0.0)


def test_rail_edge_of_a_ramp():
    wave = np.clip((TIME - 1e-9) / 1e-9, 0, 1) * VDD
    delay, transition = edge_figures(TIME, wave, VDD, 1e-9, True)
    assert delay == pytest.approx(0.5e-9, rel=1e-3) and transition == pytest.approx(0.6e-9, rel=1e-3)
    assert edge_figures(TIME, np.zeros_like(TIME), VDD, 1e-9, True) == (None, None)


def test_operating_points_must_all_be_read():
    lines = [f"OP 0 {pair} 0.9 -1e-12 2e-13" for pair in PAIRS]
    found = parse_op("\n".join(lines), 1)
    assert found[0, "zero"] == (0.9, 1e-12, -2e-13)
    with pytest.raises(ValueError, match="missing"):
        parse_op("\n".join(lines[:-1]), 1)
    with pytest.raises(ValueError, match="unreadable"):
        parse_op("\n".join(lines[:-1] + ["OP 0 illegal 0.9 1e-12x 2e-13"]), 1)


# SELECTION

def figures(**changed):
    base = {f"{pair}_level": {"minus": 0.0, "zero": 0.5, "plus": 1.0, "illegal": 0.5}[pair] for pair in PAIRS}
    base |= {f"{pair}_power": 1e-12 for pair in PAIRS}
    base |= {"swing_plus_error": 0.0, "swing_minus_error": 0.0, "entry_plus": 2e-9, "entry_minus": 1e-9}
    base |= {name: 0.5e-9 for name in ("rise_transition", "fall_transition", "rise_q_transition", "fall_q_transition")}
    return base | changed


def candidate(design, **changed):
    return {"design": design, "corners": {"tt": figures(), "ss": figures(**changed)}}


def test_limits_hold_at_their_value_and_fail_just_past():
    assert misses(figures(entry_plus=ENTRY_LIMIT, zero_level=0.5 + LEVEL_LIMIT, rise_q_transition=MAX_TRANSITION), "ss") == []
    assert len(misses(figures(entry_plus=ENTRY_LIMIT * 1.0001), "ss")) == 1
    assert len(misses(figures(zero_level=0.5 + LEVEL_LIMIT + 1e-4), "ss")) == 1
    assert len(misses(figures(rise_q_transition=MAX_TRANSITION * 1.0001), "ss")) == 1
    assert len(misses(figures(entry_minus=None), "ss")) == 1
    assert misses(figures(entry_minus=None), "tt") == []


def test_least_leakage_wins_in_both_orders():
    lean = candidate(CHOSEN, plus_power=2e-12)
    hungry = candidate(Design(HVT, 4, 3, 2, 1.0, 0.42, 0.15), plus_power=3e-12)
    assert ranked([lean, hungry])[0] is lean and ranked([hungry, lean])[0] is lean


def test_design_just_past_the_entry_limit_is_never_picked():
    slow = candidate(CHOSEN, entry_plus=ENTRY_LIMIT * 1.001, plus_power=1e-13)
    fast = candidate(Design(HVT, 4, 3, 2, 1.0, 0.42, 0.15))
    assert ranked([slow, fast]) == [fast] and ranked([fast, slow]) == [fast]


def test_an_hvt_pull_up_goes_before_a_leaner_one_of_another_flavour():
    other = candidate(Design("pfet_01v8", 3, 3, 1, 1.0, 0.42, 0.15), plus_power=1e-13)
    hvt = candidate(CHOSEN)
    assert ranked([other, hvt])[0] is hvt and ranked([hvt, other])[0] is hvt


def test_nothing_to_rank_fails():
    with pytest.raises(ValueError):
        ranked([])


# SCHEMATIC

def cards(text):
    found = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("M"):
            continue
        name, drain, gate, source, body, model, *rest = words
        values = dict(word.lower().split("=") for word in rest)
        found.add((name, drain, gate, source, body, model, int(values["m"]), float(values["w"]), float(values["l"])))
    return found


def test_the_schematic_is_the_chosen_design():
    written = cards((ROOT / "cells/tdrv/tdrv_1.cdl").read_text())
    assert written == cards("\n".join(schematic(CHOSEN)))
    assert len(written) == 12
