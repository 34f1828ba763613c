import math

import numpy as np
import pytest

from tritbank.swing import Settling, SwingError, analyse, analyse_cells, read_bench, report, steps

VDD = 1.8
VMID = VDD / 2
BAND = 0.1 * VDD
TAU = 0.5e-9  # s, short enough that Y has reached its final value when it is read
TIME = np.round(np.arange(0, 41e-9 + 5e-15, 10e-12), 15)
EDGES = (1.0e-9, 21.0e-9)  # start of each 100 ps input ramp
HALFWAY = tuple(edge + 50e-12 for edge in EDGES)


def ramp(levels):
    """A holding levels[0], then stepping to levels[1] and levels[2] with 100 ps ramps."""
    a = np.full_like(TIME, levels[0])
    for edge, before, after in zip(EDGES, levels, levels[1:]):
        share = np.clip((TIME - edge) / 100e-12, 0, 1)
        a = np.where(TIME >= edge, before + share * (after - before), a)
    return a


def response(start, finals):
    """Y moving from start towards each final value with time constant TAU after each step."""
    y = np.full_like(TIME, start)
    value = start
    for halfway, final in zip(HALFWAY, finals):
        after = TIME >= halfway
        y[after] = final + (value - final) * np.exp(-(TIME[after] - halfway) / TAU)
        value = final
    return y


def entry(start, final, target):
    """Time from the step until an exponential from start to final enters the band around target."""
    edge = target + BAND if start > target else target - BAND
    return TAU * math.log((start - final) / (edge - final))


def bench(mid_up=0.78, mid_down=0.80, rail_low=0.14, rail_high=1.75):
    inputs = {"up": ramp((0, VMID, VDD)), "down": ramp((VDD, VMID, 0))}
    outputs = {"up": response(rail_high, (mid_up, rail_low)), "down": response(rail_low, (mid_down, rail_high))}
    return inputs, outputs


def by_name(results):
    return {result.name: result for result in results}


# KNOWN WAVEFORM

def test_steps_are_found_at_the_halfway_points():
    found = steps(TIME, ramp((0, VMID, VDD)), VDD)
    assert [step.name for step in found] == ["low_to_mid", "mid_to_high"]
    assert [step.time for step in found] == pytest.approx(HALFWAY, abs=1e-15)
    assert [step.start for step in found] == pytest.approx(EDGES, abs=1e-15)


def test_errors_and_settling_times_match_the_exponentials():
    inputs, outputs = bench()
    results = by_name(analyse(TIME, inputs, outputs, VDD))

    assert set(results) == {"low_to_mid", "mid_to_high", "high_to_mid", "mid_to_low"}
    expected = {
        "low_to_mid": (VMID, 0.12, entry(1.75, 0.78, VMID)),
        "high_to_mid": (VMID, 0.10, entry(0.14, 0.80, VMID)),
        "mid_to_high": (0.0, 0.14, entry(0.78, 0.14, 0.0)),
        "mid_to_low": (VDD, 0.05, entry(0.80, 1.75, VDD)),
    }
    for name, (target, error, settle) in expected.items():
        assert results[name].target == pytest.approx(target)
        assert results[name].error == pytest.approx(error, abs=1e-6)
        assert results[name].settle == pytest.approx(settle, abs=2e-12)


def test_report_gives_shares_of_vdd_and_ns():
    inputs, outputs = bench()
    lines = dict(line.split(" = ") for line in report(analyse(TIME, inputs, outputs, VDD), VDD).splitlines())
    assert float(lines["tsti_low_to_mid_error_vdd"]) == pytest.approx(0.12 / VDD, abs=1e-5)
    assert float(lines["tsti_mid_error_vdd"]) == pytest.approx(0.12 / VDD, abs=1e-5)
    assert float(lines["tsti_low_to_mid_settle_ns"]) == pytest.approx(entry(1.75, 0.78, VMID) * 1e9, abs=1e-3)
    assert float(lines["tsti_mid_settle_ns"]) == pytest.approx(entry(0.14, 0.80, VMID) * 1e9, abs=1e-3)
    assert entry(0.14, 0.80, VMID) > entry(1.75, 0.78, VMID)


def test_file_round_trip(tmp_path):
    inputs, outputs = bench()
    names = ["time", "v(a_up)", "v(y_up)", "v(a_down)", "v(y_down)"]
    columns = [TIME, inputs["up"], outputs["up"], inputs["down"], outputs["down"]]
    rows = [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    (tmp_path / "swing.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")

    time, read_inputs, read_outputs = read_bench(tmp_path / "swing.txt")

    assert by_name(analyse(time, read_inputs, read_outputs, VDD))["low_to_mid"].error == pytest.approx(0.12, abs=1e-6)


# BAND EDGE

@pytest.mark.parametrize("offset, inside", [(BAND - 1e-3, True), (BAND + 1e-3, False)])
def test_mid_level_just_inside_and_just_outside_the_band(offset, inside):
    inputs, outputs = bench(mid_up=VMID - offset)
    result = by_name(analyse(TIME, inputs, outputs, VDD))["low_to_mid"]
    lines = dict(line.split(" = ") for line in report(analyse(TIME, inputs, outputs, VDD), VDD).splitlines())

    assert result.error == pytest.approx(offset, abs=1e-6)
    assert (float(lines["tsti_mid_error_vdd"]) <= 0.1) == inside
    assert (result.settle is not None) == inside
    assert ("tsti_mid_settle_ns" in lines) == inside


def test_late_excursion_counts_after_the_settling_time():
    inputs, outputs = bench()
    outputs["up"] = outputs["up"].copy()
    outputs["up"][(TIME > 15e-9) & (TIME < 15.05e-9)] = VMID + 0.2
    result = by_name(analyse(TIME, inputs, outputs, VDD))["low_to_mid"]
    assert result.error == pytest.approx(0.2)
    assert result.settle == pytest.approx(15.05e-9 - HALFWAY[0], abs=2e-11)


# WORST OF THE MID STEPS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_mid_step_in_both_orders(order):
    results = [Settling("low_to_mid", VMID, 0.09, 2e-9), Settling("high_to_mid", VMID, 0.12, 1e-9),
               Settling("mid_to_high", 0.0, 0.15, 3e-9)][::order]
    lines = dict(line.split(" = ") for line in report(results, VDD).splitlines())
    assert float(lines["tsti_mid_error_vdd"]) == pytest.approx(0.12 / VDD, abs=1e-5)
    assert float(lines["tsti_mid_settle_ns"]) == pytest.approx(2.0)


def test_instance_order_does_not_matter():
    inputs, outputs = bench(mid_up=0.75, mid_down=0.82)
    forward = report(analyse(TIME, inputs, outputs, VDD), VDD)
    backward = report(analyse(TIME, dict(reversed(inputs.items())), dict(reversed(outputs.items())), VDD), VDD)
    assert sorted(forward.splitlines()) == sorted(backward.splitlines())
    assert "tsti_mid_error_vdd = 0.08333" in forward


# GARBLED WAVEFORMS

def garbled(change):
    inputs, outputs = bench()
    if change == "nan":
        outputs["up"] = outputs["up"].copy()
        outputs["up"][500] = math.nan
    elif change == "start_off_level":
        inputs["up"] = inputs["up"] + 0.1
    elif change == "end_off_level":
        inputs["up"] = np.where(TIME > 30e-9, VDD - 0.2, inputs["up"])
    elif change == "short":
        outputs["up"] = outputs["up"][:-1]
    elif change == "unpaired":
        del outputs["down"]
    elif change == "never_steps":
        inputs["up"] = np.zeros_like(TIME)
    elif change == "same_steps":
        inputs["down"] = inputs["up"]
    elif change == "no_mid":
        inputs = {"up": np.where(TIME >= EDGES[0], VDD, 0.0)}
        outputs = {"up": outputs["up"]}
    elif change == "short_window":
        inputs["up"] = np.where(TIME >= 5e-9, VDD, inputs["up"])
    return inputs, outputs


@pytest.mark.parametrize("change", ["nan", "start_off_level", "end_off_level", "short", "unpaired",
                                    "never_steps", "same_steps", "no_mid", "short_window"])
def test_garbled_waveforms_raise(change):
    inputs, outputs = garbled(change)
    with pytest.raises(SwingError):
        analyse(TIME, inputs, outputs, VDD)


def test_time_must_increase():
    inputs, outputs = bench()
    time = TIME.copy()
    time[100] = time[99]
    with pytest.raises(SwingError):
        analyse(time, inputs, outputs, VDD)


@pytest.mark.parametrize("text", ["", "time v(a_up) v(y_up)\n", "time v(a_up) v(x)\n0 0 0\n1e-9 0 0\n",
                                  "time v(a_up) v(y_up)\n0 0 zero\n"])
def test_garbled_files_raise(tmp_path, text):
    (tmp_path / "swing.txt").write_text(text)
    with pytest.raises(ValueError):
        time, inputs, outputs = read_bench(tmp_path / "swing.txt")
        analyse(time, inputs, outputs, VDD)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_bench(tmp_path / "swing.txt")



# CELLS OF ONE BENCH

def test_each_cell_is_analysed_on_its_own():
    one_cell, one_cell_outputs = bench()
    inputs = {f"{cell}_{name}": wave for cell in ("tsti", "tdrv") for name, wave in one_cell.items()}
    outputs = {f"{cell}_{name}": wave for cell in ("tsti", "tdrv") for name, wave in one_cell_outputs.items()}
    found = analyse_cells(TIME, inputs, outputs, VDD)
    assert sorted(found) == ["tdrv", "tsti"]
    assert sorted(result.name for result in found["tdrv"]) == ["high_to_mid", "low_to_mid", "mid_to_high", "mid_to_low"]


def test_instance_without_a_cell_name_fails():
    with pytest.raises(SwingError, match="not named CELL_NAME"):
        analyse_cells(TIME, {"up": TIME}, {"up": TIME}, VDD)
