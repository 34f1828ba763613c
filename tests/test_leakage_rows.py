import math
import tomllib

import pytest

from tritbank import leakage
from tritbank.leakage import LeakageError, budget, holds, read_figures, spec_rows, window

ROOT = leakage.ROOT
NAMES = [row.figure for row in leakage.ROWS]
FAULT_RATIO = 1.23  # svt always-on pfet of tpti_1 over the design figure at tt, the least of the two corners


def figure_line(corner, scale=1.0, drop=None, extra=""):
    pairs = [f"{name}={(k + 1) * 0.37 * scale:.5g}" for k, name in enumerate(NAMES) if name != drop]
    return f"{leakage.BENCH} {corner}: " + ", ".join(pairs) + extra


def bench_output():
    return "\n".join([figure_line("tt"), "row tpti_fight_ss, missed: 1 uA (at least 1.41) at tt",
                      figure_line("ss", scale=2.0), "Not a sign-off."]) + "\n"


# BUDGETS AND WINDOWS

@pytest.mark.parametrize("figure, expected", [
    (0.04926, 0.074), (6217.8, 9400), (9973.2, 15000), (0.35346, 0.54), (12.568, 19), (2.0, 3.0), (6.6667, 11)])
def test_budget_is_one_and_a_half_times_the_figure_rounded_up(figure, expected):
    assert budget(figure) == pytest.approx(expected)
    assert budget(figure) >= 1.5 * figure


@pytest.mark.parametrize("figure, expected", [(3.1231, (2.65, 3.6)), (1.6704, (1.41, 1.93)), (9.3986, (7.98, 10.9)),
                                              (4.7505, (4.03, 5.47))])
def test_window_of_the_design_figures(figure, expected):
    assert window(figure) == pytest.approx(expected)


@pytest.mark.parametrize("figure", [3.1231, 1.6704, 9.3986, 4.7505])
def test_values_just_outside_each_side_of_a_window_fail(figure):
    low, high = window(figure)
    step = 1e-9 * figure
    assert holds((low, high), low) and holds((low, high), high) and holds((low, high), figure)
    assert not holds((low, high), low - step)
    assert not holds((low, high), high + step)
    assert not holds((low, high), math.nan)


@pytest.mark.parametrize("figure", [1.0, 1.0001, 1.234, 3.1231, 8.6957, 9.9999, 86.95, 0.0123])
def test_window_high_side_stays_below_the_svt_fault(figure):
    low, high = window(figure)
    assert high < 1.22 * figure and high < FAULT_RATIO * figure
    assert low <= 0.85 * figure and low > 0.84 * figure


@pytest.mark.parametrize("figure", [0.0, -1.0, math.nan, math.inf])
def test_no_bound_from_an_unusable_figure(figure):
    with pytest.raises(LeakageError):
        budget(figure)
    with pytest.raises(LeakageError):
        window(figure)


# BENCH OUTPUT

def test_figures_of_both_corners_are_read():
    text = bench_output()
    assert read_figures(text, "tt", NAMES)["tpti_fight_ua"] == pytest.approx(0.37 * (NAMES.index("tpti_fight_ua") + 1))
    assert read_figures(text, "ss", NAMES)["tpti_fight_ua"] == pytest.approx(0.74 * (NAMES.index("tpti_fight_ua") + 1))


@pytest.mark.parametrize("text, problem", [
    ("", "found 0"),
    (figure_line("ss"), "found 0"),
    (figure_line("tt") + "\n" + figure_line("tt"), "found 2"),
    (figure_line("tt", drop="tnti_fight_ua"), "printed no tnti_fight_ua"),
    (figure_line("tt", extra=", tnti_fight_ua=1.2"), "printed twice"),
    (figure_line("tt").replace("tpti_fight_ua=", "tpti_fight_ua=lots"), "no number"),
    (figure_line("tt", drop="tpti_fight_ua", extra=", tpti_fight_ua=nan"), "nan"),
    (figure_line("tt", drop="tpti_fight_ua", extra=", tpti_fight_ua"), "no value"),
    ("cell_leakage tt: \x00\x17\x99", "printed no"),
])
def test_garbled_or_missing_bench_output_raises(text, problem):
    with pytest.raises(LeakageError, match=problem):
        read_figures(text, "tt", NAMES)


# SPEC ROWS

def test_rows_of_both_corners_from_one_run(tmp_path, capsys):
    path = tmp_path / "sim.txt"
    path.write_text(bench_output())
    assert leakage.main(["--output", str(path)]) == 0
    printed = tomllib.loads(capsys.readouterr().out)["spec"]
    figures = {corner: read_figures(bench_output(), corner, NAMES) for corner in leakage.CORNERS}
    assert printed == spec_rows(figures)
    assert len(printed) == 2 * len(leakage.ROWS)
    fight = next(row for row in printed if row["name"] == "tnti_fight_ss")
    assert (fight["min"], fight["max"]) == window(figures["ss"]["tnti_fight_ua"])


def test_missing_or_garbled_run_gives_no_rows(tmp_path, capsys):
    path = tmp_path / "sim.txt"
    path.write_text(figure_line("tt"))
    assert leakage.main(["--output", str(path)]) == 1
    assert leakage.main(["--output", str(tmp_path / "absent.txt")]) == 1
    path.write_bytes(b"\xff\xfe\x00garbled")
    assert leakage.main(["--output", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("leakage: ") == 3


def test_rows_need_every_figure():
    with pytest.raises(LeakageError, match="no tnti_fight_ua at ss"):
        spec_rows({"tt": dict.fromkeys(NAMES, 1.0), "ss": dict.fromkeys(set(NAMES) - {"tnti_fight_ua"}, 1.0)})


# COMMITTED ROWS

def committed_rows():
    config = tomllib.loads((ROOT / "signoff" / "tritbank.toml").read_text())
    return {row["name"]: row for row in config["spec"] if row["figure"].startswith(f"{leakage.BENCH}.")}


def test_committed_rows_are_the_rows_of_the_rule():
    found = committed_rows()
    expected = {f"{row.name}_{corner}": (row, corner) for row in leakage.ROWS for corner in leakage.CORNERS}
    assert set(found) == set(expected)
    for name, (row, corner) in expected.items():
        spec = found[name]
        assert spec["figure"] == f"{leakage.BENCH}.{row.figure}" and spec["corners"] == [corner]
        assert (spec["unit"], spec["about"], spec["reason"]) == (row.unit, row.about, leakage.REASONS[row.window])
        assert ("min" in spec) == row.window and spec["max"] > 0


def test_committed_windows_come_from_one_figure():
    for name, spec in committed_rows().items():
        if "min" not in spec:
            continue
        low, high = leakage.WINDOW_FACTORS
        # Each bound is rounded outward by less than one unit in its last digit, 1 % at most.
        from_low, from_high = spec["min"] / low, spec["max"] / high
        assert from_low <= from_high <= 1.02 * from_low, name

        bounds, step = (spec["min"], spec["max"]), 1e-9 * spec["max"]
        assert holds(bounds, spec["min"]) and holds(bounds, spec["max"])
        assert not holds(bounds, spec["min"] - step) and not holds(bounds, spec["max"] + step)
