# ----------------------------------------------------------------------------
# test_record.py             record loading and refusals
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, RECORDS
from licmatch import cli
from licmatch.record import RecordError, load

REFUSED = CASES / "refused"

# file, key named in the refusal, words of the reason
REFUSALS = [
    ("unknown_device.toml", "device", "unknown device 'nokit_nmos'"),
    ("w_under_min.toml", "w", "under the kit minimum of 0.15 um"),
    ("l_under_min.toml", "l", "under the kit minimum of 0.13 um"),
    ("zero_fingers.toml", "fingers", "0 is under 1"),
    ("negative_multiplier.toml", "multiplier.B", "-2 is under 1"),
    ("letter_without_multiplier.toml", "pattern", "letter 'C' has no multiplier"),
    ("count_differs.toml", "pattern", "letter 'B' is placed 2 times, its multiplier is 3"),
    ("not_common_centroid.toml", "pattern", "off the common centre"),
    ("unknown_ring.toml", "ring", "unknown ring 'moat'"),
    ("odd_fingers_shared_drain.toml", "pattern", "odd finger count"),
    ("hv_w_under_min.toml", "w", "under the kit minimum of 0.3 um"),
    ("hv_l_under_min.toml", "l", "under the kit minimum of 0.4 um"),
    ("ragged_map.toml", "pattern", "every row of a 2-D map must hold as many units"),
    ("map_not_common_centroid.toml", "pattern", "off the common centre"),
    ("mirror_split_gates.toml", "nets", "share one gate net"),
    ("cap_under_min.toml", "w", "under the kit minimum of 1.14 um"),
    ("cap_fingers.toml", "fingers", "a MIM unit is one plate"),
    ("mos_empty_slot.toml", "pattern", "letter '.' has no multiplier"),
    ("garbled.toml", None, "not valid TOML"),
    ("missing.toml", None, "file not found"),
]


@pytest.mark.parametrize("name, key, words", REFUSALS)
def test_refusal_names_file_key_and_reason(tech, name, key, words):
    path = REFUSED / name
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    error = caught.value
    assert error.path == str(path)
    assert error.key == key
    assert words in error.reason
    assert str(path) in str(error)


@pytest.mark.parametrize("name, key, words", REFUSALS)
def test_refused_record_writes_no_view(tmp_path, capsys, name, key, words):
    good = CASES / "pair_n_abba_tail.toml"
    out = tmp_path / "build"
    status = cli.main(["build", str(good), str(REFUSED / name), "-o", str(out)])
    assert status != 0
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_kit_minimum_is_accepted(tech):
    record = load(CASES / "pair_n_at_min.toml", tech)
    assert (record.w, record.l) == (0.15, 0.13)


@pytest.mark.parametrize("path", RECORDS, ids=lambda p: p.stem)
def test_every_case_loads_under_its_file_name(tech, path):
    record = load(path, tech)
    assert record.name == path.stem


def test_abab_alone_is_not_common_centroid(tech, tmp_path):
    text = (CASES / "pair_n_abba_tail.toml").read_text().replace('"ABBA"', '"ABAB"')
    path = tmp_path / "abab.toml"
    path.write_text(text)
    with pytest.raises(RecordError, match="off the common centre"):
        load(path, tech)


def test_unknown_key_is_refused(tech, tmp_path):
    path = tmp_path / "extra.toml"
    path.write_text((CASES / "pair_n_min.toml").read_text() + "colour = \"red\"\n")
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.key == "colour"


def test_off_grid_finger_width_is_refused(tech, tmp_path):
    text = (CASES / "pair_n_min.toml").read_text().replace("w          = 0.5", "w          = 0.505")
    path = tmp_path / "offgrid.toml"
    path.write_text(text.replace("fingers    = 1", "fingers    = 2"))
    with pytest.raises(RecordError, match="off the 5 nm grid"):
        load(path, tech)


def test_mirror_reference_is_diode_connected(tech):
    record = load(CASES / "mirror_n_1to4.toml", tech)
    assert record.net("A", "d") == record.net("A", "g") == record.net("B", "g") == "ref"
    assert record.net("B", "d") == "db"
    assert record.pins() == ["ref", "vss", "db"]
