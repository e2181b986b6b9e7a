# ----------------------------------------------------------------------------
# test_tech.py               kit data read at run time
# ----------------------------------------------------------------------------

import pytest

from conftest import kit_copy, kit_with
from licmatch.draw import Canvas, DrawError
from licmatch.tech import LAYER_PROPERTIES, MAXIMA, MOS_DEVICES, TECH_JSON, Tech, TechError


def test_layers_and_rules_come_from_the_kit(tech):
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("Metal1.text") == (8, 25)
    assert tech.nm("Cnt_a") == 160
    assert tech.grid_nm == 5
    assert tech.min_w("sg13_lv_nmos") == 0.15
    assert tech.min_l("sg13_hv_nmos") == 0.45


@pytest.mark.parametrize("relative", [TECH_JSON, LAYER_PROPERTIES])
def test_missing_kit_file_is_named(tmp_path, relative):
    root = kit_copy(tmp_path)
    (root / relative).unlink()
    with pytest.raises(TechError, match=relative.split("/")[-1]):
        Tech(root)


def test_missing_rule_and_layer_are_named(tmp_path):
    tech = Tech(kit_copy(tmp_path))
    with pytest.raises(TechError, match="rule Cnt_zz not found"):
        tech.rule("Cnt_zz")
    with pytest.raises(TechError, match="layer Nokit.drawing not found"):
        tech.layer("Nokit")


def test_garbled_layer_table_fails(tmp_path):
    root = kit_copy(tmp_path)
    (root / LAYER_PROPERTIES).write_text("<layer-properties><properties>")
    with pytest.raises(TechError):
        Tech(root)


def test_off_grid_coordinate_is_refused(tech):
    canvas = Canvas(tech, "grid")
    canvas.box("Activ", 0, 0, 300, 300)
    with pytest.raises(DrawError, match="off the 5 nm grid"):
        canvas.box("Activ", 0, 0, 302, 300)


# ---- kit maxima --------------------------------------------------------------

def test_maxima_come_from_the_kit(tech):
    for device in MOS_DEVICES:
        assert (tech.max_w(device), tech.max_l(device), tech.max_fingers(device)) == (10, 10, 100)
    for device in ("rppd", "cap_cmim"):
        assert (tech.max_w(device), tech.max_l(device), tech.max_fingers(device)) == (
            1000, 1000, None)


MAXIMUM_KEYS = sorted({key for keys in MAXIMA.values() for key in keys if key})


def maxima(tech, key):
    device = next(device for device, keys in MAXIMA.items() if key in keys)
    return tech.max_w(device), tech.max_l(device), tech.max_fingers(device)


@pytest.mark.parametrize("key", MAXIMUM_KEYS)
@pytest.mark.parametrize("value", [None, "ten", "10q", "", ["10u"]],
                         ids=["missing", "word", "suffix", "empty", "list"])
def test_missing_or_garbled_maximum_is_named(tmp_path, key, value):
    tech = kit_with(tmp_path, key, value)
    with pytest.raises(TechError, match=f"rule {key} (not found|is not a number)"):
        maxima(tech, key)


@pytest.mark.parametrize("key", [key for key in MAXIMUM_KEYS if key.endswith("NG")])
@pytest.mark.parametrize("value", ["100.5", "0"])
def test_finger_maximum_must_be_a_whole_count(tmp_path, key, value):
    tech = kit_with(tmp_path, key, value)
    with pytest.raises(TechError, match=f"rule {key} is not a whole count"):
        maxima(tech, key)
