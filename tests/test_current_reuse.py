# ----------------------------------------------------------------------------
# test_current_reuse.py      current-reuse noise study and its planted bug
# ----------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "blocks" / "lna" / "studies" / "current_reuse"
FAULT = ROOT / "tests" / "faults" / "current_reuse_half_gmp.patch"

# loaded under its own name, because blocks carry no package files
spec = importlib.util.spec_from_file_location("current_reuse_study",
                                              STUDY / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
tables = study.tables

ROW = re.compile(r"^(hv_plan|hv_wide_p|lv) +(tt|ss_hot_low|ff_cold_high) ")


@pytest.fixture(scope="module")
def rows(tmp_path_factory, ngspice):
    return study.study(tmp_path_factory.mktemp("current_reuse"))


# ---- hand value --------------------------------------------------------------

def test_hand_ratio_is_one_half_for_equal_devices():
    assert study.hand_ratio(40e-6, 40e-6, 0.8, 0.8) == pytest.approx(0.5)
    assert study.hand_ratio(40e-6, 40e-6, 0.8, 1.6) == pytest.approx(0.75)
    assert study.hand_ratio(40e-6, 0.0, 0.8, 0.8) == pytest.approx(1.0)


# ---- study -------------------------------------------------------------------

@pytest.mark.usefixtures("ngspice")
def test_every_row_agrees_with_the_hand_value(rows):
    assert len(rows) == len(study.VARIANTS) * len(study.CORNERS)
    for row in rows:
        label = f"{row['variant']} {row['corner']}"
        assert row["saturated"], label
        assert row["flicker"] < 0.01, label
        assert abs(row["simulated"] / row["hand"] - 1) <= study.TOLERANCE, label
        assert study.agrees(row), label


@pytest.mark.usefixtures("ngspice")
def test_ratio_is_near_one_half_only_with_thick_oxide(rows):
    by_case = {(row["variant"], row["corner"]): row for row in rows}
    for corner in study.CORNERS:
        assert 0.45 < by_case[("hv_wide_p", corner)]["simulated"] < 0.55
        assert 0.58 < by_case[("hv_plan", corner)]["simulated"] < 0.66
        assert by_case[("lv", corner)]["simulated"] > 0.75
        assert by_case[("lv", corner)]["gamma_p"] > 1.8 * by_case[("lv", corner)]["gamma_n"]


def test_unparsed_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "run_ngspice", lambda text, folder, name:
                        "stage nmos_only\ninoise_spectrum = 1e-8\n")
    with pytest.raises(tables.TableError, match="no value"):
        study.simulate(study.VARIANTS[0], "tt", tmp_path)


# ---- planted bug -------------------------------------------------------------

def copy_of_study(destination):
    lna = destination / "blocks" / "lna"
    (lna / "studies").mkdir(parents=True)
    shutil.copytree(STUDY, lna / "studies" / "current_reuse",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "blocks" / "lna" / "tables", lna / "tables")
    shutil.copy(ROOT / "blocks" / "lna" / "tables.py", lna / "tables.py")
    return lna / "studies" / "current_reuse" / "study.py"


@pytest.mark.usefixtures("ngspice")
def test_half_pmos_transconductance_fails_the_check(tmp_path):
    script = copy_of_study(tmp_path / "copy")
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1"], cwd=tmp_path / "copy", stdin=patch,
                       check=True, capture_output=True)
    assert 'gm_p = pmos["gm_id"] * CURRENT / 2' in script.read_text()

    result = subprocess.run([sys.executable, str(script), "--runs",
                             str(tmp_path / "runs")],
                            capture_output=True, text=True)
    assert "Traceback" not in result.stderr, result.stderr
    lines = [line for line in result.stdout.splitlines() if ROW.match(line)]
    assert len(lines) == len(study.VARIANTS) * len(study.CORNERS)
    assert all(line.endswith("MISS") for line in lines), result.stdout
    assert "0 of 9 within 10 %" in result.stdout
    assert result.returncode == 1

    # the hand value's gm_p is half of the simulated one, the rest unchanged
    for line in lines:
        fields = line.split()
        hand_gm_p, simulated_gm_p = float(fields[3]), float(fields[5])
        assert hand_gm_p / simulated_gm_p == pytest.approx(0.5, rel=0.03), line
