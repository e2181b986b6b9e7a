# ----------------------------------------------------------------------------
# test_lna_figures.py        NEF and PEF against a hand calculation
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "blocks" / "lna"))

import figures  # noqa: E402

# ss_hot_low, 6 uVrms over the whole band, 5.7 uA from 1.08 V, 10 kHz
TEMPERATURE = 358.15
NOISE = 6e-6
CURRENT = 5.7e-6
BANDWIDTH = 10e3
SUPPLY = 1.08


def test_nef_matches_hand_calculation():
    # hand values: U_T = 30.863 mV, 4kT = 1.97792e-20 J,
    # pi U_T 4kT BW = 1.91777e-17 V W, 2 I_tot over that = 5.94441e11 1/V^2,
    # square root 7.71000e5 1/V, times 6 uVrms
    assert figures.nef(NOISE, CURRENT, BANDWIDTH, TEMPERATURE) == pytest.approx(
        4.62600, rel=1e-4)


def test_pef_is_nef_squared_times_supply():
    # 4.62600^2 x 1.08 V
    assert figures.pef(NOISE, CURRENT, BANDWIDTH, SUPPLY,
                       TEMPERATURE) == pytest.approx(23.1119, rel=1e-4)


def test_wider_band_with_its_own_noise_keeps_nef_high():
    # 30 kHz with the noise of that whole band (7.13 uVrms), design review
    # record section 3.5, against the same 6 uVrms wrongly kept
    whole = figures.nef(7.13e-6, CURRENT, 30e3, TEMPERATURE)
    clipped = figures.nef(NOISE, CURRENT, 30e3, TEMPERATURE)
    assert whole == pytest.approx(3.1738, rel=1e-4)
    assert clipped == pytest.approx(2.6708, rel=1e-4)
    assert figures.pef(7.13e-6, CURRENT, 30e3, SUPPLY, TEMPERATURE) == \
        pytest.approx(10.879, rel=1e-4)


def test_nef_scales_as_square_root_of_current_over_bandwidth():
    base = figures.nef(NOISE, CURRENT, BANDWIDTH, TEMPERATURE)
    assert figures.nef(NOISE, 4 * CURRENT, BANDWIDTH, TEMPERATURE) == \
        pytest.approx(2 * base)
    assert figures.nef(NOISE, CURRENT, 4 * BANDWIDTH, TEMPERATURE) == \
        pytest.approx(base / 2)


@pytest.mark.parametrize("arguments", [(0, CURRENT, BANDWIDTH),
                                       (NOISE, -1e-6, BANDWIDTH),
                                       (NOISE, CURRENT, 0)])
def test_non_positive_input_fails(arguments):
    with pytest.raises(ValueError):
        figures.nef(*arguments)
    with pytest.raises(ValueError):
        figures.pef(NOISE, CURRENT, BANDWIDTH, 0)
