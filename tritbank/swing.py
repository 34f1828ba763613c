"""Settling of a trit output after steps of its input, from a transient of the swing bench."""

from dataclasses import dataclass

import numpy as np

from .levels import LevelsError, read_vectors

BAND_FRACTION = 0.1  # of VDD, either side of the level Y must reach
SETTLE_NS = 10  # Y is judged from this long after a step until the next step
HOLD_FRACTION = 0.01  # of VDD, for A to count as sitting at a level
LEVELS = {"low": 0.0, "mid": 0.5, "high": 1.0}  # share of VDD


class SwingError(LevelsError):
    pass


@dataclass(frozen=True)
class Step:
    before: str
    after: str
    start: float  # s, last sample with A still at its old level
    time: float  # s, A halfway between the two levels

    @property
    def name(self):
        return f"{self.before}_to_{self.after}"


@dataclass(frozen=True)
class Settling:
    name: str
    target: float  # V
    error: float  # V, largest |Y - target| from SETTLE_NS after the step to the end of its window
    settle: float | None  # s from the step until Y stays in the band, None when it never does


def _level_at(volts, vdd):
    for name, share in LEVELS.items():
        if abs(volts - share * vdd) <= HOLD_FRACTION * vdd:
            return name
    return None


def _check_time(time, *columns):
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if time.ndim != 1 or len(time) < 2:
        raise SwingError("a transient needs at least two time points")
    if any(column.shape != time.shape for column in columns):
        raise SwingError("the waveforms and the time axis differ in length")
    if not all(np.all(np.isfinite(a)) for a in [time, *columns]):
        raise SwingError("the transient holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise SwingError("time must increase strictly")
    return time, columns


def steps(time, a, vdd):
    """Steps of an input that moves between the trit levels and holds each one."""
    time, (a,) = _check_time(time, a)
    current = _level_at(a[0], vdd)
    if current is None:
        raise SwingError(f"A starts at {a[0]:.4f} V, on no trit level")
    found = []
    last = 0
    for i in range(1, len(a)):
        level = _level_at(a[i], vdd)
        if level == current:
            last = i
        elif level is not None:
            half = (LEVELS[current] + LEVELS[level]) / 2 * vdd
            above = a[last:i + 1] >= half
            k = last + int(np.argmax(above != above[0])) - 1
            crossing = time[k] + (half - a[k]) * (time[k + 1] - time[k]) / (a[k + 1] - a[k])
            found.append(Step(current, level, float(time[last]), float(crossing)))
            current, last = level, i
    if _level_at(a[-1], vdd) is None:
        raise SwingError(f"A ends at {a[-1]:.4f} V, on no trit level")
    return found


def settling(time, y, step, end, vdd, settle_ns=SETTLE_NS):
    """Error and settling time of Y after one step, over the window from the step to end."""
    time, (y,) = _check_time(time, y)
    target = (1 - LEVELS[step.after]) * vdd
    band = BAND_FRACTION * vdd
    read = step.time + settle_ns * 1e-9
    if read > end:
        raise SwingError(f"{step.name} at {step.time * 1e9:.3f} ns: the window ends before Y is read at "
                         f"{read * 1e9:.3f} ns")

    # ERROR AFTER THE SETTLING TIME
    late = (time >= read) & (time <= end)
    error = max(abs(float(np.interp(read, time, y)) - target), float(np.max(np.abs(y[late] - target), initial=0)))

    # LAST ENTRY INTO THE BAND
    window = np.flatnonzero((time >= step.time) & (time <= end))
    outside = window[np.abs(y[window] - target) > band]
    if len(outside) and outside[-1] == window[-1]:
        settle = None
    elif not len(outside):
        settle = 0.0
    else:
        k = outside[-1]
        edge = target + band if y[k] > target else target - band
        entry = time[k] + (edge - y[k]) * (time[k + 1] - time[k]) / (y[k + 1] - y[k])
        settle = float(entry - step.time)
    return Settling(step.name, target, error, settle)


def analyse(time, inputs, outputs, vdd):
    """Settling after every step of every instance. inputs and outputs map an instance to A and Y."""
    if set(inputs) != set(outputs) or not inputs:
        raise SwingError(f"inputs {sorted(inputs)} and outputs {sorted(outputs)} do not pair up")
    results = {}
    for instance in sorted(inputs):
        found = steps(time, inputs[instance], vdd)
        if not found:
            raise SwingError(f"A of {instance} never steps")
        ends = [following.start for following in found[1:]] + [float(time[-1])]
        for step, end in zip(found, ends):
            if step.name in results:
                raise SwingError(f"the step {step.name} appears twice")
            results[step.name] = settling(time, outputs[instance], step, end, vdd)
    if not any(name.endswith("_to_mid") for name in results):
        raise SwingError("no step ends at the mid level")
    return list(results.values())


def analyse_cells(time, inputs, outputs, vdd):
    """{cell: settling results} of instances named CELL_NAME, each cell analysed on its own."""
    groups = {}
    for instance in inputs:
        cell, _, rest = instance.partition("_")
        if not (cell and rest):
            raise SwingError(f"instance {instance!r} is not named CELL_NAME")
        groups.setdefault(cell, []).append(instance)
    return {cell: analyse(time, {name: inputs[name] for name in names},
                          {name: outputs[name] for name in names if name in outputs}, vdd)
            for cell, names in sorted(groups.items())}


def read_bench(path):
    """(time, inputs, outputs) from the wrdata file of benches/swing.sp, columns v(a_NAME) and v(y_NAME)."""
    time, vectors = read_vectors(path)
    inputs, outputs = {}, {}
    for name, column in vectors.items():
        if name.startswith("v(a_") and name.endswith(")"):
            inputs[name[4:-1]] = column
        elif name.startswith("v(y_") and name.endswith(")"):
            outputs[name[4:-1]] = column
        else:
            raise SwingError(f"{path}: {name} is neither an input nor an output")
    return time, inputs, outputs


def report(results, vdd, prefix="tsti"):
    """Figure lines: errors as a share of VDD, settling times in ns, and the worst of the mid steps."""
    lines = []
    for result in results:
        lines.append(f"{prefix}_{result.name}_error_vdd = {result.error / vdd:.5f}")
        if result.settle is not None:
            lines.append(f"{prefix}_{result.name}_settle_ns = {result.settle * 1e9:.4f}")
    mid = [result for result in results if result.name.endswith("_to_mid")]
    lines.append(f"{prefix}_mid_error_vdd = {max(result.error for result in mid) / vdd:.5f}")
    if all(result.settle is not None for result in mid):
        lines.append(f"{prefix}_mid_settle_ns = {max(result.settle for result in mid) * 1e9:.4f}")
    return "\n".join(lines) + "\n"
