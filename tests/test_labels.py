# ----------------------------------------------------------------------------
# test_labels.py             cells whose labels are not on the text layers
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import CASES
from licmatch import checks, cli
from licmatch.build import build
from licmatch.checks.extract import CheckError
from licmatch.record import load

PAIR = CASES / "pair_n_min.toml"


def relabel(gds, tech, target, names=("Metal1.text", "Metal3.text")):
    """Move every label of the named text layers onto the layer target."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    destination = layout.layer(*target)
    moved = 0
    for name in names:
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        for shape in list(cell.shapes(index).each()):
            if shape.is_text():
                cell.shapes(destination).insert(shape.text)
                cell.shapes(index).erase(shape)
                moved += 1
    layout.write(str(gds))
    return moved


def test_labels_on_an_older_label_layer_are_named(tech, tmp_path, capsys):
    gds = build(load(PAIR, tech), tech, tmp_path)["gds"]
    assert relabel(gds, tech, (8, 1)) > 0
    with pytest.raises(CheckError) as caught:
        checks.run(load(PAIR, tech), gds, tech)
    message = str(caught.value)
    assert "holds no labels on the text layers that the checks read" in message
    assert "Metal1.text (8/25) and Metal3.text (30/25)" in message
    assert "it holds labels on 8/1 (" in message
    assert cli.main(["check", str(PAIR), str(gds)]) == 1
    assert "Metal1.text (8/25) and Metal3.text (30/25)" in capsys.readouterr().err


def test_cell_with_no_label_at_all_is_named(tech, tmp_path):
    gds = build(load(PAIR, tech), tech, tmp_path)["gds"]
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    for name in ("Metal1.text", "Metal3.text"):
        index = layout.find_layer(*tech.layer(name))
        if index is not None:
            cell.shapes(index).clear()
    layout.write(str(gds))
    with pytest.raises(CheckError) as caught:
        checks.run(load(PAIR, tech), gds, tech)
    assert str(caught.value).endswith("Metal1.text (8/25) and Metal3.text (30/25)")


def test_one_label_on_a_text_layer_is_enough_to_read(tech, tmp_path):
    gds = build(load(PAIR, tech), tech, tmp_path)["gds"]
    relabel(gds, tech, (8, 1), names=("Metal1.text",))
    verdicts = checks.run(load(PAIR, tech), gds, tech)
    assert {v.check for v in verdicts} >= {"centroid", "neighbours"}
