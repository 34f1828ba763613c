import pytest

from tritbank import taps

SITE = 460  # unithd, database units at 1000 per um
TAP = 460
LIMIT = 10000


def test_row_ends_have_taps():
    lefts = taps.positions(5060, 44620, SITE, TAP, LIMIT)
    assert lefts[0] == 5060
    assert lefts[-1] == 44620 - TAP


def test_no_point_past_the_limit():
    for sites in range(1, 400):
        x1 = 1000 + sites * SITE
        lefts = taps.positions(1000, x1, SITE, TAP, LIMIT)
        assert taps.farthest(1000, x1, lefts, TAP) <= LIMIT
        assert all((left - 1000) % SITE == 0 for left in lefts)
        assert all(later - earlier >= TAP for earlier, later in zip(lefts, lefts[1:]))


def test_one_site_past_the_limit_takes_a_third_tap():
    # 43 sites between the end taps put their centres 19.78 um apart, 44 sites 20.24 um
    within = TAP + 43 * SITE
    past = TAP + 44 * SITE
    assert len(taps.positions(0, within, SITE, TAP, LIMIT)) == 2
    assert taps.farthest(0, within, [0, within - TAP], TAP) <= LIMIT
    assert taps.farthest(0, past, [0, past - TAP], TAP) > LIMIT
    assert len(taps.positions(0, past, SITE, TAP, LIMIT)) == 3


def test_narrow_row_has_one_tap():
    assert taps.positions(0, TAP, SITE, TAP, LIMIT) == [0]
    assert len(taps.positions(0, 2 * TAP, SITE, TAP, LIMIT)) == 2


def test_bad_geometry_fails():
    with pytest.raises(taps.TapError):
        taps.positions(0, TAP - SITE // 2, SITE, TAP, LIMIT)
    with pytest.raises(taps.TapError):
        taps.positions(0, 10 * SITE + 1, SITE, TAP, LIMIT)
    with pytest.raises(taps.TapError):
        taps.positions(0, 10 * SITE, SITE, TAP, 0)


def test_cli_writes_taps(tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_text("ROW_0 5060 44620 5440 R0\nROW_1 5060 44620 8160 MX\n")
    out = tmp_path / "taps.txt"
    assert taps.main(["--rows", str(rows), "--dbu", "1000", "--site", "0.46", "--tap-width", "0.46", "--out", str(out)]) == 0
    placed = [line.split() for line in out.read_text().splitlines()]
    assert {fields[0] for fields in placed} == {"ROW_0", "ROW_1"}
    assert ["ROW_1", "5060", "8160", "MX"] in placed
    assert ["ROW_0", str(44620 - TAP), "5440", "R0"] in placed


@pytest.mark.parametrize(
    "text",
    [
        "",
        "ROW_0 5060 44620 5440\n",
        "ROW_0 5060 44620.5 5440 R0\n",
        "ROW_0 5060 44620 5440 SIDEWAYS\n",
        "ROW_0 44620 5060 5440 R0\n",
        "ROW_0 5060 44621 5440 R0\n",
    ],
)
def test_cli_fails_on_garbled_rows(tmp_path, text, capsys):
    rows = tmp_path / "rows.txt"
    rows.write_text(text)
    out = tmp_path / "taps.txt"
    assert taps.main(["--rows", str(rows), "--dbu", "1000", "--site", "0.46", "--tap-width", "0.46", "--out", str(out)]) == 1
    assert "taps:" in capsys.readouterr().err
    assert not out.exists()


def test_cli_fails_on_missing_rows(tmp_path):
    out = tmp_path / "taps.txt"
    args = ["--rows", str(tmp_path / "absent.txt"), "--dbu", "1000", "--site", "0.46", "--tap-width", "0.46", "--out", str(out)]
    assert taps.main(args) == 1
    assert not out.exists()


def test_cli_fails_off_the_unit_grid(tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_text("ROW_0 5060 44620 5440 R0\n")
    args = ["--rows", str(rows), "--dbu", "1000", "--site", "0.4605", "--tap-width", "0.46", "--out", str(tmp_path / "taps.txt")]
    assert taps.main(args) == 1
