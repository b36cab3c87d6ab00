import math
import re
from pathlib import Path

import numpy as np
import pytest

from babrix import noise

F0 = 900e6
DECK = Path(__file__).resolve().parent.parent / "benches" / "noise.sp"


def printed(**changes):
    """Figures of a chain with 100 fs rising and 300 fs falling edges, and 100 fs of white jitter on both."""
    figures = {
        "noise_rise_v": 3e-3,
        "noise_fall_v": 6e-3,
        "white_noise_rise_v": 3e-3,
        "white_noise_fall_v": 2e-3,
        "slope_rise_v_per_s": 3e10,
        "slope_fall_v_per_s": 2e10,
        "feedback_noise_share_pct": 2.5,
    }
    figures.update(changes)
    return figures


def white(rise_s, fall_s, slope_rise=3e10, slope_fall=2e10):
    """Figures whose white and whole noise both give the edge jitters rise_s and fall_s."""
    return printed(
        noise_rise_v=rise_s * slope_rise, white_noise_rise_v=rise_s * slope_rise,
        noise_fall_v=fall_s * slope_fall, white_noise_fall_v=fall_s * slope_fall,
        slope_rise_v_per_s=slope_rise, slope_fall_v_per_s=slope_fall,
    )


# jitter

def test_jitter_is_noise_over_slope():
    assert noise.jitter(3e-3, 3e10) == pytest.approx(100e-15, rel=1e-12)


def test_jitter_of_each_edge_and_their_rms():
    result = noise.estimate(printed(), F0)

    # 3 mV / 3e10 V/s = 100 fs, 6 mV / 2e10 V/s = 300 fs, sqrt((100^2 + 300^2) / 2) = 223.607 fs
    assert result["jitter_rise_fs"] == pytest.approx(100.0, rel=1e-9)
    assert result["jitter_fall_fs"] == pytest.approx(300.0, rel=1e-9)
    assert result["jitter_fs"] == pytest.approx(223.607, abs=1e-3)
    assert result["feedback_noise_share_pct"] == 2.5


@pytest.mark.parametrize("slopes, expected_fs", [((1e10, 3e10), (300.0, 100.0)), ((3e10, 1e10), (100.0, 300.0))])
def test_unequal_slopes_in_both_orders(slopes, expected_fs):
    slope_rise, slope_fall = slopes
    figures = printed(noise_rise_v=3e-3, noise_fall_v=3e-3, white_noise_rise_v=3e-3, white_noise_fall_v=3e-3,
                      slope_rise_v_per_s=slope_rise, slope_fall_v_per_s=slope_fall)
    result = noise.estimate(figures, F0)

    assert (result["jitter_rise_fs"], result["jitter_fall_fs"]) == pytest.approx(expected_fs, rel=1e-9)
    assert result["jitter_fs"] == pytest.approx(223.607, abs=1e-3)
    assert result["white_jitter_fs"] == pytest.approx(223.607, abs=1e-3)
    # pi^2 * 9e8 * (1e-26 + 9e-26) / 2 = 4.4413e-16, so -153.525 dBc/Hz whichever edge is the slow one
    assert result["floor_peak_dbc_hz"] == pytest.approx(-153.525, abs=1e-3)


# noise floor

def test_floor_of_one_picosecond_by_hand():
    result = noise.estimate(white(1e-12, 1e-12), F0)

    # L = pi^2 f0 (sigma_rise^2 + sigma_fall^2) / (2 sin^2 phi)
    # at phi = 90: 9.8696 * 9e8 * (1e-24 + 1e-24) / 2 = 8.8826e-15, and 10 log10(8.8826e-15) = -140.515
    assert result["white_jitter_fs"] == pytest.approx(1000.0, rel=1e-9)
    assert result["floor_peak_dbc_hz"] == pytest.approx(-140.515, abs=1e-3)
    # at phi_c, sin^2(atan(1/2)) = 0.2, so 10 log10(1/0.2) = 6.990 dB higher
    assert result["floor_phic_dbc_hz"] == pytest.approx(-140.515 + 6.990, abs=1e-3)


def test_floor_of_unequal_edges_by_hand():
    # 9.8696 * 9e8 * (1e-24 + 4e-24) / 2 = 2.2207e-14, and 10 log10(2.2207e-14) = -136.535
    assert noise.floor_dbc_hz(1e-12, 2e-12, F0, 90.0) == pytest.approx(-136.535, abs=1e-3)
    assert noise.floor_dbc_hz(2e-12, 1e-12, F0, 90.0) == pytest.approx(-136.535, abs=1e-3)


def test_floor_takes_the_white_noise_alone():
    figures = printed(noise_rise_v=3e-2, noise_fall_v=2e-2, white_noise_rise_v=1.5e-2, white_noise_fall_v=1e-2)
    result = noise.estimate(figures, F0)

    # 1 ps on both edges, 0.5 ps of it white: 9.8696 * 9e8 * (2.5e-25 + 2.5e-25) / 2 = 2.2207e-15,
    # so -146.535 dBc/Hz, where the whole jitter would give -140.515
    assert result["jitter_fs"] == pytest.approx(1000.0, rel=1e-9)
    assert result["white_jitter_fs"] == pytest.approx(500.0, rel=1e-9)
    assert result["floor_peak_dbc_hz"] == pytest.approx(-146.535, abs=1e-3)


def test_floor_against_phi():
    peak = noise.floor_dbc_hz(1e-12, 1e-12, F0, 90.0)

    # sin^2(30 deg) = 1/4, so the carrier power drops by 4 and the floor rises by 10 log10(4) = 6.02 dB
    assert noise.floor_dbc_hz(1e-12, 1e-12, F0, 30.0) - peak == pytest.approx(6.0206, abs=1e-4)
    assert noise.floor_dbc_hz(1e-12, 1e-12, F0, 150.0) - peak == pytest.approx(6.0206, abs=1e-4)
    assert noise.floor_dbc_hz(2e-12, 2e-12, F0, 90.0) - peak == pytest.approx(6.0206, abs=1e-4)
    assert noise.floor_dbc_hz(1e-12, 1e-12, 2 * F0, 90.0) - peak == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("phi_deg", [90.0, 30.0])
def test_floor_agrees_with_jittered_edges(phi_deg):
    """Both branches as square waves with white edge jitter, the fundamental taken exactly each cycle."""
    rng = np.random.default_rng(1)
    cycles, sigma_rise, sigma_fall = 200_000, 1e-12, 2e-12
    omega = 2 * math.pi * F0
    phi = math.radians(phi_deg)

    def fundamental():
        rise = sigma_rise * rng.standard_normal(cycles)
        fall = 0.5 / F0 + sigma_fall * rng.standard_normal(cycles)
        return (np.exp(-1j * omega * rise) - np.exp(-1j * omega * fall)) / (2j * math.pi)

    output = fundamental() * np.exp(1j * phi) - fundamental() * np.exp(-1j * phi)
    carrier = output.mean()
    # white noise of one sample a cycle spreads its power evenly over f0
    floor = 10 * math.log10(np.mean(abs(output - carrier) ** 2) / (F0 * abs(carrier) ** 2))

    assert floor == pytest.approx(noise.floor_dbc_hz(sigma_rise, sigma_fall, F0, phi_deg), abs=0.05)


# bad input

def test_missing_figure_fails():
    figures = printed()
    del figures["slope_fall_v_per_s"]
    with pytest.raises(noise.NoiseError, match="slope_fall_v_per_s is missing"):
        noise.estimate(figures, F0)


def test_repeated_figure_fails():
    pairs = [*printed().items(), ("noise_rise_v", 3e-3)]
    with pytest.raises(noise.NoiseError, match="given twice"):
        noise.estimate(pairs, F0)
    with pytest.raises(noise.NoiseError, match="given twice"):
        noise.estimate({**printed(), "NOISE_RISE_V": 3e-3}, F0)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -3e-3, "3e-3", "garbled", None, True])
def test_bad_value_fails(value):
    with pytest.raises(noise.NoiseError, match="noise_rise_v"):
        noise.estimate(printed(noise_rise_v=value), F0)


@pytest.mark.parametrize("figures", [None, "noise_rise_v = 3e-3", [("noise_rise_v",)], 42])
def test_garbled_figures_fail(figures):
    with pytest.raises(noise.NoiseError):
        noise.estimate(figures, F0)


def test_inconsistent_figures_fail():
    with pytest.raises(noise.NoiseError, match="white_noise_fall_v is larger"):
        noise.estimate(printed(white_noise_fall_v=7e-3), F0)
    with pytest.raises(noise.NoiseError, match="above 100"):
        noise.estimate(printed(feedback_noise_share_pct=101.0), F0)


@pytest.mark.parametrize("f0", [0.0, -F0, math.nan, "900e6"])
def test_bad_carrier_fails(f0):
    with pytest.raises(noise.NoiseError, match="f0"):
        noise.estimate(printed(), f0)


@pytest.mark.parametrize("phi_deg", [0.0, 180.0, -30.0])
def test_no_carrier_fails(phi_deg):
    with pytest.raises(noise.NoiseError):
        noise.floor_dbc_hz(1e-12, 1e-12, F0, phi_deg)


def test_noise_error_is_a_value_error():
    assert issubclass(noise.NoiseError, ValueError)


# deck

def test_deck_prints_every_figure_once():
    names = []
    for line in DECK.read_text().splitlines():
        if re.match(r"\s*print\s", line):
            names += line.split()[1:]
    for name in noise.PRINTED:
        assert names.count(name) == 1, name
