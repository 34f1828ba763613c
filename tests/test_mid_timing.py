import math

import numpy as np
import pytest

from tritbank.mid_timing import MidTime, MidTimingError, mid_time, slowest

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
