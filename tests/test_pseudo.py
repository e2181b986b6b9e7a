# ----------------------------------------------------------------------------
# test_pseudo.py             pseudo-resistor pairs, views, checks, refusals
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from conftest import CASES, build_all, cut_out, read, region
from licmatch import checks, cli, pseudo, views
from licmatch.build import build, netlist
from licmatch.checks.extract import Extraction
from licmatch.dimensions import DUMMY
from licmatch.record import RecordError, load

PAIRS = sorted(CASES.glob("pr_*.toml"))
REFUSED = CASES / "refused"

# file, key named in the refusal, words of the reason
REFUSALS = [
    ("pr_well_on_a.toml", "nets.A.w", "high-impedance end"),
    ("pr_well_on_gate.toml", "nets.B.w", "forward-bias the p+ junctions"),
    ("pr_even_fingers.toml", "fingers", "use an odd count"),
    ("pr_no_ring.toml", "ring", "its own n-well inside an nwell ring"),
    ("pr_not_common_centroid.toml", "pattern", "off the common centre"),
    ("pr_map.toml", "pattern", "stand in one row"),
    ("pr_nmos.toml", "device", "does not fit kind 'pseudo_res'"),
    ("pr_shorted.toml", "nets.A", "the element is shorted"),
    ("pr_parallel_letters.toml", "nets", "one element in parallel"),
    ("pr_inner_node_name.toml", "nets", "nb1 names an inner node of element B"),
    ("pr_body_key.toml", "nets.body", "names its nets under its device letters"),
]


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    return build_all(PAIRS, tech, tmp_path_factory.mktemp("pseudo"))


def devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def verdicts(record, gds, tech):
    return checks.run(record, gds, tech)


# ---- records -------------------------------------------------------------------

def test_pair_cases_cover_two_four_and_eight_stages(tech):
    stages = {load(path, tech).stages for path in PAIRS}
    assert {2, 4, 8} <= stages


def test_well_defaults_to_the_b_end(tech):
    record = load(CASES / "pr_pair_4st.toml", tech)
    assert record.net("A", "w") == "outn" and record.net("B", "w") == "outp"
    assert record.pins() == ["inp_gate", "outn", "vbp", "inn_gate", "outp"]


# ---- views ---------------------------------------------------------------------

@pytest.mark.parametrize("path", PAIRS, ids=lambda p: p.stem)
def test_subcircuit_and_symbol_pins_agree(built, path):
    record, paths = built[path.stem]
    pins = views.spice_pins(paths["spice"].read_text(), record.name)
    assert pins == views.symbol_pins(paths["sym"].read_text())
    assert pins == record.pins()


def test_device_lines_of_the_two_stage_pair(tech):
    record = load(CASES / "pr_pair_2st.toml", tech)
    assert pseudo.device_lines(record, pseudo.elements(record)) == [
        "XA1 aa ga na1 ba sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XA2 na1 ga ba ba sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XB1 ab gb nb1 bb sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XB2 nb1 gb bb bb sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XDUMMY0 aa aa aa ba sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XDUMMY1 ab ab ab bb sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XDUMMY2 ba ba ba ba sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
        "XDUMMY3 bb bb bb bb sg13_lv_pmos w=0.15u l=1u ng=1 m=1",
    ]


@pytest.mark.parametrize("path", PAIRS, ids=lambda p: p.stem)
def test_every_stage_is_its_own_device_line(built, path):
    record, paths = built[path.stem]
    lines = [w for w in devices(paths["spice"].read_text()) if not w[0].startswith("XDUMMY")]
    assert len(lines) == sum(record.multiplier.values()) * record.stages
    assert all(words[-1] == "m=1" and f"ng={record.fingers}" in words for words in lines)

    # each element is a chain from a to b through inner nodes that are no pins
    pins = record.pins()
    for letter in record.letters:
        a, b, g, w = (record.net(letter, t) for t in ("a", "b", "g", "w"))
        mine = [words for words in lines if words[2] == g and words[0][1] == letter]
        starts = [words for words in mine if words[1] == a]
        assert len(starts) == record.multiplier[letter]
        for first in starts:
            node, count = first[3], 1
            while node != b:
                step = [words for words in mine if words[1] == node]
                assert len(step) == 1 and node not in pins
                node, count = step[0][3], count + 1
            assert count == record.stages
        assert all(words[4] == w for words in mine)


def test_subcircuit_is_written_from_the_record_not_the_cell(tech, tmp_path):
    record = load(CASES / "pr_pair_8st.toml", tech)
    paths = build(record, tech, tmp_path)
    paths["gds"].unlink()
    assert netlist(record, pseudo.elements(record)) == paths["spice"].read_text()


# ---- dummies -------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pr_pair_2st", "pr_pair_hv_3f"])
def test_dummies_sit_on_their_end_net(built, tech, name):
    # a dummy on the well net would be a channel from a to b beside the element
    record, paths = built[name]
    extraction = Extraction(paths["gds"], tech, record.name)
    fingers = extraction.fingers()
    rows = pseudo.classify(record, fingers)
    assert sorted(rows.values()) == sorted(record.pattern[0])
    for index, letter in rows.items():
        a, b = (record.net(letter, t) for t in ("a", "b"))
        row = sorted((f for f in fingers if f.diffusion == index), key=lambda f: f.x)
        count = record.dummies * record.fingers
        ends = row[:count], row[-count:]
        assert all(f.unit == DUMMY for f in ends[0] + ends[1])
        assert all(f.unit == letter for f in row[count:-count])
        assert all(f.gate == a and f.left == a and f.right == a for f in ends[0])
        assert all(f.gate == b and f.left == b and f.right == b for f in ends[1])

    for words in devices(paths["spice"].read_text()):
        if words[0].startswith("XDUMMY"):
            drain, gate, source, body = words[1:5]
            assert drain == gate == source
            assert body in {record.net(x, "w") for x in record.letters}


# ---- wells and implants ----------------------------------------------------------

@pytest.mark.parametrize("path", PAIRS, ids=lambda p: p.stem)
def test_each_element_sits_in_its_own_nwell(built, tech, path):
    record, paths = built[path.stem]
    layout, cell = read(paths["gds"])
    gates = region(layout, cell, tech, "Activ") & region(layout, cell, tech, "GatPoly")
    wells = list(region(layout, cell, tech, "NWell").each())
    assert len(wells) == len(record.pattern[0])
    rows = region(layout, cell, tech, "pSD") & region(layout, cell, tech, "Activ")
    for well in wells:
        inside = rows.interacting(kdb.Region(well))
        assert inside.count() == 1
    assert (gates - region(layout, cell, tech, "NWell")).is_empty()


def test_thick_oxide_covers_every_gate(built, tech):
    _, paths = built["pr_pair_hv_3f"]
    layout, cell = read(paths["gds"])
    gates = region(layout, cell, tech, "Activ") & region(layout, cell, tech, "GatPoly")
    assert (gates - region(layout, cell, tech, "ThickGateOx")).is_empty()


# ---- geometry checks -----------------------------------------------------------

@pytest.mark.parametrize("path", PAIRS, ids=lambda p: p.stem)
def test_checks_pass(built, tech, path, capsys):
    record, paths = built[path.stem]
    found = verdicts(record, paths["gds"], tech)
    assert [v.check for v in found] == ["centroid", "neighbours", "dummies", "shorts"] + ["ring"] * sum(
        record.multiplier.values())
    assert all(v.passed for v in found), [v.detail for v in found if not v.passed]
    assert cli.main(["check", str(path), str(paths["gds"])]) == 0
    assert f"centroid {record.name} A,B: PASS" in capsys.readouterr().out


def moved_finger(record, gds, tech, out, shift):
    """The cell with the gate poly of A's first stage finger moved by shift nm in x."""
    extraction = Extraction(gds, tech, record.name)
    fingers = extraction.fingers()
    pseudo.classify(record, fingers)
    target = min((f for f in fingers if f.unit == "A"), key=lambda f: f.x)
    layout, cell = read(gds)
    poly = layout.find_layer(*tech.layer("GatPoly"))
    moved = [s for s in cell.shapes(poly).each() if s.box.overlaps(target.box)]
    assert moved
    for shape in moved:
        shape.transform(kdb.Trans(shift, 0))
    layout.write(str(out))
    return out


@pytest.mark.parametrize("name, shift", [("pr_pair_2st", 20), ("pr_pair_2st", 100),
                                         ("pr_pair_8st", 100), ("pr_quad_2st", 20),
                                         ("pr_quad_2st", 100)])
def test_moved_finger_fails_the_centroid(built, tech, tmp_path, name, shift):
    record, paths = built[name]
    gds = moved_finger(record, paths["gds"], tech, tmp_path / "moved.gds", shift)
    found = {v.check: v for v in verdicts(record, gds, tech)}
    assert not found["centroid"].passed, found["centroid"].detail
    assert not found["neighbours"].passed
    if shift == 20:
        # the stage is 10 nm off its diffusion's centre (two stages), clear of the contacts
        assert "worst A row" in found["centroid"].detail
        assert f"dx +{shift / 2 / 1000:.4f}" in found["centroid"].detail


def test_missing_row_fails_every_check(built, tech, tmp_path):
    # zero found fails: remove B's gates, so B's row holds no finger
    record, paths = built["pr_pair_2st"]
    layout, cell = read(paths["gds"])
    poly = layout.find_layer(*tech.layer("GatPoly"))
    middle = cell.bbox().center().x
    for shape in list(cell.shapes(poly).each()):
        if shape.box.left > middle:
            cell.shapes(poly).erase(shape)
    gds = tmp_path / "no_b.gds"
    layout.write(str(gds))
    found = verdicts(record, gds, tech)
    assert not found[0].passed and "B has 0 fingers" in found[0].detail
    assert not found[1].passed
    ring_b = [v for v in found if v.subject == "nwell B"]
    assert len(ring_b) == 1 and not ring_b[0].passed


def test_ring_with_one_side_cut_fails(built, tech, tmp_path):
    record, paths = built["pr_pair_4st"]
    layout, cell = read(paths["gds"])
    activ = region(layout, cell, tech, "Activ")
    ring = max((p for p in activ.each() if p.holes() == 1), key=lambda p: p.bbox().left)
    outer = ring.bbox()
    hole = (kdb.Region(outer) - kdb.Region(ring)).bbox()
    cut = kdb.Region(kdb.Box(hole.left, hole.top, hole.right, outer.top))
    cut_out(layout, cell, tech, cut)
    gds = tmp_path / "cut.gds"
    layout.write(str(gds))
    found = {v.subject: v for v in verdicts(record, gds, tech) if v.check == "ring"}
    assert found["nwell A"].passed
    assert not found["nwell B"].passed
    assert "0 closed Activ rings around the row" in found["nwell B"].detail


def test_ring_on_the_wrong_net_fails(built, tech, tmp_path):
    # renaming B's well pin leaves its ring on a net the record does not give B
    record, paths = built["pr_pair_hv_3f"]
    layout, cell = read(paths["gds"])
    text = layout.find_layer(*tech.layer("Metal3.text"))
    for shape in cell.shapes(text).each():
        if shape.text.string == "wellb":
            shape.text = kdb.Text("wellx", shape.text.trans)
    gds = tmp_path / "renamed.gds"
    layout.write(str(gds))
    found = {v.subject: v for v in verdicts(record, gds, tech) if v.check == "ring"}
    assert found["nwell A"].passed
    assert not found["nwell B"].passed


# ---- refusals --------------------------------------------------------------------

@pytest.mark.parametrize("name, key, words", REFUSALS)
def test_refusal_names_file_key_and_reason(tech, name, key, words):
    path = REFUSED / name
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.path == str(path)
    assert caught.value.key == key
    assert words in caught.value.reason


@pytest.mark.parametrize("name, key, words", REFUSALS[:3])
def test_refused_record_writes_no_view(tmp_path, capsys, name, key, words):
    out = tmp_path / "build"
    status = cli.main(["build", str(CASES / "pr_pair_2st.toml"), str(REFUSED / name),
                       "-o", str(out)])
    assert status != 0
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_side_by_side_letters_are_refused_for_a_mos_pair(tech, tmp_path):
    # only a pseudo-resistor, whose elements need wells of their own, may place AB
    text = (CASES / "pr_pair_2st.toml").read_text()
    path = tmp_path / "pair.toml"
    path.write_text(text.replace('kind       = "pseudo_res"', 'kind       = "pair"'))
    with pytest.raises(RecordError) as caught:
        load(path, tech)
    assert caught.value.key == "pattern"
    assert "off the common centre" in caught.value.reason
