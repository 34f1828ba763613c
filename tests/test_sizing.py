import pytest

from tritbank.sizing import STUDY_CORNERS, Design, Part, all_corners, ranked, report

PARTS = (
    Part("MP1", "pfet_01v8_lvt", 0.42, 0.35, "Y", "A", "VPWR", mult=2),
    Part("MN1", "nfet_01v8", 0.42, 6.0, "Y", "A", "VGND"),
)


def entry(label, fight, margin=0.25, misses=None, corners=STUDY_CORNERS, cell="tpti"):
    """One design's results as study() leaves them, with the same figures at every corner."""
    misses = misses or {}
    figures = {}
    for name in corners:
        figures[name] = {
            "y_at_0": 1.8, "y_at_mid": 1.7, "y_at_1": 0.05, "i_at_0": 1e-14, "i_at_mid": 9e-7, "i_at_1": fight,
            "fight": fight, "switch": 1.3, "vil": 1.2, "vih": 1.5, "voh": 1.7, "vol": 0.08,
            "nm_low": margin, "nm_high": margin + 0.02, "misses": list(misses.get(name, [])),
        }
    return label, {"design": Design(cell, label, PARTS, "none"), "corners": figures}


def in_order(*entries):
    return dict(entries)


def pick(*entries, cell="tpti"):
    return ranked(in_order(*entries), cell)[0]["design"].label


# ORDER OF THE CANDIDATES

@pytest.mark.parametrize("first, second", [
    (entry("lean", 2.8e-9), entry("hungry", 2.3e-6)),
    (entry("lean", 2.8e-9, margin=0.2), entry("hungry", 2.9e-9, margin=0.3)),
    (entry("lean", 2.84e-9, margin=0.30), entry("hungry", 2.81e-9, margin=0.25)),
])
def test_same_pick_in_both_orders(first, second):
    assert pick(first, second) == pick(second, first) == "lean"


def test_fight_rounding_just_past_two_figures():
    # 2.849 and 2.851 nA round to 2.8 and 2.9, so the fight decides before the margin
    low = entry("low", 2.849e-9, margin=0.2)
    high = entry("high", 2.851e-9, margin=0.3)
    assert pick(low, high) == pick(high, low) == "low"


# DESIGNS THAT MAY NOT BE PICKED

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_design_with_a_miss_is_never_picked(corner):
    missed = entry("missed", 1e-12, margin=0.4, misses={corner: ["NM low 0.179 V below 0.180 V"]})
    clean = entry("clean", 2.3e-6)
    for order in ((missed, clean), (clean, missed)):
        labels = [found["design"].label for found in ranked(in_order(*order), "tpti")]
        assert labels == ["clean"]


def test_miss_at_a_skew_corner_is_ranked_but_not_robust():
    skewed = entry("skewed", 1e-12, misses={"sf": ["NM high 0.150 V below 0.160 V"]})
    assert pick(skewed, entry("clean", 2.3e-6)) == "skewed"
    assert not all_corners(skewed[1])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_design_missing_a_signed_off_corner_raises(corner):
    partial = entry("partial", 1e-12, corners=[name for name in STUDY_CORNERS if name != corner])
    with pytest.raises(KeyError, match=corner):
        ranked(in_order(entry("clean", 2.3e-6), partial), "tpti")


def test_design_missing_a_skew_corner_is_not_robust():
    assert not all_corners(entry("partial", 1e-12, corners=["tt", "ss", "sf"])[1])


# NOTHING TO PICK

def test_all_failing_designs_give_no_pick():
    results = in_order(
        entry("first", 1e-12, misses={"tt": ["NM low 0.100 V below 0.180 V"]}),
        entry("second", 2e-12, misses={"ss": ["low output 0.170 V above 0.160 V"]}),
    )
    assert ranked(results, "tpti") == []
    text = report(results, [], STUDY_CORNERS)
    assert "## tpti\n\n0 designs meet the limits at tt and ss." in text
    assert "Least fight current" not in text


@pytest.mark.parametrize("results", [{}, in_order(entry("other", 2e-12, cell="tnti"))])
def test_no_design_of_the_cell_raises(results):
    with pytest.raises(ValueError):
        ranked(results, "tpti")


# SLEEP-GATED DESIGNS
import math
import struct

import numpy as np

from tritbank import sizing
from tritbank.sizing import (
    DRIVE_POINT,
    MAX_TRANSITION,
    POINTS,
    SKEW_POINTS,
    Runs,
    area,
    cell_width,
    choices,
    drive_misses,
    fight_current,
    op_figures,
    parked_leakage,
    run_sleep,
    sleep_deck,
    sleep_design,
    sleep_gate,
    sleep_misses,
    sleep_ranked,
    sleep_report,
    tran_figures,
    transfer_figures,
    transition,
)

TPTI = sleep_design("tpti", (0.42, 0.35, 2), (0.42, 3.0, 1), (0.42, 3.0))
TNTI = sleep_design("tnti", (0.84, 1.0, 1), (0.5, 0.35, 4), (0.42, 10.0))
TT, SS = POINTS["tt"], POINTS["ss"]


def tanh_curve(centre, scale, vdd):
    vin = np.round(np.arange(0.0, vdd + 0.0005, 0.001), 6)
    return vin, vdd / 2 * (1 - np.tanh(scale * (vin - centre)))


def centre_for_vil(vil, scale, vdd):
    return vil + math.acosh(math.sqrt(vdd * scale / 2)) / scale


# AREA
def test_area_estimate_gives_the_drawn_decoders():
    part = sizing.Part
    tpti_1 = sizing.Design("tpti", "tpti_1", (
        part("MP1", "pfet_01v8_lvt", 0.42, 0.35, "Y", "A", "VPWR", mult=2),
        part("MN1", "nfet_01v8", 0.42, 6.0, "Y", "A", "VGND"),
    ), "none")
    tnti_1 = sizing.Design("tnti", "tnti_1", (
        part("MN1", "nfet_01v8", 0.65, 0.35, "Y", "A", "VGND"),
        part("MP1", "pfet_01v8_hvt", 0.42, 6.0, "Y", "A", "VPWR"),
    ), "none")
    assert cell_width(tpti_1) == pytest.approx(7.82)
    assert cell_width(tnti_1) == pytest.approx(6.90)
    assert area(tnti_1) == pytest.approx(6.90 * 2.72)


@pytest.mark.parametrize("long_row", ["n", "p"])
def test_width_follows_the_longer_row(long_row):
    pull_up = (0.42, 8.0 if long_row == "p" else 0.35, 1)
    holder = (0.42, 8.0 if long_row == "n" else 4.0)
    design = sleep_design("tnti", pull_up, (0.65, 0.35, 1), holder)
    rows = {kind: [p for p in design.parts if sizing.MODELS[p.model] == kind] for kind in "np"}
    longer = sizing.row_edge(rows[long_row], sizing.STRIP_X0)
    shorter = sizing.row_edge(rows["p" if long_row == "n" else "n"], sizing.STRIP_X0)
    assert longer > shorter
    assert cell_width(design) == sizing.on_site(longer)


def test_more_fingers_widen_the_cell():
    narrow = sleep_design("tnti", (0.42, 0.35, 1), (0.65, 0.35, 1), (0.42, 0.15))
    wide = sleep_design("tnti", (0.42, 0.35, 1), (0.65, 0.35, 3), (0.42, 0.15))
    assert cell_width(wide) > cell_width(narrow)


# DECKS
@pytest.mark.parametrize("cell, asleep, node", [
    ("tpti", False, "0"), ("tpti", True, "vg"), ("tnti", False, "vg"), ("tnti", True, "0"),
])
def test_always_on_gate_is_off_only_in_sleep(cell, asleep, node):
    design = TPTI if cell == "tpti" else TNTI
    assert sleep_gate(design, asleep, "vg") == node


def test_decks_run_one_thread_and_hold_every_state():
    op = sleep_deck("op", [TPTI, TNTI], SS, "models.lib", "op.raw")
    assert "set num_threads=1" in op
    assert ".option gmin=1e-15 abstol=1e-15 reltol=1e-6" in op
    assert ".lib models.lib ss" in op and ".temp 100" in op
    # awake tpti holds SLEEP at 0 V, asleep tnti holds SLEEP_B at 0 V
    assert "X0w0_2 y0w0 0 vp0w0 vp0w0 sky130_fd_pr__pfet_01v8_hvt" in op
    assert "X1s1_2 y1s1 0 0 0 sky130_fd_pr__nfet_01v8" in op
    tran = sleep_deck("tran", [TPTI], SS, "models.lib", "tran.raw")
    assert "C0w y0w 0 7.07e-15" in tran and "C0s y0s 0 7.07e-15" in tran
    dc = sleep_deck("dc", [TPTI], SS, "models.lib", "dc.raw")
    assert "gmin" not in dc and "dc VA 0 1.6 0.001" in dc
    with pytest.raises(ValueError):
        sleep_deck("ac", [TPTI], SS, "models.lib", "ac.raw")


# MARGINS AND LEVELS
@pytest.mark.parametrize("offset, met", [(0.003, True), (-0.003, False)])
def test_margin_just_past_the_limit(offset, met):
    # tnti low margin is VIL itself, limit 0.18 V at tt
    vin, vout = tanh_curve(centre_for_vil(0.18 + offset, 25.0, 1.8), 25.0, 1.8)
    figures = transfer_figures("tnti", vin, vout, 1.8)
    assert figures["nm_low"] == pytest.approx(0.18 + offset, abs=1e-3)
    assert (not figures["misses"]) == met


@pytest.mark.parametrize("cell, centre", [("tpti", 1.35), ("tnti", 0.45)])
@pytest.mark.parametrize("top, met", [(1.622, True), (1.618, False)])
def test_awake_high_output_just_past_the_limit(cell, centre, top, met):
    # the high output is taken at A = VMID in tpti and at A = -1 in tnti
    vin = np.round(np.arange(0.0, 1.8005, 0.001), 6)
    vout = top / 2 * (1 - np.tanh(25.0 * (vin - centre)))
    figures = transfer_figures(cell, vin, vout, 1.8)
    assert [miss for miss in figures["misses"] if miss.startswith("high output")] == ([] if met else [
        f"high output {figures['y_at_mid' if cell == 'tpti' else 'y_at_0']:.3f} V below 1.620 V"])


def test_curve_without_a_transition_fails():
    vin = np.round(np.arange(0.0, 1.8005, 0.001), 6)
    figures = transfer_figures("tpti", vin, np.full_like(vin, 1.8), 1.8)
    assert figures["misses"] and figures["misses"][0].startswith("no transfer")


@pytest.mark.parametrize("high, low, count", [
    (1.62, 0.18, 0), (1.619, 0.18, 1), (1.62, 0.181, 1), (1.619, 0.181, 2),
])
def test_asleep_level_just_past_the_limit(high, low, count):
    assert len(sleep_misses(high, low, 1.8)) == count


@pytest.mark.parametrize("rise, fall, count", [
    (1.5e-9, 1.5e-9, 0), (1.501e-9, 1.0e-9, 1), (1.0e-9, 1.501e-9, 1), (math.inf, 1.0e-9, 1),
])
def test_drive_just_past_the_limit(rise, fall, count):
    assert len(drive_misses(rise, fall)) == count


# TRANSITIONS
def ramp(start, length, vdd, falling, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    share = np.clip((time - start) / length, 0.0, 1.0)
    return time, vdd * (1 - share) if falling else vdd * share


@pytest.mark.parametrize("falling", [True, False])
def test_transition_of_a_ramp(falling):
    time, wave = ramp(2e-9, 2e-9, 1.6, falling)
    assert transition(time, wave, 1.6, 1e-9, 10e-9, falling) == pytest.approx(1.2e-9, abs=2e-12)


def test_transition_that_ends_after_the_window_is_a_miss():
    time, wave = ramp(2e-9, 10e-9, 1.6, True)
    assert transition(time, wave, 1.6, 1e-9, 9e-9, True) == math.inf


def test_output_at_the_wrong_level_before_the_edge_is_a_miss():
    time, wave = ramp(2e-9, 1e-9, 1.6, False)
    assert transition(time, 1.6 - wave, 1.6, 1e-9, 10e-9, False) == math.inf


def test_output_that_never_moves_is_a_miss():
    time = np.arange(0.0, 20e-9, 1e-11)
    assert transition(time, np.full_like(time, 1.6), 1.6, 1e-9, 10e-9, True) == math.inf


def tran_vectors(awake_fall, asleep_fall, awake_rise, asleep_rise, vdd=1.6):
    """Two ramps per state: a fall after the first input edge, a rise after the second."""
    down = sizing.EDGE_START + sizing.EDGE_WINDOW
    time = np.arange(0.0, sizing.tran_stop(), 1e-12)
    vectors = {"time": time}
    for suffix, fall, rise in (("w", awake_fall, awake_rise), ("s", asleep_fall, asleep_rise)):
        falling = np.clip((time - sizing.EDGE_START) / (fall / 0.6), 0, 1)
        rising = np.clip((time - down) / (rise / 0.6), 0, 1)
        vectors[f"v(y0{suffix})"] = vdd * (1 - falling + rising)
    return vectors


@pytest.mark.parametrize("awake, asleep", [(1.2e-9, 0.6e-9), (0.6e-9, 1.2e-9)])
def test_worse_of_awake_and_asleep_in_both_orders(awake, asleep):
    figures = tran_figures(TPTI, 0, SS, tran_vectors(awake, asleep, asleep / 2, awake / 2))
    assert figures["fall"] == pytest.approx(1.2e-9, abs=5e-12)
    assert figures["rise"] == pytest.approx(0.6e-9, abs=5e-12)
    assert figures["drive"] == figures["fall"]
    assert not figures["drive_misses"]


def test_slow_asleep_edge_breaks_the_drive_rule():
    figures = tran_figures(TPTI, 0, SS, tran_vectors(0.5e-9, 0.5e-9, 0.5e-9, 1.52e-9))
    assert figures["drive_misses"] == ["rise transition 1.520 ns over 1.5 ns"]


# CURRENTS
def op_vectors(**currents):
    vectors = {}
    for suffix in ("w0", "w1", "s0", "s1"):
        vectors[f"v(y0{suffix})"] = np.array([1.8 if suffix.endswith("0") else 0.0])
        vectors[f"i(vp0{suffix})"] = np.array([-currents.get(suffix, 1e-13)])
    return vectors


@pytest.mark.parametrize("design, fighting", [(TPTI, "w1"), (TNTI, "w0")])
def test_fight_and_leakage_come_from_their_states(design, fighting):
    figures = op_figures(design, 0, TT, op_vectors(**{fighting: 3.1e-6, "s0": 5.9e-14}))
    assert figures["fight"] == pytest.approx(3.1e-6)
    assert figures["leak"] == pytest.approx(5.9e-14)
    assert not figures["sleep_misses"]


# RANKING
def sleep_entry(design, leak=(6e-14, 1.5e-12), fight=(3.1e-6, 1.7e-6), drive=1.0e-9, margin=0.2,
                misses=None, sleep=None, skew=None, label=None):
    design = sizing.Design(design.cell, label or design.label, design.parts, design.always_on)
    given = {**(misses or {}), **(skew or {})}
    corners = {}
    for index, name in enumerate(POINTS):
        corners[name] = {"nm_low": margin, "nm_high": margin + 0.05, "misses": list(given.get(name, []))}
        if name not in SKEW_POINTS:
            corners[name].update(
                leak=leak[index], fight=fight[index], i_s0=leak[index], i_s1=1e-8, i_w0=leak[index], i_w1=fight[index],
                y_s0=1.8, y_s1=0.0, sleep_misses=list((sleep or {}).get(name, [])),
            )
    corners[DRIVE_POINT].update(
        rise=drive / 2, fall=drive, drive=drive, rise_awake=drive / 2, rise_asleep=drive / 3,
        fall_awake=drive, fall_asleep=drive / 2, drive_misses=drive_misses(drive / 2, drive),
    )
    return design.label, {"design": design, "corners": corners}


def order_of(*entries, cell="tpti"):
    return [e["design"].label for e in sleep_ranked(dict(entries), cell)]


@pytest.mark.parametrize("pick", ["parked_leakage", "fight_current"])
@pytest.mark.parametrize("values", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_greater_of_tt_and_ss_in_both_orders(pick, values):
    key = "leak" if pick == "parked_leakage" else "fight"
    _, entry = sleep_entry(TPTI, **{key: values})
    assert getattr(sizing, pick)(entry) == 2e-12


def test_missing_signed_off_figures_fail():
    _, entry = sleep_entry(TPTI)
    del entry["corners"]["ss"]["leak"]
    with pytest.raises(KeyError):
        parked_leakage(entry)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_leakage_ranks_first(reverse):
    entries = [sleep_entry(TPTI, leak=(6e-14, 1.5e-12), label="lean"), sleep_entry(TPTI, leak=(6e-14, 1.6e-12), label="leaky")]
    assert order_of(*(entries[::-1] if reverse else entries)) == ["lean", "leaky"]


@pytest.mark.parametrize("reverse", [False, True])
def test_leakage_tie_goes_to_the_smaller_cell(reverse):
    small = sizing.sleep_design("tpti", (0.42, 0.35, 2), (0.42, 3.0, 1), (0.42, 2.0))
    large = sizing.sleep_design("tpti", (0.42, 0.35, 2), (0.42, 3.0, 1), (0.42, 6.0))
    assert area(small) < area(large)
    # 1.51 and 1.54 pA are one leakage to two figures, so area decides even against a lower fight
    entries = [sleep_entry(small, leak=(6e-14, 1.54e-12), fight=(3e-6, 1e-6), label="small"),
               sleep_entry(large, leak=(6e-14, 1.51e-12), fight=(1e-7, 1e-7), label="large")]
    assert order_of(*(entries[::-1] if reverse else entries)) == ["small", "large"]


@pytest.mark.parametrize("reverse", [False, True])
def test_area_tie_goes_to_the_lower_fight(reverse):
    entries = [sleep_entry(TPTI, fight=(3.1e-6, 1e-6), label="fighting"), sleep_entry(TPTI, fight=(2.1e-6, 1e-6), label="quiet")]
    assert order_of(*(entries[::-1] if reverse else entries)) == ["quiet", "fighting"]


@pytest.mark.parametrize("reverse", [False, True])
def test_full_tie_goes_to_the_larger_margin(reverse):
    entries = [sleep_entry(TPTI, margin=0.2, label="thin"), sleep_entry(TPTI, margin=0.25, label="wide")]
    assert order_of(*(entries[::-1] if reverse else entries)) == ["wide", "thin"]


@pytest.mark.parametrize("kind, arguments", [
    ("margin", {"misses": {"ss": ["NM low 0.159 V below 0.160 V"]}}),
    ("asleep level", {"sleep": {"tt": ["asleep low output 0.181 V above 0.180 V"]}}),
    ("drive", {"drive": 1.501e-9}),
])
def test_design_missing_a_limit_is_not_ranked(kind, arguments):
    bad = sleep_entry(TPTI, leak=(1e-15, 1e-15), label="bad", **arguments)
    good = sleep_entry(TPTI, label="good")
    assert order_of(bad, good) == order_of(good, bad) == ["good"]


def test_no_design_of_the_cell_raises():
    with pytest.raises(ValueError):
        sleep_ranked(dict([sleep_entry(TNTI)]), "tpti")


@pytest.mark.parametrize("reverse", [False, True])
def test_second_choice_meets_every_skew_margin(reverse):
    weak = sleep_entry(TPTI, leak=(6e-14, 1.0e-12), label="weak", skew={"fs_1v60": ["NM high 0.046 V below 0.160 V"]})
    worse = sleep_entry(TPTI, leak=(6e-14, 3.0e-12), label="worse", skew={"sf_1v80": ["NM low 0.107 V below 0.180 V"]})
    robust = sleep_entry(TPTI, leak=(6e-14, 2.0e-12), label="robust")
    entries = [weak, worse, robust]
    first, second = choices(sleep_ranked(dict(entries[::-1] if reverse else entries), "tpti"))
    assert (first["design"].label, second["design"].label) == ("weak", "robust")


def test_no_second_choice_without_a_weakness():
    first, second = choices(sleep_ranked(dict([sleep_entry(TPTI, label="a"), sleep_entry(TPTI, label="b")]), "tpti"))
    assert first["design"].label == "a" and second is None


def test_report_names_the_pick_and_the_runs():
    results = dict([sleep_entry(TPTI, label=TPTI.label), sleep_entry(TNTI, drive=2e-9, label=TNTI.label)])
    meta = {"workers": 2, "rejected": [], "rejected_designs": {},
            "phases": [{"name": "tt and ss", "designs": 2, "jobs": 5, "runs": 5, "seconds": 30.0}]}
    text = sleep_report(results, {}, meta)
    assert "made 5 ngspice runs in 30 s with 2 workers" in text
    assert "## tpti" in text and "### Recommendation" in text
    assert "## tnti" in text and "No design meets the limits" in text
    with pytest.raises(ValueError):
        sleep_report({}, {}, meta)


# NGSPICE OUTPUT
def raw_bytes(vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: canned", "Plotname: canned", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [vectors[name][point] for point in range(points) for name in names]
    return ("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values)


def canned(vectors=None, output="", returncode=0, garble=None):
    def runner(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if vectors is not None:
            data = raw_bytes(vectors)
            (folder / f"{name}.raw").write_bytes(garble(data) if garble else data)
        return returncode, output

    return runner


RUN_FOLDER = sizing.BUILD / "tests" / "sizing_sleep"


def dc_vectors():
    vin = np.round(np.arange(0.0, 1.6005, 0.001), 6)
    return {"v(a)": vin, "v(y0w)": 1.6 * (vin < 1.2)}


def run_canned(kind, runner, designs=(TPTI,)):
    runs = Runs(RUN_FOLDER, 1, runner=runner)
    vectors = runs.sleep(kind, list(designs), SS, "models.lib", f"canned_{kind}")
    return runs, vectors


def test_clean_run_is_read_and_counted():
    runs, vectors = run_canned("dc", canned(dc_vectors()))
    assert runs.count == 1 and set(vectors) == {"v(a)", "v(y0w)"}


@pytest.mark.parametrize("runner", [
    canned(dc_vectors(), returncode=1),
    canned(dc_vectors(), output="Error: no such vector y0w\n"),
    canned(dc_vectors(), output="doAnalyses: TRAN:  Timestep too small\nFatal error\n"),
    canned(None),
    canned({"v(a)": dc_vectors()["v(a)"]}),
    canned(dc_vectors(), garble=lambda data: data[:-8]),
    canned(dc_vectors(), garble=lambda data: data.replace(b"No. Points", b"No. Pints")),
    canned(dc_vectors(), garble=lambda data: data.replace(b"Binary:\n", b"Binery:\n")),
    canned({"v(a)": dc_vectors()["v(a)"], "v(y0w)": np.full(1601, np.nan)}),
], ids=["exit status", "error line", "fatal line", "no raw file", "missing vector", "short data", "garbled header",
        "no binary section", "nan"])
def test_missing_or_garbled_output_fails(runner):
    with pytest.raises((RuntimeError, ValueError)):
        run_canned("dc", runner)


def test_truncated_sweep_fails():
    vectors = {name: values[:1200] for name, values in dc_vectors().items()}
    with pytest.raises(RuntimeError, match="does not run"):
        run_canned("dc", canned(vectors))


def test_transient_that_stops_early_fails():
    time = np.linspace(0.0, sizing.tran_stop() / 2, 500)
    vectors = {"time": time, "v(a)": time * 0, "v(y0w)": time * 0, "v(y0s)": time * 0}
    with pytest.raises(RuntimeError, match="stops at"):
        run_canned("tran", canned(vectors))


def test_operating_point_with_more_than_one_point_fails():
    vectors = {name: np.repeat(values, 2) for name, values in op_vectors().items()}
    with pytest.raises(RuntimeError, match="more than one point"):
        run_canned("op", canned(vectors))


def test_more_than_two_workers_is_refused():
    with pytest.raises(ValueError):
        Runs(RUN_FOLDER, 3)


def skew_shares(entry, share):
    for name in SKEW_POINTS:
        entry[1]["corners"][name].update(nm_low=share * POINTS[name].vdd, nm_high=0.2 * POINTS[name].vdd)
    return entry


@pytest.mark.parametrize("reverse", [False, True])
def test_without_a_clean_design_the_greatest_skew_margin_is_second(reverse):
    miss = {"fs_1v60": ["NM low below 0.160 V"]}
    first = skew_shares(sleep_entry(TPTI, leak=(6e-14, 1.0e-12), label="first", skew=miss), 0.02)
    thin = skew_shares(sleep_entry(TPTI, leak=(6e-14, 2.0e-12), label="thin", skew=miss), 0.05)
    wide = skew_shares(sleep_entry(TPTI, leak=(6e-14, 3.0e-12), label="wide", skew=miss), 0.09)
    entries = [first, thin, wide]
    ranked = sleep_ranked(dict(entries[::-1] if reverse else entries), "tpti")
    assert [e["design"].label for e in choices(ranked)] == ["first", "wide"]
    assert sizing.skew_margin(ranked[2]) == pytest.approx(0.09)


def test_skew_point_without_a_transfer_counts_as_the_least_margin():
    _, entry = sleep_entry(TPTI)
    del entry["corners"]["sf_1v80"]["nm_low"]
    assert sizing.skew_margin(entry) == -1.0


def test_every_swept_design_fits_the_rows():
    designs = sizing.sleep_designs()
    assert designs and all(sizing.fits_rows(design) for design in designs)
    assert len({design.label for design in designs}) == len(designs)
    assert not sizing.fits_rows(sleep_design("tnti", (0.65, 0.35, 1), (1.0, 0.35, 2), (0.42, 6.0)))
    assert not sizing.fits_rows(sleep_design("tpti", (0.55, 0.35, 2), (0.42, 3.0, 1), (0.42, 3.0)))


@pytest.mark.parametrize("low_point, high_point", [("sf_1v80", "fs_1v60"), ("fs_1v60", "sf_1v80")])
def test_skew_margin_is_the_least_share_in_either_order(low_point, high_point):
    _, entry = sleep_entry(TPTI, margin=0.3)
    entry["corners"][low_point].update(nm_low=0.09 * POINTS[low_point].vdd)
    entry["corners"][high_point].update(nm_high=0.07 * POINTS[high_point].vdd)
    assert sizing.skew_margin(entry) == pytest.approx(0.07)


# HVT PULL-UP
HVT = sleep_design("tpti", (1.0, 0.15, 16), (0.42, 12.0, 1), (0.42, 5.0), flavour="hvt")


def test_tpti_keeps_its_lvt_pull_up_unless_asked():
    assert TPTI.parts[0].model == "pfet_01v8_lvt"
    assert HVT.parts[0].model == "pfet_01v8_hvt" and HVT.parts[0].mult == 16
    assert HVT.label == "MP1 p_hvt 1/0.15 m=16, MN1 n 0.42/12, MP2 p_hvt 0.42/5"
    assert len(sizing.sleep_designs(("tpti",))) == 360
    assert all(d.parts[0].model == "pfet_01v8_lvt" for d in sizing.sleep_designs(("tpti",)))


@pytest.mark.parametrize("cell, flavour", [("tpti", "svt"), ("tpti", "HVT"), ("tnti", "lvt")])
def test_unknown_pull_up_flavour_fails(cell, flavour):
    with pytest.raises(ValueError):
        sleep_design(cell, (1.0, 0.15, 2), (0.42, 3.0, 1), (0.42, 5.0), flavour=flavour)


def test_hvt_grid_fits_the_rows_and_the_width():
    designs = sizing.tpti_hvt_designs()
    assert designs and len(designs) < len(sizing.tpti_hvt_grid())
    assert all(sizing.fits_rows(d) and cell_width(d) <= sizing.MAX_CELL_WIDTH for d in designs)
    assert all(d.parts[0].model == "pfet_01v8_hvt" for d in designs)
    assert len({d.label for d in designs}) == len(designs)


def test_width_just_past_the_limit_is_dropped():
    inside = sleep_design("tpti", (1.0, 0.15, 28), (0.42, 3.0, 1), (0.42, 6.0), flavour="hvt")
    outside = sleep_design("tpti", (1.0, 0.15, 32), (0.42, 3.0, 1), (0.42, 5.0), flavour="hvt")
    assert cell_width(inside) == pytest.approx(19.78) and cell_width(outside) == pytest.approx(20.24)
    labels = {d.label for d in sizing.tpti_hvt_designs()}
    assert inside.label in labels and outside.label not in labels


def hvt_entry(label="hvt", margin=0.2, drive=1.0e-9, high_mid=1.75, currents=None, design=HVT):
    _, entry = sleep_entry(design, margin=margin, drive=drive, label=label)
    for name in sizing.SIGNED_OFF:
        entry["corners"][name].update(y_at_0=POINTS[name].vdd, y_at_mid=high_mid * POINTS[name].vdd / 1.8,
                                      y_at_1=0.05, i_s1=6.2e-9)
        entry["corners"][name].update((currents or {}).get(name, {}))
    return label, entry


@pytest.mark.parametrize("name, key, limit", [
    ("tt", "i_s0", 0.075e-12), ("ss", "i_s0", 3.7e-12), ("tt", "i_w0", 0.074e-12), ("ss", "i_w0", 3.7e-12),
    ("tt", "i_s1", 9400e-12), ("ss", "i_s1", 15000e-12),
])
@pytest.mark.parametrize("scale, count", [(1.0, 0), (1.01, 1)])
def test_budget_just_past_the_limit(name, key, limit, scale, count):
    _, entry = hvt_entry(currents={name: {key: limit * scale}})
    assert len(sizing.budget_misses(entry)) == count
    assert sizing.hvt_checks(entry)["budgets"] == (count == 0)


def test_missing_budget_figure_fails():
    _, entry = hvt_entry()
    del entry["corners"]["ss"]["i_s1"]
    with pytest.raises(KeyError):
        sizing.budget_misses(entry)


@pytest.mark.parametrize("margin, met", [(0.1805, True), (0.1795, False)])
def test_hvt_margin_just_past_the_limit(margin, met):
    # 0.18 V is the tt limit; ss, at 0.16 V, holds either way
    _, entry = hvt_entry(margin=margin)
    assert sizing.margins_held(entry) == met and sizing.awake_levels_held(entry)


@pytest.mark.parametrize("high_mid, met", [(1.62, True), (1.619, False)])
def test_hvt_awake_level_just_past_the_limit(high_mid, met):
    _, entry = hvt_entry(high_mid=high_mid)
    assert sizing.awake_levels_held(entry) == met and sizing.margins_held(entry)


def test_hvt_curve_without_a_transfer_misses_the_margins():
    _, entry = hvt_entry()
    del entry["corners"]["tt"]["nm_low"]
    assert not sizing.margins_held(entry)


@pytest.mark.parametrize("reverse", [False, True])
def test_margin_leader_in_both_orders(reverse):
    entries = [hvt_entry("thin", margin=0.1), hvt_entry("wide", margin=0.15),
               hvt_entry("slow", margin=0.3, drive=1.6e-9)]
    entries = [e for _, e in (entries[::-1] if reverse else entries)]
    assert sizing.margin_leader(entries)["design"].label == "wide"


@pytest.mark.parametrize("reverse", [False, True])
def test_drive_leader_in_both_orders(reverse):
    entries = [hvt_entry("slow", drive=2.0e-9), hvt_entry("fast", drive=1.7e-9),
               hvt_entry("thin", margin=0.1, drive=1e-9)]
    entries = [e for _, e in (entries[::-1] if reverse else entries)]
    assert sizing.drive_leader(entries)["design"].label == "fast"


def test_no_leader_without_a_candidate():
    entries = [hvt_entry("both", margin=0.1, drive=2e-9)[1]]
    assert sizing.margin_leader(entries) is None and sizing.drive_leader(entries) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_frontier_in_both_orders(reverse):
    entries = [
        hvt_entry("wide", margin=0.2, drive=2.0e-9), hvt_entry("fast", margin=0.1, drive=1.2e-9),
        hvt_entry("beaten", margin=0.09, drive=1.3e-9), hvt_entry("stuck", margin=0.25, drive=math.inf),
        hvt_entry("leaky", margin=0.3, drive=1.0e-9, currents={"tt": {"i_s0": 1e-12}}),
    ]
    entries = [e for _, e in (entries[::-1] if reverse else entries)]
    assert [e["design"].label for e in sizing.frontier(entries)] == ["stuck", "wide", "fast"]


def listed_entry(label, mid_bin_tt=0.034, low_sf=0.0505):
    _, entry = hvt_entry(label, margin=0.3)
    entry["corners"]["tt"]["nm_low"] = mid_bin_tt + 0.18
    entry["corners"]["sf_1v80"]["nm_low"] = low_sf * 1.8
    return entry


@pytest.mark.parametrize("mid_bin_tt, low_sf, found", [
    (0.0307, 0.0505, []), (0.0305, 0.0505, ["own:mid_bin_rule at tt"]),
    (0.034, 0.0455, []), (0.034, 0.0454, ["skew:spec:tpti_margin_low at sf_1v80"]),
])
def test_listed_miss_worse_by_just_past_a_tenth(mid_bin_tt, low_sf, found):
    reference = listed_entry("tpti_1")
    assert sizing.worsened(listed_entry("new", mid_bin_tt, low_sf), reference) == found
    assert sizing.worsened(reference, listed_entry("new", mid_bin_tt, low_sf)) == []


def test_listed_miss_below_zero_and_without_a_transfer():
    reference = listed_entry("tpti_1", mid_bin_tt=-0.010)
    assert sizing.worsened(listed_entry("new", mid_bin_tt=-0.0109), reference) == []
    assert sizing.worsened(listed_entry("new", mid_bin_tt=-0.0111), reference) == ["own:mid_bin_rule at tt"]
    flat = listed_entry("flat")
    del flat["corners"]["fs_1v60"]["nm_low"]
    assert sizing.worsened(flat, reference) == ["skew:spec:tpti_margin_high at fs_1v60"]


def test_listed_figures_need_every_listed_point():
    entry = listed_entry("new")
    del entry["corners"]["sf_1v60"]
    with pytest.raises(KeyError):
        sizing.listed_figures(entry)


def test_hvt_report_names_the_reference_and_the_runs():
    reference = sizing.committed_tpti()
    meta = {"workers": 2, "rejected": [], "grid": 3, "wide": 1, "rejected_designs": 0, "listed": ["slow"],
            "phases": [{"name": "tt and ss", "designs": 2, "jobs": 5, "runs": 5, "seconds": 40.0}]}
    results = dict([hvt_entry("slow", drive=2e-9), hvt_entry("thin", margin=0.1)])
    detail = dict([hvt_entry(reference.label, design=reference), hvt_entry("slow", drive=2e-9)])
    text = sizing.hvt_report(results, detail, meta)
    assert "made 5 ngspice runs in 40 s with 2 workers" in text
    assert "No hvt design meets every limit" in text and reference.label in text
    assert "### Best margins within the drive rule" in text and "### Best drive with both margins" in text
    with pytest.raises(ValueError):
        sizing.hvt_report({}, detail, meta)
    with pytest.raises(KeyError):
        sizing.hvt_report(results, {}, meta)


@pytest.mark.parametrize("argv", [["--sleep", "--pull-up", "hvt", "--cell", "tnti"], ["--pull-up", "hvt"],
                                  ["--sleep", "--pull-up", "svt"]])
def test_hvt_command_line_refuses_other_studies(argv, monkeypatch):
    monkeypatch.setattr("sys.argv", ["sizing"] + argv)
    with pytest.raises(SystemExit):
        sizing.main()
