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
