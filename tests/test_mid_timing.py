import math

import numpy as np
import pytest

from tritbank.mid_timing import (CASES, EDGE, TRITS, MidTime, MidTimingError, clock_edge, decoded, hold_path, mid_time, report,
                                slowest)

VDD = 1.8
NS = 1e-9


def rc_step(start, final, tau, edge=1 * NS, end=20 * NS, points=4001):
    """A first-order approach from start to final after the edge."""
    time = np.linspace(0, end, points)
    y = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, y


def entry_of_rc(start, final, tau):
    """Time for an RC step to reach the near edge of the mid bin."""
    edge = final + 0.1 * VDD if start > final else final - 0.1 * VDD
    return tau * math.log((start - final) / (edge - final))


# ENTRY AND SETTLING

def test_rc_step_into_the_bin():
    time, y = rc_step(VDD, VDD / 2, 1 * NS)
    found = mid_time("high_to_mid", time, y, 1 * NS, 20 * NS, VDD)
    assert found.entry == pytest.approx(entry_of_rc(VDD, VDD / 2, 1 * NS), rel=1e-3)
    assert found.settle == pytest.approx(found.entry)


def test_rising_step_from_the_low_rail():
    time, y = rc_step(0.0, VDD / 2, 2 * NS)
    found = mid_time("low_to_mid", time, y, 1 * NS, 20 * NS, VDD)
    assert found.entry == pytest.approx(2 * NS * math.log(0.9 / 0.18), rel=1e-3)


def test_overshoot_settles_at_the_last_entry():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 10]) * NS
    y = np.array([1.8, 1.8, 0.9, 0.6, 0.9, 0.9, 0.9, 0.9])  # out below the bin between 2 and 4 ns
    found = mid_time("dip", time, y, 1 * NS, 10 * NS, VDD)
    assert found.entry == pytest.approx(0.72 / 0.9 * NS)
    assert found.settle == pytest.approx((3 + 0.12 / 0.3) * NS - 1 * NS)


def test_already_inside_at_the_edge():
    time, y = rc_step(0.95, 0.9, 1 * NS)
    found = mid_time("inside", time, y, 1 * NS, 20 * NS, VDD)
    assert (found.entry, found.settle) == (0.0, 0.0)


def test_entry_just_past_a_limit_is_reported_past_it():
    limit = 2 * NS
    tau = limit / math.log(0.9 / 0.18) * 1.002
    time, y = rc_step(VDD, VDD / 2, tau, points=20001)
    found = mid_time("late", time, y, 1 * NS, 20 * NS, VDD)
    assert limit < found.entry < limit * 1.004


# WAVEFORMS THAT MUST FAIL

def test_never_entering_fails():
    time, y = rc_step(VDD, 1.2, 1 * NS)  # settles 0.3 V above VMID, outside the 0.18 V bin
    with pytest.raises(MidTimingError, match="never enters"):
        mid_time("stuck", time, y, 1 * NS, 20 * NS, VDD)


def test_leaving_the_bin_before_the_end_fails():
    time = np.array([0, 1, 2, 3, 4]) * NS
    y = np.array([1.8, 1.8, 0.9, 0.9, 1.8])
    with pytest.raises(MidTimingError, match="outside"):
        mid_time("leaves", time, y, 1 * NS, 4 * NS, VDD)


@pytest.mark.parametrize("time, y, message", [
    ([0.0], [0.9], "two time points"),
    ([0.0, 1e-9, 2e-9], [0.9, 0.9], "differ in length"),
    ([0.0, 1e-9, 2e-9], [0.9, float("nan"), 0.9], "non-finite"),
    ([0.0, 2e-9, 1e-9], [0.9, 0.9, 0.9], "increase strictly"),
    ([[0.0, 1e-9], [2e-9, 3e-9]], [[0.9, 0.9], [0.9, 0.9]], "two time points"),
])
def test_garbled_waveform_fails(time, y, message):
    with pytest.raises(MidTimingError, match=message):
        mid_time("garbled", time, y, 0.0, 1e-9, VDD)


@pytest.mark.parametrize("edge, end", [(-1 * NS, 5 * NS), (1 * NS, 30 * NS), (5 * NS, 5 * NS), (float("nan"), 5 * NS)])
def test_window_outside_the_transient_fails(edge, end):
    time, y = rc_step(VDD, VDD / 2, 1 * NS)
    with pytest.raises(MidTimingError, match="window"):
        mid_time("window", time, y, edge, end, VDD)


# THE SLOWEST OF SEVERAL

LIGHT = MidTime("light_load", 1.0 * NS, 1.2 * NS)
HEAVY = MidTime("heavy_load", 1.5 * NS, 1.7 * NS)


@pytest.mark.parametrize("results", [[LIGHT, HEAVY], [HEAVY, LIGHT]])
def test_slowest_load_in_either_order(results):
    assert slowest(results) is HEAVY


def test_slowest_settling_wins_over_a_later_entry():
    early_entry_late_settle = MidTime("ringing", 0.5 * NS, 3.0 * NS)
    assert slowest([HEAVY, early_entry_late_settle]) is early_entry_late_settle
    assert slowest([early_entry_late_settle, HEAVY]) is early_entry_late_settle


def test_slowest_of_nothing_fails():
    with pytest.raises(MidTimingError):
        slowest([])


# HOLD PATH

def ramp(time, start, end, at, width=0.2 * NS):
    return np.clip(start + (end - start) * (time - at) / width, min(start, end), max(start, end))


TIME = np.linspace(0, 16 * NS, 3201)
CLOCK = ramp(TIME, 0.0, VDD, 6 * NS)
EDGE_AT = 6.1 * NS


def test_clock_edge_after_the_storing_pulse():
    clock = ramp(TIME, 0.0, VDD, 1 * NS) - ramp(TIME, 0.0, VDD, 3 * NS) + ramp(TIME, 0.0, VDD, 6 * NS)
    assert clock_edge(TIME, clock, 5 * NS, VDD) == pytest.approx(EDGE_AT)


def test_clock_that_never_rises_fails():
    with pytest.raises(MidTimingError, match="does not cross"):
        clock_edge(TIME, np.zeros_like(TIME), 5 * NS, VDD)


def test_hold_path_takes_the_later_of_two_switching_bits():
    p_bit = ramp(TIME, 0.0, VDD, 7 * NS)  # +1 to -1: P and N rise
    n_bit = ramp(TIME, 0.0, VDD, 8 * NS)
    assert hold_path("high_to_low", TIME, p_bit, n_bit, EDGE_AT, VDD) == pytest.approx(2.0 * NS)
    assert hold_path("high_to_low", TIME, n_bit, p_bit, EDGE_AT, VDD) == pytest.approx(2.0 * NS)


def test_hold_path_ignores_a_bit_that_stays():
    p_bit = ramp(TIME, 0.0, VDD, 7 * NS)  # +1 to 0: P rises, N stays low
    n_bit = np.zeros_like(TIME) + 0.05
    assert hold_path("high_to_mid", TIME, p_bit, n_bit, EDGE_AT, VDD) == pytest.approx(1.0 * NS)


def test_hold_path_counts_a_glitch_of_a_bit_that_stays():
    p_bit = ramp(TIME, 0.0, VDD, 7 * NS)  # +1 to 0: P rises, N stays low but glitches up until 8.6 ns
    n_bit = ramp(TIME, 0.0, VDD, 7.5 * NS) - ramp(TIME, 0.0, VDD, 8.5 * NS)
    assert hold_path("high_to_mid", TIME, p_bit, n_bit, EDGE_AT, VDD) == pytest.approx(2.5 * NS)


def test_hold_path_counts_the_last_crossing_of_a_glitch():
    p_bit = ramp(TIME, 0.0, VDD, 7 * NS) - ramp(TIME, 0.0, VDD, 8 * NS) + ramp(TIME, 0.0, VDD, 9 * NS)
    assert hold_path("high_to_mid", TIME, p_bit, np.zeros_like(TIME), EDGE_AT, VDD) == pytest.approx(3.0 * NS)


def test_hold_path_past_a_limit_is_reported_past_it():
    p_bit = ramp(TIME, 0.0, VDD, EDGE_AT + 4.505 * NS - 0.1 * NS)
    found = hold_path("high_to_mid", TIME, p_bit, np.zeros_like(TIME), EDGE_AT, VDD)
    assert 4.5 * NS < found < 4.51 * NS


@pytest.mark.parametrize("name, p_bit, n_bit, message", [
    ("high_to_mid", np.full_like(TIME, VDD), np.zeros_like(TIME), "P never crosses"),  # high before the edge
    ("high_to_mid", ramp(TIME, 0.0, VDD, 7 * NS), np.full_like(TIME, VDD), "N ends at"),  # N should stay low
    ("mid_to_high", ramp(TIME, VDD, 0.9, 7 * NS), np.zeros_like(TIME), "P ends at"),  # stops halfway
])
def test_decoded_bits_that_miss_fail(name, p_bit, n_bit, message):
    with pytest.raises(MidTimingError, match=message):
        hold_path(name, TIME, p_bit, n_bit, EDGE_AT, VDD)


@pytest.mark.parametrize("name", ["high_to_high", "up_to_mid", "high-mid"])
def test_unknown_change_fails(name):
    with pytest.raises(MidTimingError, match="no change"):
        hold_path(name, TIME, CLOCK, CLOCK, EDGE_AT, VDD)


# WHOLE REPORT

def bench_vectors():
    vectors = {"v(clk)": ramp(TIME, 0.0, VDD, 1 * NS) - ramp(TIME, 0.0, VDD, 3 * NS) + ramp(TIME, 0.0, VDD, 6 * NS),
               "v(y_high)": VDD / 2 + VDD / 2 * np.exp(-np.clip(TIME - EDGE, 0, None) / NS),
               "v(y_low)": VDD / 2 - VDD / 2 * np.exp(-np.clip(TIME - EDGE, 0, None) / (2 * NS))}
    for case in CASES:
        before, _, after = case.partition("_to_")
        old, new = decoded(TRITS[before]), decoded(TRITS[after])
        for bit, was, now in (("p", old[0], new[0]), ("n", old[1], new[1])):
            vectors[f"v({bit}_{case})"] = ramp(TIME, was * VDD, now * VDD, 7 * NS)
    return vectors


def test_report_names_every_figure():
    lines = dict(line.split(" = ") for line in report(TIME, bench_vectors(), VDD).splitlines())
    assert float(lines["tdrv_mid_settle_ns"]) == pytest.approx(float(lines["tdrv_low_to_mid_settle_ns"]))
    assert float(lines["tdrv_low_to_mid_entry_ns"]) == pytest.approx(2 * math.log(5), rel=1e-2)
    assert float(lines["hold_path_ns"]) == pytest.approx(1.0, rel=1e-3)
    assert len(lines) == 6 + 7


def test_report_without_a_column_fails():
    vectors = bench_vectors()
    del vectors["v(n_mid_to_low)"]
    with pytest.raises(MidTimingError, match="no v\\(n_mid_to_low\\)"):
        report(TIME, vectors, VDD)
