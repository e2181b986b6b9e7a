# ----------------------------------------------------------------------------
# test_resistors.py          rppd pairs: views, checks and refusals
# ----------------------------------------------------------------------------

import os
import subprocess

import klayout.db as kdb
import pytest

from conftest import CASES, build_all
from licmatch import checks, resistors, views
from licmatch.record import RecordError, load

RESISTORS = sorted(CASES.glob("rppd_*.toml"))
REFUSED = sorted((CASES / "refused").glob("rppd_*.toml"))


@pytest.fixture(scope="module")
def built(tmp_path_factory, tech):
    return build_all(RESISTORS, tech, tmp_path_factory.mktemp("resistors"))


def test_records_hold_the_named_pairs():
    names = {path.stem for path in RESISTORS}
    assert {"rppd_pair_abba", "rppd_pair_long"} <= names
    assert len(names) >= 3


# ---- views ---------------------------------------------------------------------

@pytest.mark.parametrize("path", RESISTORS, ids=lambda p: p.stem)
def test_record_builds_every_view(built, path):
    _, paths = built[path.stem]
    for view in ("gds", "spice", "sym"):
        assert paths[view].is_file() and paths[view].stat().st_size > 0


@pytest.mark.parametrize("path", RESISTORS, ids=lambda p: p.stem)
def test_subcircuit_and_symbol_pins_agree(built, path):
    record, paths = built[path.stem]
    spice_pins = views.spice_pins(paths["spice"].read_text(), record.name)
    symbol_pins = views.symbol_pins(paths["sym"].read_text())
    assert spice_pins == symbol_pins == record.pins()


@pytest.mark.parametrize("path", RESISTORS, ids=lambda p: p.stem)
def test_cell_is_flat_and_drawn_on_kit_layers(built, tech, path):
    record, paths = built[path.stem]
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    assert [cell.name for cell in layout.each_cell()] == [record.name]
    drawn = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for name in ("GatPoly", "PolyRes", "HeatRes", "pSD", "SalBlock", "EXTBlock", "Cont",
                 "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        assert tech.layer(name) in drawn, name


def test_device_lines_chain_the_segments_and_list_the_dummies(tech):
    record = load(CASES / "rppd_pair_abba.toml", tech)
    rows = resistors.place(record, tech)
    assert resistors.device_lines(record, rows) == [
        "XA1 aa a_mid1 vss rppd w=1u l=5u b=0 m=2",
        "XA2 a_mid1 ba vss rppd w=1u l=5u b=0 m=2",
        "XB1 ab b_mid1 vss rppd w=1u l=5u b=0 m=2",
        "XB2 b_mid1 bb vss rppd w=1u l=5u b=0 m=2",
        "XDUMMY vss vss vss rppd w=1u l=5u b=0 m=4",
    ]


def test_dummy_rows_of_a_map_are_counted(tech):
    record = load(CASES / "rppd_pair_map.toml", tech)
    rows = resistors.place(record, tech)
    assert len(rows) == 4
    assert resistors.device_lines(record, rows)[-1] == "XDUMMY sub sub sub rppd w=0.5u l=4u b=0 m=16"


@pytest.mark.usefixtures("ngspice")
def test_subcircuit_simulates_with_the_kit_model(built, tech, tmp_path):
    record, paths = built["rppd_pair_abba"]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    deck = tmp_path / "pair.sp"
    deck.write_text("\n".join([
        "* rppd_pair_abba: resistance of each letter",
        f".lib {models}/models/cornerRES.lib res_typ",
        f".include {paths['spice']}",
        "X1 aa 0 ab 0 0 rppd_pair_abba",
        "Va aa 0 1",
        "Vb ab 0 1",
        ".control",
        f"pre_osdi {models}/osdi/r3_cmc.osdi",
        "op",
        "print -1/i(va)",
        "print -1/i(vb)",
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.strip().startswith("-1/i(")]
    assert len(values) == 2, result.stdout + result.stderr
    ohms_a, ohms_b = values
    expected = tech.rule("rppdG2_rspec") * record.l / record.w / record.multiplier["A"]
    assert ohms_a == pytest.approx(ohms_b, rel=1e-9)
    assert ohms_a == pytest.approx(expected, rel=0.1)


# ---- checks --------------------------------------------------------------------

@pytest.mark.parametrize("path", RESISTORS, ids=lambda p: p.stem)
def test_checks_pass_on_every_record(built, tech, path):
    record, paths = built[path.stem]
    verdicts = checks.run(record, paths["gds"], tech)
    expected = ["centroid", "neighbours", "dummies"] + ([] if record.ring == "none" else ["ring"])
    assert [v.check for v in verdicts] == expected
    failed = [v.line(record.name) for v in verdicts if not v.passed]
    assert not failed, failed


def test_every_segment_is_found_and_named(built, tech):
    record, paths = built["rppd_pair_long"]
    bodies, _ = resistors.read_bodies(record, paths["gds"], tech)
    units = resistors.classify(record, bodies)
    assert units.count("A") == units.count("B") == 4 * 4
    assert units.count("dummy") == 2 * 2 * 4
    assert "" not in units
    sizes = {(body.box.width(), body.box.height()) for body in bodies}
    assert sizes == {(500, 10000)}


def test_moved_segment_fails_the_centroid_check(tech, tmp_path):
    record = load(CASES / "rppd_pair_abba.toml", tech)

    def moved(record, tech):
        rows = resistors.place(record, tech)
        first = next(s for s in rows[0].segments if s.unit == "A")
        first.x -= 100
        return rows

    canvas, _ = resistors.draw(record, tech, placement=moved)
    gds = tmp_path / "moved.gds"
    canvas.write(gds)
    verdicts = {v.check: v for v in resistors.check(record, gds, tech)}
    assert not verdicts["centroid"].passed
    assert verdicts["centroid"].figures["offset"][0] == pytest.approx(-12.5)


def test_missing_segments_fail(tech, tmp_path):
    record = load(CASES / "rppd_pair_abba.toml", tech)

    def without_b(record, tech):
        rows = resistors.place(record, tech)
        rows[0].segments = [s for s in rows[0].segments if s.unit != "B"]
        rows[0].bottom_nets = [n for n in rows[0].bottom_nets if not n.endswith("b")]
        return rows

    canvas, _ = resistors.draw(record, tech, placement=without_b)
    gds = tmp_path / "without_b.gds"
    canvas.write(gds)
    verdict = resistors.check(record, gds, tech)[0]
    assert not verdict.passed
    assert "B has 0 fingers" in verdict.detail


# ---- refusals ------------------------------------------------------------------

@pytest.mark.parametrize("path", REFUSED, ids=lambda p: p.stem)
def test_refused_records(tech, path):
    with pytest.raises(RecordError) as error:
        load(path, tech)
    key = {"rppd_w_under_min": "w", "rppd_segment_under_min": "l"}[path.stem]
    assert error.value.key == key
    assert "kit minimum" in error.value.reason
