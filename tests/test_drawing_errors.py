# ----------------------------------------------------------------------------
# test_drawing_errors.py     records that validate but cannot be drawn
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from licmatch import checks, cli, kinds
from licmatch.build import build
from licmatch.draw import DrawError
from licmatch.record import RecordError, load

REFUSED = CASES / "refused"
GOOD = CASES / "pair_n_abba_tail.toml"


def plate_record(tmp_path, size):
    text = (REFUSED / "cap_plate_too_short.toml").read_text()
    text = text.replace("w          = 6.0", f"w          = {size}")
    text = text.replace("l          = 6.0", f"l          = {size}")
    path = tmp_path / "cap_short.toml"
    path.write_text(text)
    return path


# ---- MIM plates too short for two straps ---------------------------------------

def test_short_plate_is_refused_with_file_key_and_reason(tech):
    path = REFUSED / "cap_plate_too_short.toml"
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.path == str(path)
    assert caught.value.key == "l"
    assert "a 6 um MIM plate is too short for the two TopMetal2 straps" in caught.value.reason
    assert "the shortest that holds them is 6.18 um" in caught.value.reason


def test_shortest_plate_is_worked_by_hand(tech, tmp_path):
    # 6.18 um holds five Vmim at a 1.26 um pitch from 0.36 um, so the TopMetal1 pad runs
    # from -0.06 to 6.24 um; the straps reach 3.09 -+ (2.0 + 0.45 + 0.5) um, inside it.
    # 6.175 um holds four, the pad then starts at 0.565 um and the lower strap at 0.137 um.
    record = load(plate_record(tmp_path, 6.18), tech)
    gds = build(record, tech, tmp_path / "out")["gds"]
    assert all(v.passed for v in checks.run(record, gds, tech))
    with pytest.raises(RecordError, match="6.175 um MIM plate is too short"):
        load(plate_record(tmp_path, 6.175), tech)


def test_plate_without_dummies_needs_one_strap(tech, tmp_path):
    path = plate_record(tmp_path, 6.0)
    path.write_text(path.read_text().replace("dummies    = 1", "dummies    = 0"))
    record = load(path, tech)
    assert build(record, tech, tmp_path / "out")["gds"].is_file()


def test_three_top_nets_in_a_row_are_refused(tech):
    path = REFUSED / "cap_three_top_nets.toml"
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.key == "nets"
    assert "a row holds 3 top-plate nets" in caught.value.reason


@pytest.mark.parametrize("name", ["cap_plate_too_short.toml", "cap_three_top_nets.toml"])
def test_refused_plate_writes_no_view(tmp_path, capsys, name):
    out = tmp_path / "build"
    assert cli.main(["build", str(GOOD), str(REFUSED / name), "-o", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "Traceback" not in err
    assert not out.exists()


# ---- errors while drawing --------------------------------------------------------

def planted(error):
    """A drawer for the tail case that fails as given, standing in for a drawing bug."""
    def draw(record, tech, *args):
        raise error
    return draw


@pytest.mark.parametrize("error, words", [
    (DrawError("Metal2 box corner 3 nm is off the 5 nm grid"),
     "cannot be drawn: Metal2 box corner 3 nm is off the 5 nm grid"),
    (ZeroDivisionError("division by zero"),
     "cannot be drawn: internal error ZeroDivisionError: division by zero"),
])
def test_error_while_drawing_is_one_line_and_writes_no_view(tech, tmp_path, capsys,
                                                            monkeypatch, error, words):
    module = kinds.module(load(GOOD, tech))
    monkeypatch.setattr(module, "draw", planted(error))
    out = tmp_path / "build"
    good_cap = CASES / "cap_1to1.toml"
    assert cli.main(["build", str(good_cap), str(GOOD), "-o", str(out)]) == 1
    err = capsys.readouterr().err
    assert err == f"licmatch: {GOOD}: pair_n_abba_tail {words}\n"
    assert not out.exists()


def test_error_while_checking_is_one_line(tech, tmp_path, capsys, monkeypatch):
    gds = build(load(GOOD, tech), tech, tmp_path)["gds"]
    module = kinds.module(load(GOOD, tech))
    monkeypatch.setattr(module, "check", planted(KeyError("gate")))
    assert cli.main(["check", str(GOOD), str(gds)]) == 1
    err = capsys.readouterr().err
    assert err == f"licmatch: {gds}: internal error KeyError: 'gate'\n"
