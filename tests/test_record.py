# ----------------------------------------------------------------------------
# test_record.py             record loading and refusals
# ----------------------------------------------------------------------------

import tomllib

import pytest

from conftest import CASES, RECORDS, kit_with
from licmatch import cli
from licmatch.record import RecordError, load, validate
from licmatch.tech import MOS_DEVICES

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
    ("w_over_max.toml", "w", "10.005 um is over the kit maximum of 10 um"),
    ("l_over_max.toml", "l", "10.005 um is over the kit maximum of 10 um"),
    ("fingers_over_max.toml", "fingers", "101 is over the kit maximum of 100"),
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


# ---- kit maxima --------------------------------------------------------------

# one record of each device, set just past or exactly at the kit's maxima
BASES = {
    "sg13_lv_nmos": "pair_n_abba_tail.toml",
    "sg13_lv_pmos": "pair_p_abba.toml",
    "sg13_hv_nmos": "pair_hvn_quad.toml",
    "sg13_hv_pmos": "mirror_hvp_1to8.toml",
    "rppd": "rppd_pair_abba.toml",
    "cap_cmim": "cap_1to1.toml",
}


def varied(device, tech, **values):
    data = tomllib.loads((CASES / BASES[device]).read_text())
    data.update(values)
    return validate(data, f"{device}.toml", tech)


def largest(tech, device, key):
    return {"w": tech.max_w, "l": tech.max_l, "fingers": tech.max_fingers}[key](device)


@pytest.mark.parametrize("device", MOS_DEVICES)
@pytest.mark.parametrize("key, step", [("w", 0.005), ("l", 0.005), ("fingers", 1)])
def test_mos_value_just_past_its_maximum_is_refused(tech, device, key, step):
    value = largest(tech, device, key) + step
    with pytest.raises(RecordError) as caught:
        varied(device, tech, **{key: value})
    assert caught.value.key == key
    assert "over the kit maximum" in caught.value.reason


@pytest.mark.parametrize("device", MOS_DEVICES)
def test_mos_unit_at_its_largest_w_and_l_is_accepted(tech, device):
    record = varied(device, tech, w=tech.max_w(device), l=tech.max_l(device))
    assert (record.w, record.l) == (10.0, 10.0)


@pytest.mark.parametrize("device", MOS_DEVICES)
def test_largest_finger_count_is_refused_only_for_its_finger_width(tech, device):
    # the kit's narrowest finger times its largest ng is wider than its widest unit,
    # so no unit at the finger maximum can be drawn
    most = tech.max_fingers(device)
    assert most * tech.min_w(device) > tech.max_w(device)
    with pytest.raises(RecordError) as caught:
        varied(device, tech, w=tech.max_w(device), fingers=most)
    assert caught.value.key == "w"
    assert "under the kit minimum" in caught.value.reason


@pytest.mark.parametrize("device, key", [("rppd", "w"), ("rppd", "l"),
                                         ("cap_cmim", "w"), ("cap_cmim", "l")])
def test_passive_value_just_past_its_maximum_is_refused(tech, device, key):
    # the kit's rppd length is that of one series segment
    base = varied(device, tech)
    count = base.fingers if (device, key) == ("rppd", "l") else 1
    at = largest(tech, device, key) * count
    record = varied(device, tech, **{key: at})
    assert getattr(record, key) == at
    with pytest.raises(RecordError) as caught:
        varied(device, tech, **{key: at + 0.005 * count})
    assert caught.value.key == key
    assert "over the kit maximum" in caught.value.reason


def test_maxima_are_read_from_the_kit_file(tmp_path):
    tech = kit_with(tmp_path, "nmos_maxW", "5u")
    with pytest.raises(RecordError, match="10.0 um is over the kit maximum of 5 um"):
        load(CASES / "pair_n_wide.toml", tech)
    assert load(CASES / "pair_n_abba_tail.toml", tech).w == 2.0


@pytest.mark.parametrize("key, value", [("nmosHV_maxNG", None), ("nmosHV_maxL", "long")])
def test_missing_or_garbled_kit_maximum_refuses_the_record(tmp_path, key, value):
    tech = kit_with(tmp_path, key, value)
    with pytest.raises(RecordError) as caught:
        load(CASES / "pair_hvn_quad.toml", tech)
    assert caught.value.key == "device"
    assert f"rule {key}" in caught.value.reason
