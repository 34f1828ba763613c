"""Leakage budgets and fight-current windows of the decoders, stated from a run of the cell_leakage bench."""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tritbank.toml"
BENCH = "cell_leakage"
CORNERS = ("tt", "ss")
BUDGET_FACTOR = 1.5
BUDGET_DIGITS = 2
WINDOW_FACTORS = (0.85, 1.15)  # of the design figure
WINDOW_DIGITS = 3


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str  # the corner is appended
    figure: str
    unit: str
    about: str
    window: bool = False  # min and max around the figure, else a budget


ROWS = [
    Row("tpti_leakage_low", "tpti_low_pa", "pA", "VPWR current of tpti_1 awake with A at -1"),
    Row("tpti_sleep_low", "tpti_sleep_low_pa", "pA", "VPWR current of tpti_1 asleep with A at -1"),
    Row("tpti_sleep_high", "tpti_sleep_high_pa", "pA",
        "VPWR current of tpti_1 asleep with A at +1, where the always-on pfet would fight the pull-down"),
    Row("tpti_fight", "tpti_fight_ua", "uA",
        "VPWR current of tpti_1 awake with A at +1, the always-on pfet against the pull-down", window=True),
    Row("tnti_leakage_high", "tnti_high_pa", "pA", "VPWR current of tnti_1 awake with A at +1"),
    Row("tnti_sleep_high", "tnti_sleep_high_pa", "pA", "VPWR current of tnti_1 asleep with A at +1"),
    Row("tnti_sleep_low", "tnti_sleep_low_pa", "pA",
        "VPWR current of tnti_1 asleep with A at -1, where the always-on nfet would fight the pull-up"),
    Row("tnti_fight", "tnti_fight_ua", "uA",
        "VPWR current of tnti_1 awake with A at -1, the always-on nfet against the pull-up", window=True),
    Row("tsti_sleep_low", "tsti_sleep_low_pa", "pA", "VPWR current of tsti_1 asleep with A at -1"),
    Row("tsti_sleep_high", "tsti_sleep_high_pa", "pA", "VPWR current of tsti_1 asleep with A at +1"),
    Row("tsti_sleep_high_vmid", "tsti_sleep_high_vmid_pa", "pA",
        "current from VMID into Y of tsti_1 asleep with A at +1, through the gate that would fight the pull-down"),
    Row("tsti_fight_low", "tsti_fight_low_ua", "uA",
        "VPWR current of tsti_1 awake with A at -1, the gate to VMID against the pull-up", window=True),
    Row("tsti_fight_high", "tsti_fight_high_ua", "uA",
        "VMID current of tsti_1 awake with A at +1, the gate to VMID against the pull-down", window=True),
    Row("tdrv_low", "tdrv_low_pa", "pA", "VPWR current of tdrv_1 holding -1, (P, N) = (1, 1)"),
    Row("tdrv_low_vmid", "tdrv_low_vmid_pa", "pA", "size of the VMID current of tdrv_1 holding -1, (P, N) = (1, 1)"),
    Row("tdrv_mid", "tdrv_mid_pa", "pA", "VPWR current of tdrv_1 holding 0, (P, N) = (1, 0)"),
    Row("tdrv_mid_vmid", "tdrv_mid_vmid_pa", "pA", "size of the VMID current of tdrv_1 holding 0, (P, N) = (1, 0)"),
    Row("tdrv_high", "tdrv_high_pa", "pA", "VPWR current of tdrv_1 holding +1, (P, N) = (0, 0)"),
    Row("tdrv_high_vmid", "tdrv_high_vmid_pa", "pA", "size of the VMID current of tdrv_1 holding +1, (P, N) = (0, 0)"),
    Row("tdrv_illegal", "tdrv_illegal_pa", "pA", "VPWR current of tdrv_1 holding the illegal pair, (P, N) = (0, 1)"),
    Row("tdrv_illegal_vmid", "tdrv_illegal_vmid_pa", "pA", "size of the VMID current of tdrv_1 holding the illegal pair, (P, N) = (0, 1)"),
]
REASONS = {False: "the leakage budget is stated per corner", True: "the window is stated per corner"}


# ROUNDING

def _rounded(value, digits, rounding):
    if not (math.isfinite(value) and value > 0):
        raise LeakageError(f"cannot state a bound from {value}")
    number = Decimal(repr(float(value)))
    step = Decimal(1).scaleb(number.adjusted() - digits + 1)
    return float(number.quantize(step, rounding=rounding))


def budget(figure):
    """Largest current allowed for a design figure."""
    return _rounded(BUDGET_FACTOR * figure, BUDGET_DIGITS, ROUND_CEILING)


def window(figure):
    """(min, max) allowed for a design figure."""
    low, high = WINDOW_FACTORS
    return (_rounded(low * figure, WINDOW_DIGITS, ROUND_FLOOR), _rounded(high * figure, WINDOW_DIGITS, ROUND_CEILING))


def holds(bounds, value):
    low, high = bounds
    return math.isfinite(value) and low <= value <= high


# BENCH OUTPUT

def read_figures(text, corner, names):
    """{name: number} from the one 'cell_leakage CORNER: name=value, ...' line that signoff sim prints."""
    head = f"{BENCH} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise LeakageError(f"expected one line starting {head!r}, found {len(lines)}")
    found = {}
    for pair in lines[0][len(head):].split(","):
        name, equals, value = pair.strip().partition("=")
        if name not in names:
            continue
        if not equals:
            raise LeakageError(f"{corner}: {pair.strip()!r} has no value")
        if name in found:
            raise LeakageError(f"{corner}: {name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise LeakageError(f"{corner}: {name} = {value!r} is no number") from None
        if not math.isfinite(found[name]):
            raise LeakageError(f"{corner}: {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise LeakageError(f"{corner}: signoff printed no {', '.join(missing)}")
    return found


# SPEC ROWS

def spec_rows(figures):
    """[[spec]] rows of every ROWS entry at every corner, from {corner: {figure: value}}."""
    rows = []
    for row in ROWS:
        for corner in CORNERS:
            try:
                value = figures[corner][row.figure]
            except KeyError:
                raise LeakageError(f"no {row.figure} at {corner}") from None
            spec = {"name": f"{row.name}_{corner}", "figure": f"{BENCH}.{row.figure}"}
            if row.window:
                spec["min"], spec["max"] = window(value)
            else:
                spec["max"] = budget(value)
            spec |= {"unit": row.unit, "about": row.about, "corners": [corner], "reason": REASONS[row.window]}
            rows.append(spec)
    return rows


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    return f"{value:g}"


def toml_text(rows):
    blocks = ["[[spec]]\n" + "".join(f"{key} = {_toml_value(value)}\n" for key, value in row.items()) for row in rows]
    return "\n".join(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.leakage",
                                     description="Print the cell_leakage [[spec]] rows stated from one bench run.")
    parser.add_argument("--output", type=Path, help="saved output of signoff sim; the bench is run when absent")
    args = parser.parse_args(argv)
    try:
        if args.output:
            try:
                text = args.output.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise LeakageError(f"cannot read {args.output}: {error}") from None
        else:
            command = ["signoff", "sim", CONFIG, BENCH]
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            # signoff sim exits with 1 when a row is missed, which rows being restated often are. A run that
            # failed prints no figure line, and that fails below.
            if result.returncode not in (0, 1):
                raise LeakageError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr[-300:]}")
            text = result.stdout
        names = [row.figure for row in ROWS]
        rows = spec_rows({corner: read_figures(text, corner, names) for corner in CORNERS})
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(toml_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
