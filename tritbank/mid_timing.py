"""Entry into the mid bin and settling there, from transients of the mid_timing bench."""

import math
from dataclasses import dataclass

import numpy as np

from .levels import LevelsError

BAND_FRACTION = 0.1  # of VDD, half-width of the mid bin around VMID


class MidTimingError(LevelsError):
    pass


@dataclass(frozen=True)
class MidTime:
    name: str
    entry: float  # s from the edge until Y first lies in the mid bin
    settle: float  # s from the edge until Y stays in the mid bin to the end of the window


def _checked(time, y):
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MidTimingError("a transient needs at least two time points")
    if y.shape != time.shape:
        raise MidTimingError("the waveform and the time axis differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(y))):
        raise MidTimingError("the transient holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MidTimingError("time must increase strictly")
    return time, y


def _crossing(time, y, k, level):
    """Time where the segment from sample k to k + 1 meets level."""
    return float(time[k] + (level - y[k]) * (time[k + 1] - time[k]) / (y[k + 1] - y[k]))


def mid_time(name, time, y, edge, end, vdd, band_fraction=BAND_FRACTION):
    """Entry and settling times of Y into VMID +- band after an input edge at time edge, judged up to end."""
    time, y = _checked(time, y)
    if not (math.isfinite(edge) and math.isfinite(end) and time[0] <= edge < end <= time[-1]):
        raise MidTimingError(f"{name}: the window {edge!r} to {end!r} s is not inside the transient")
    vmid, band = vdd / 2, band_fraction * vdd
    window = np.flatnonzero((time >= edge) & (time <= end))
    if len(window) < 2:
        raise MidTimingError(f"{name}: fewer than two samples from the edge to the end of the window")
    inside = np.abs(y[window] - vmid) <= band
    if not inside.any():
        raise MidTimingError(f"{name}: Y never enters VMID +- {band:.4g} V after the edge")
    if not inside[-1]:
        raise MidTimingError(f"{name}: Y is outside VMID +- {band:.4g} V at the end of the window")

    # FIRST ENTRY
    first = int(np.argmax(inside))
    if first == 0:
        entry = edge
    else:
        k = window[first - 1]
        entry = _crossing(time, y, k, vmid + band if y[k] > vmid else vmid - band)

    # LAST ENTRY
    outside = np.flatnonzero(~inside)
    if not len(outside):
        settle = edge
    else:
        k = window[outside[-1]]
        settle = _crossing(time, y, k, vmid + band if y[k] > vmid else vmid - band)
    return MidTime(name, entry - edge, settle - edge)


def slowest(results):
    """The result with the longest settling time, then the longest entry; ties keep the first given."""
    if not results:
        raise MidTimingError("no result to pick the slowest from")
    best = results[0]
    for result in results[1:]:
        if (result.settle, result.entry) > (best.settle, best.entry):
            best = result
    return best


# HOLD PATH

TRITS = {"high": 1, "mid": 0, "low": -1}
CASES = ("high_to_mid", "low_to_mid", "mid_to_high", "mid_to_low", "high_to_low", "low_to_high")
LEVEL_FRACTION = 0.1  # of VDD, for a decoder output to count as at its rail at the end


def decoded(trit):
    """(P, N) of a trit: P unless +1, N only at -1."""
    return int(trit != 1), int(trit == -1)


def crossings(time, y, level, after):
    """Times after `after` where y crosses level, in order."""
    time, y = _checked(time, y)
    found = []
    for k in np.flatnonzero(time[:-1] >= after):
        if (y[k] - level) * (y[k + 1] - level) < 0 or (y[k + 1] == level and y[k] != level):
            found.append(_crossing(time, y, k, level))
    return found


def clock_edge(time, clock, after, vdd):
    """First crossing of VDD/2 by the clock after `after`."""
    found = crossings(time, clock, vdd / 2, after)
    if not found:
        raise MidTimingError(f"the clock does not cross {vdd / 2:.4g} V after {after * 1e9:.3f} ns")
    return found[0]


def hold_path(name, time, p_bit, n_bit, edge, vdd):
    """Time from the clock edge until every decoder output has crossed VDD/2 for the last time."""
    before, _, after = name.partition("_to_")
    if before not in TRITS or after not in TRITS or before == after:
        raise MidTimingError(f"{name} is no change of a stored trit")
    old, new = decoded(TRITS[before]), decoded(TRITS[after])
    last = edge
    for bit, wave, was, now in (("P", p_bit, old[0], new[0]), ("N", n_bit, old[1], new[1])):
        time, wave = _checked(time, wave)
        end = float(wave[-1])
        if abs(end - now * vdd) > LEVEL_FRACTION * vdd:
            raise MidTimingError(f"{name}: the decoded {bit} ends at {end:.4f} V, not at {now * vdd:g} V")
        # A bit that should stay but glitches across VDD/2 counts until it is back.
        found = crossings(time, wave, vdd / 2, edge)
        if was != now and not found:
            raise MidTimingError(f"{name}: the decoded {bit} never crosses {vdd / 2:.4g} V after the edge")
        if found:
            last = max(last, found[-1])
    return last - edge


# BENCH

EDGE = 1.102e-9  # s, halfway up the 0.204 ns input ramp of the two lone tdrv_1 instances from 1 ns
CLOCK_AFTER = 5e-9  # s, the measured clock edge is the first after this


def column(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise MidTimingError(f"the transient has no {name}") from None


def report(time, vectors, vdd):
    """Figure lines of the mid_timing bench."""
    end = float(np.asarray(time)[-1])
    lines = []

    # TDRV_1 FROM EACH RAIL
    found = [mid_time(f"tdrv_{rail}_to_mid", time, column(vectors, f"v(y_{rail})"), EDGE, end, vdd)
             for rail in ("high", "low")]
    for result in found:
        lines += [f"{result.name}_entry_ns = {result.entry * 1e9:.5f}",
                  f"{result.name}_settle_ns = {result.settle * 1e9:.5f}"]
    lines += [f"tdrv_mid_entry_ns = {max(result.entry for result in found) * 1e9:.5f}",
              f"tdrv_mid_settle_ns = {slowest(found).settle * 1e9:.5f}"]

    # HOLD PATH
    edge = clock_edge(time, column(vectors, "v(clk)"), CLOCK_AFTER, vdd)
    paths = {case: hold_path(case, time, column(vectors, f"v(p_{case})"), column(vectors, f"v(n_{case})"), edge, vdd)
             for case in CASES}
    lines += [f"hold_path_{case}_ns = {value * 1e9:.5f}" for case, value in paths.items()]
    lines.append(f"hold_path_ns = {max(paths.values()) * 1e9:.5f}")
    return "\n".join(lines) + "\n"
