import re
import subprocess

import pytest

from tritbank import skew
from tritbank.characterize.corners import Corner
from tritbank.rules import MODELS
from tritbank.skew import (LENGTHS, LIMIT, SkewError, coverage, deck, judge, main, measure, read_config,
                           read_currents, run_ngspice, speeds, study)

TT = {"nfet_01v8": 477e-6, "pfet_01v8": 183e-6, "pfet_01v8_hvt": 134e-6, "pfet_01v8_lvt": 162e-6}  # A, made up
HOT = 0.7  # every current at 1.60 V and 100 C against 1.80 V and 25 C, made up
FACTORS = {"tt": (1.0, 1.0), "sf": (1.08, 0.85), "fs": (0.92, 1.15)}  # (nfet, pfet) against tt, as the kit's sections
SIGNED_OFF = ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n\n'
              '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
NAMED = [("fast_nfet_slow_pfet_100C_1v60", "sf", 1.6, 100), ("fast_nfet_slow_pfet_025C_1v80", "sf", 1.8, 25),
         ("slow_nfet_fast_pfet_100C_1v60", "fs", 1.6, 100), ("slow_nfet_fast_pfet_025C_1v80", "fs", 1.8, 25)]


def scaled(nfet, pfet, base=TT):
    return {flavour: current * (nfet if MODELS[flavour] == "n" else pfet) for flavour, current in base.items()}


def printed(currents):
    lines = ["", "Circuit: * made up", ""] + [f"i(v{flavour}) = {value:.6e}" for flavour, value in currents.items()]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def made_up_runner(factors=FACTORS, garble=None):
    """An ngspice stand-in that answers each deck from the made-up tables, and garbles fs at 100 C."""
    def run(text, folder):
        process = re.search(r"^\.lib \S+ (\S+)$", text, re.MULTILINE).group(1)
        temp = float(re.search(r"^\.temp (\S+)$", text, re.MULTILINE).group(1))
        base = scaled(HOT, HOT) if temp > 25 else TT
        output = printed(scaled(*factors[process], base=base))
        if garble and process == "fs" and temp > 25:
            output = garble(output)
        return output
    return run


def write_config(folder, corners):
    signed_off = folder / "signed_off.toml"
    signed_off.write_text(SIGNED_OFF)
    config = folder / "skew.toml"
    config.write_text(f'include = "{signed_off}"\n' + "".join(
        f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        for name, process, vdd, temp in corners))
    return str(config)


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


# THE KIT'S SECTIONS

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("skew")
    return folder, *study(folder=folder)


@pytest.mark.slow
def test_kit_sections_match_the_corner_names(kit):
    folder, rows, problems = kit
    assert problems == []
    assert sorted({row[0] for row in rows}) == sorted(name for name, *_ in NAMED)
    assert len(rows) == len(NAMED) * len(LENGTHS)

    # sf gives every nfet more current than tt and every pfet less, and fs the other way round
    for name, process, flavour, reference, section in rows:
        faster = (MODELS[flavour] == "n") == (process == "sf")
        assert (section > reference) == faster, (name, flavour)


@pytest.mark.slow
def test_each_run_has_its_own_folder_and_one_thread(kit):
    folder = kit[0]
    runs = sorted(path.name for path in folder.iterdir())
    assert runs == ["fs_025C_1v80", "fs_100C_1v60", "sf_025C_1v80", "sf_100C_1v60", "tt_025C_1v80", "tt_100C_1v60"]
    for run in runs:
        assert (folder / run / ".spiceinit").read_text() == "set num_threads=1\n"
        assert re.search(r"^i\(vnfet_01v8\) = ", (folder / run / "op.log").read_text(), re.MULTILINE)


@pytest.mark.slow
def test_section_missing_from_the_kit_fails(tmp_path):
    with pytest.raises(SkewError, match="nokit"):
        measure(Corner("nokit", "nokit", 1.8, 25), tmp_path, run_ngspice)


def test_repository_runs_each_section_at_both_points():
    corners, included = read_config()
    assert sorted((corner.process, corner.point) for corner in corners) == [
        ("fs", "025C_1v80"), ("fs", "100C_1v60"), ("sf", "025C_1v80"), ("sf", "100C_1v60")]
    assert coverage(corners, included) == []


# SPEEDS FROM MADE-UP CURRENTS

def test_section_like_tt_fails():
    with pytest.raises(SkewError, match="the nfet is not skewed"):
        speeds(dict(TT), TT)


@pytest.mark.parametrize("nfet, pfet, kind", [(1.08, 1.0, "pfet"), (1.0, 0.85, "nfet")])
def test_section_that_leaves_one_device_at_tt_fails(nfet, pfet, kind):
    with pytest.raises(SkewError, match=f"the {kind} is not skewed"):
        speeds(scaled(nfet, pfet), TT)


@pytest.mark.parametrize("process, name, words", [
    ("fs", "fast_nfet_slow_pfet_025C_1v80", "a slow nfet and a fast pfet at 025C_1v80, so it must be named "
                                            "slow_nfet_fast_pfet_025C_1v80"),
    ("sf", "slow_nfet_fast_pfet_025C_1v80", "a fast nfet and a slow pfet at 025C_1v80, so it must be named "
                                            "fast_nfet_slow_pfet_025C_1v80"),
])
def test_section_that_slows_the_other_device_fails(process, name, words):
    problems = judge(Corner(name, process, 1.8, 25), scaled(*FACTORS[process]), TT)
    assert problems == [f"{name} runs section {process}, which gives {words}"]


def test_name_must_give_the_point():
    corner = Corner("fast_nfet_slow_pfet_025C_1v80", "sf", 1.6, 100)
    assert "must be named fast_nfet_slow_pfet_100C_1v60" in judge(corner, scaled(*FACTORS["sf"]), TT)[0]
    assert judge(Corner("fast_nfet_slow_pfet_100C_1v60", "sf", 1.6, 100), scaled(*FACTORS["sf"]), TT) == []


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("sign, speed", [(1, "fast"), (-1, "slow")])
@pytest.mark.parametrize("past, skewed", [(1e-4, True), (-1e-4, False)])
def test_limit_just_past(kind, sign, speed, past, skewed):
    factor = 1 + sign * (LIMIT + past)
    section = scaled(factor, 0.85) if kind == "nfet" else scaled(1.08, factor)
    if skewed:
        found = speeds(section, TT)[kind]
        assert found.speed == speed
        assert found.change == pytest.approx(sign * (LIMIT + past))
    else:
        with pytest.raises(SkewError, match=f"the {kind} is not skewed"):
            speeds(section, TT)


def test_flavours_that_move_apart_fail():
    section = scaled(1.08, 0.85)
    section["pfet_01v8_hvt"] = TT["pfet_01v8_hvt"] * 1.15
    with pytest.raises(SkewError, match="pfet flavours move apart.*pfet_01v8_hvt \\+15.0%"):
        speeds(section, TT)


@pytest.mark.parametrize("order", [list(LENGTHS), list(reversed(LENGTHS))])
def test_nearest_flavour_decides_in_both_orders(monkeypatch, order):
    monkeypatch.setattr(skew, "LENGTHS", {flavour: LENGTHS[flavour] for flavour in order})
    section = scaled(1.08, 1.0)
    for flavour, factor in [("pfet_01v8", 0.88), ("pfet_01v8_hvt", 0.84), ("pfet_01v8_lvt", 0.80)]:
        section[flavour] = TT[flavour] * factor
    found = speeds(section, TT)["pfet"]
    assert (found.speed, found.flavour) == ("slow", "pfet_01v8")
    assert found.change == pytest.approx(-0.12)

    # one flavour just inside the limit stops the device, whichever order it is read in
    section["pfet_01v8_lvt"] = TT["pfet_01v8_lvt"] * (1 - LIMIT + 1e-4)
    with pytest.raises(SkewError, match="pfet is not skewed: pfet_01v8_lvt moves -3.0%"):
        speeds(section, TT)


def test_missing_current_fails():
    section = scaled(1.08, 0.85)
    del section["pfet_01v8_lvt"]
    with pytest.raises(SkewError, match="no current of pfet_01v8_lvt"):
        speeds(section, TT)


# CONFIGURATION

def test_every_section_at_every_point(tmp_path):
    corners, included = read_config(write_config(tmp_path, NAMED[:2] + NAMED[3:]))
    assert coverage(corners, included) == ["no skew corner runs section fs at 100C_1v60"]
    corners, included = read_config(write_config(tmp_path, NAMED[2:]))
    assert coverage(corners, included) == ["no skew corner runs section sf at 025C_1v80",
                                           "no skew corner runs section sf at 100C_1v60"]
    assert coverage(corners, []) == ["no signed-off corners to take the points from"]


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "made_up"\nvdd = 1.8\ntemp = 25\n',
    '[[corner]]\nname = "made_up"\nprocess = "sf"\nvdd = "high"\ntemp = 25\n',
    '[[corner]\nname = "made_up"\n',
    '\x00\x17\x99',
])
def test_garbled_configuration_fails(tmp_path, text):
    config = tmp_path / "skew.toml"
    config.write_text(text)
    with pytest.raises(SkewError, match="no corners"):
        read_config(str(config))


def test_missing_or_circular_configuration_fails(tmp_path):
    with pytest.raises(SkewError, match="no corners"):
        read_config(str(tmp_path / "nothing.toml"))
    config = tmp_path / "skew.toml"
    config.write_text(f'include = "{config}"\n')
    with pytest.raises(SkewError, match="includes itself"):
        read_config(str(config))


def test_configuration_without_skew_corners_fails(tmp_path):
    with pytest.raises(SkewError, match="no skew corners"):
        study(write_config(tmp_path, []), tmp_path / "runs", runner=made_up_runner())


# STUDY FROM MADE-UP RUNS

def test_study_of_made_up_sections(tmp_path, pdk):
    # The made-up currents at 100 C are 0.7 times those at 25 C, so a section judged against tt at the
    # other point would look slower and fail.
    rows, problems = study(write_config(tmp_path, NAMED), tmp_path / "runs", runner=made_up_runner())
    assert problems == []
    assert [row[:3] for row in rows[:4]] == [(NAMED[0][0], "sf", flavour) for flavour in LENGTHS]
    assert rows[0][3:] == pytest.approx((TT["nfet_01v8"] * HOT, TT["nfet_01v8"] * HOT * 1.08))


def test_study_with_the_sections_swapped_fails(tmp_path, pdk):
    swapped = {**FACTORS, "sf": FACTORS["fs"], "fs": FACTORS["sf"]}
    _, problems = study(write_config(tmp_path, NAMED), tmp_path / "runs", runner=made_up_runner(swapped))
    assert len(problems) == 4
    assert all("must be named" in problem for problem in problems)


@pytest.mark.parametrize("garble, problem", [
    (lambda text: "", "no current of nfet_01v8"),
    (lambda text: re.sub(r"^i\(vpfet_01v8_lvt\).*$", "", text, flags=re.MULTILINE), "no current of pfet_01v8_lvt"),
    (lambda text: re.sub(r"(i\(vpfet_01v8\) = )\S+", r"\1x1.2e-04", text), "unreadable current"),
    (lambda text: re.sub(r"(i\(vpfet_01v8\) = )\S+", r"\1nan", text), "does not conduct"),
    (lambda text: re.sub(r"(i\(vnfet_01v8\) = )", r"\1-", text), "does not conduct"),
    (lambda text: text + "i(vnfet_01v8) = 4.0e-04\n", "printed twice"),
    (lambda text: text + "i(vnfet_01v8_lvt) = 4.0e-04\n", "unknown source"),
    (lambda text: "Error on line 3 :\n" + text, "Error on line 3"),
    (lambda text: "\x00\x17\x99 \x01\n", "no current of"),
])
def test_missing_or_garbled_output_fails(tmp_path, pdk, garble, problem):
    with pytest.raises(SkewError, match=re.escape(problem)):
        read_currents(garble(printed(TT)))
    _, problems = study(write_config(tmp_path, NAMED), tmp_path / "runs", runner=made_up_runner(garble=garble))
    assert any(problem in found and "section fs at 100C_1v60" in found for found in problems)
    assert "slow_nfet_fast_pfet_100C_1v60: not judged, its operating points did not run" in problems


def test_run_that_breaks_fails(tmp_path, pdk):
    def broken(text, folder):
        raise SkewError(f"ngspice in {folder} exited with 1: made up")

    _, problems = study(write_config(tmp_path, NAMED), tmp_path / "runs", runner=broken)
    assert sum("exited with 1" in problem for problem in problems) == 6
    assert sum("not judged" in problem for problem in problems) == 4


def test_ngspice_that_does_not_start_fails(tmp_path, monkeypatch):
    def missing(*args, **kwargs):
        raise FileNotFoundError("ngspice")

    monkeypatch.setattr(skew.subprocess, "run", missing)
    with pytest.raises(SkewError, match="did not start"):
        run_ngspice("* made up\n.end\n", tmp_path)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(skew.subprocess, "run", lambda command, **kwargs: subprocess.CompletedProcess(
        command, 1, stdout=printed(TT), stderr="made up failure\n"))
    with pytest.raises(SkewError, match="exited with 1: .*made up failure"):
        run_ngspice("* made up\n.end\n", tmp_path)


def test_deck_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SkewError, match="PDK_ROOT"):
        deck(Corner("sf", "sf", 1.8, 25))


def test_deck_biases_every_flavour(pdk):
    text = deck(Corner("sf", "sf", 1.6, 100))
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1].endswith("/sky130A/libs.tech/combined/sky130.lib.spice sf")
    assert ".temp 100" in lines and "Vdd vdd 0 1.6" in lines
    for flavour, length in LENGTHS.items():
        assert re.search(rf"^X\d+ .* sky130_fd_pr__{flavour} w=1 l={length:g}$", text, re.MULTILINE)
        assert f"print i(v{flavour})" in lines


# COMMAND LINE

def test_command_line(tmp_path, pdk, monkeypatch, capsys):
    monkeypatch.setattr(skew, "run_ngspice", made_up_runner())
    assert main(["--config", write_config(tmp_path, NAMED), "--work", str(tmp_path / "runs")]) == 0
    assert "| fast_nfet_slow_pfet_100C_1v60 | sf | nfet_01v8 | 1/0.15 | 333.9 | 360.6 | +8.0% |" in capsys.readouterr().out

    wrong = [("fast_nfet_slow_pfet_100C_1v60", "fs", 1.6, 100)]
    assert main(["--config", write_config(tmp_path, wrong), "--work", str(tmp_path / "runs")]) == 1
    assert "must be named slow_nfet_fast_pfet_100C_1v60" in capsys.readouterr().err

    assert main(["--config", str(tmp_path / "nothing.toml")]) == 1
    assert "no corners" in capsys.readouterr().err
