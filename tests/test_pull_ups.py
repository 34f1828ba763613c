from pathlib import Path

import pytest

from tritbank import pull_ups

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pull_ups"
EXTRACTED = ROOT / "build" / "extracted"

# Listed in signoff/pending as own:pull_up_flavour.
MISSES = {"tpti_1": "MP1 is pfet_01v8_lvt", "tsti_1": "MP1 is pfet_01v8"}


def cases():
    for name in pull_ups.CELLS:
        for view in ("schematic", "extracted"):
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else []
            yield pytest.param(name, view, marks=marks, id=f"{name}-{view}")


@pytest.mark.parametrize("name, view", list(cases()))
def test_every_pull_up_is_hvt(name, view):
    paths = pull_ups.views(name, EXTRACTED)
    path = paths[0] if view == "schematic" else paths[1]
    if not path.is_file():
        pytest.fail(f"{path} is missing: make extract must run before the tests")
    assert pull_ups.misses(path) == []


def test_hvt_pull_up_passes():
    assert pull_ups.misses(CASES / "hvt.cdl") == []
    assert [device.model for device in pull_ups.pull_ups(CASES / "hvt.cdl")] == ["pfet_01v8_hvt"]


def test_lvt_and_standard_pull_ups_are_found():
    found = pull_ups.misses(CASES / "mixed.cdl")
    assert [(device.name, device.model) for device in found] == [("MMP1", "pfet_01v8_lvt"), ("MMP2", "pfet_01v8")]


def test_extracted_lvt_pull_up_is_found():
    assert [device.model for device in pull_ups.misses(CASES / "extracted_lvt.spice")] == ["pfet_01v8_lvt"]


@pytest.mark.parametrize("case, said", [("nfet_only.cdl", "no pfet"), ("no_width.cdl", "no W or L"),
                                        ("missing.cdl", "No such file")])
def test_netlist_without_a_readable_pull_up_fails(case, said):
    with pytest.raises(pull_ups.PullUpError, match=said):
        pull_ups.misses(CASES / case)


def test_command_fails_on_a_miss_and_on_a_missing_netlist(tmp_path, capsys):
    assert pull_ups.main(["--cells", "tnti_1"]) == 0
    assert pull_ups.main(["--cells", "tpti_1"]) == 1
    assert "MMP1 is pfet_01v8_lvt" in capsys.readouterr().out
    assert pull_ups.main(["--cells", "tnti_1", "--extracted", str(tmp_path)]) == 1
    assert "No such file" in capsys.readouterr().err
    assert pull_ups.main(["--cells", "nokit_1"]) == 1
