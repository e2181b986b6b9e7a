# ----------------------------------------------------------------------------
# test_tech.py               kit data read at run time
# ----------------------------------------------------------------------------

import shutil

import pytest

from licmatch.draw import Canvas, DrawError
from licmatch.tech import LAYER_PROPERTIES, TECH_JSON, Tech, TechError, pdk_root


def test_layers_and_rules_come_from_the_kit(tech):
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("Metal1.text") == (8, 25)
    assert tech.nm("Cnt_a") == 160
    assert tech.grid_nm == 5
    assert tech.min_w("sg13_lv_nmos") == 0.15
    assert tech.min_l("sg13_hv_nmos") == 0.45


def kit_copy(tmp_path):
    root = tmp_path / "kit"
    for relative in (TECH_JSON, LAYER_PROPERTIES):
        target = root / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / relative, target)
    return root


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
