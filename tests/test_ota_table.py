# ----------------------------------------------------------------------------
# test_ota_table.py          reading signoff sim output for the OTA table
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "lna"))

import ota_table                                   # noqa: E402

OUTPUT = """\
ota_op tt: idd_ua=5.4862, vds_tail_n_mv=156.33, vsd_tail_p_mv=159.79
row tail_n_headroom, met: 156.3298 mV (at least 100) at tt
Not a sign-off. Extracted netlists; runs in build/signoff/lna.sim.ota_op/spec
"""

SAMPLES = """\
offset tt mismatch: vos_mv=-0.15398..0.083793(sigma 0.168)
row offset, met on the schematic: 0.4693056 mV (at most 6) at tt, 3sigma of 2 samples
row offset_spread, missed on the schematic: 0.1681338 mV (at least 0.3) at tt, sigma of 2 samples
"""


def test_figures_of_one_bench_and_corner():
    figures = ota_table.parse_figures(OUTPUT, "ota_op", "tt")
    assert figures == {"idd_ua": 5.4862, "vds_tail_n_mv": 156.33, "vsd_tail_p_mv": 159.79}


def test_another_corner_is_not_taken():
    with pytest.raises(ota_table.TableError, match="no line of figures"):
        ota_table.parse_figures(OUTPUT, "ota_op", "ss_hot_low")


def test_a_garbled_figure_fails():
    with pytest.raises(ota_table.TableError, match="cannot read"):
        ota_table.parse_figures("ota_op tt: idd_ua=5.4x, vbp_mv=435", "ota_op", "tt")


def test_rows_met_and_missed_are_both_read():
    rows = ota_table.parse_rows(SAMPLES)
    assert rows == {"offset": 0.4693056, "offset_spread": 0.1681338}


def test_columns_keep_their_corner_and_netlist():
    table = {"ota_op.idd_ua": {("schematic", "tt"): 1.0, ("extracted", "tt"): 2.0,
                               ("schematic", "ff_cold_high"): 3.0}}
    lines = ota_table.rst(table).splitlines()
    assert lines[1].split() == ["figure", "tt", "sch", "tt", "ext", "ss_hot_low", "sch",
                                "ss_hot_low", "ext", "ff_cold_high", "sch", "ff_cold_high", "ext"]
    assert lines[3].split() == ["ota_op.idd_ua", "1.00", "2.00", "-", "-", "3.00", "-"]
