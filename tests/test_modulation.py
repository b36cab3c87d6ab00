import math

import numpy as np
import pytest

from babrix import modulation

PHI_DEG = np.linspace(0.0, 90.0, 91)
PHI = np.radians(PHI_DEG)


def ideal_gain(g0=1.0, theta0=0.0):
    return g0 * np.sin(PHI) * np.exp(1j * theta0)


def tone(frequency, power, length):
    time = np.arange(length) / modulation.SAMPLE_RATE
    return math.sqrt(power) * np.exp(2j * np.pi * frequency * time)


@pytest.fixture(scope="module")
def signal():
    return modulation.qam_signal()


# outphasing split

def test_split_rebuilds_the_signal(signal):
    peak = np.max(np.abs(signal))
    theta_a, theta_b = modulation.outphase(signal, peak)

    assert np.max(np.abs(modulation.recombine(theta_a, theta_b, peak) - signal)) < 1e-14 * peak
    assert np.max(np.abs(modulation.recombine(theta_b, theta_a, peak) + signal)) < 1e-14 * peak


def test_branch_a_leads_by_phi():
    peak = 2.0
    samples = peak * np.array([math.sin(math.radians(30)) * np.exp(1j * math.radians(40)), 1.0, 0.0])
    theta_a, theta_b = modulation.outphase(samples, peak)

    assert np.degrees(theta_a) == pytest.approx([70.0, 90.0, 0.0], abs=1e-12)
    assert np.degrees(theta_b) == pytest.approx([10.0, -90.0, 0.0], abs=1e-12)


def test_amplitude_above_the_peak_raises():
    with pytest.raises(modulation.ModulationError, match="can't be outphased"):
        modulation.outphase(np.array([0.5, 1.001]), 1.0)


# error vector magnitude

@pytest.mark.parametrize("g0, theta0", [(1.0, 0.0), (0.37, 2.5), (4.2, -1.9)])
def test_ideal_amplifier_has_no_error(signal, g0, theta0):
    result = modulation.linearity(PHI_DEG, ideal_gain(g0, theta0))

    assert result["evm_pct_plain"] < 1e-10
    assert result["evm_pct_predistorted"] < 1e-10
    assert result["acpr_dbc_plain"] == pytest.approx(modulation.acpr_dbc(signal), abs=1e-6)
    assert result["acpr_dbc_predistorted"] == pytest.approx(modulation.acpr_dbc(signal), abs=1e-6)


def test_two_gain_levels_give_their_closed_form_evm():
    # least squares leaves EVM^2 = P1 P2 (g1 - g2)^2 / ((g1^2 P1 + g2^2 P2) (P1 + P2))
    rng = np.random.default_rng(5)
    counts, levels, gains = (300, 700), (0.4, 1.3), (0.8, 1.05)
    amplitude = np.repeat(levels, counts)
    reference = amplitude * np.exp(2j * np.pi * rng.random(amplitude.size))
    output = 0.6 * np.exp(0.7j) * np.repeat(gains, counts) * reference

    power_low, power_high = (count * level**2 for count, level in zip(counts, levels))
    gain_low, gain_high = gains
    expected = 100 * math.sqrt(power_low * power_high * (gain_low - gain_high) ** 2
                               / ((gain_low**2 * power_low + gain_high**2 * power_high) * (power_low + power_high)))

    assert modulation.evm_of_symbols(output, reference) == pytest.approx(expected, rel=1e-6)


def test_receive_filter_recovers_the_constellation(signal):
    symbols = modulation.qam_symbols()[modulation.SPAN_SYMBOLS:modulation.SYMBOLS - modulation.SPAN_SYMBOLS]

    assert modulation.evm_of_symbols(modulation.symbol_samples(signal), symbols) < 0.5


# predistortion

def test_predistortion_removes_a_known_distortion(signal):
    result = modulation.linearity(PHI_DEG, np.sin(PHI) ** 1.3 * np.exp(0.4j * PHI))

    assert 5.0 < result["evm_pct_plain"] < 10.0
    assert result["evm_pct_predistorted"] < 0.005
    assert result["acpr_dbc_plain"] > -30.0
    assert result["acpr_dbc_predistorted"] == pytest.approx(modulation.acpr_dbc(signal), abs=0.2)


def test_lut_commands_the_inverse_phi_and_phase():
    amplifier = modulation.amplifier_table(PHI_DEG, np.sin(PHI) * np.exp(0.4j * PHI))
    lut = modulation.predistortion_lut(amplifier, entries=257)
    half = 128

    assert lut.amplitude[half] == 0.5
    assert lut.phi_deg[half] == pytest.approx(30.0, abs=1e-9)
    assert lut.phase_correction[half] == pytest.approx(0.4 * (math.pi / 2 - math.pi / 6), abs=1e-12)
    assert lut.phase_correction[-1] == pytest.approx(0.0, abs=1e-12)


def test_lut_clips_below_the_null_floor():
    # |sin(phi) - 0.05| dips to zero near 2.9 deg, so the rising part starts at the 3 deg point
    amplifier = modulation.amplifier_table(PHI_DEG, np.sin(PHI) - 0.05)
    lut = modulation.predistortion_lut(amplifier)
    made = np.abs(modulation.gain_at(amplifier, lut.drive)) / abs(amplifier.peak_gain)
    floor = (math.sin(math.radians(3.0)) - 0.05) / 0.95

    assert lut.phi_deg.min() == pytest.approx(3.0, abs=1e-9)
    assert made == pytest.approx(np.maximum(lut.amplitude, floor), abs=1e-12)


def test_lut_needs_a_rising_gain():
    amplifier = modulation.amplifier_table(PHI_DEG, np.cos(PHI) + 0.1)
    with pytest.raises(modulation.ModulationError, match="does not rise"):
        modulation.predistortion_lut(amplifier)


# peak-to-average power ratio

def test_signal_papr_and_seed(signal):
    assert modulation.papr_db(signal) == pytest.approx(6.1, abs=0.1)
    assert np.array_equal(modulation.qam_signal(), signal)


def test_papr_definition():
    few_peaks = np.ones(10000)
    few_peaks[:100] = 2.0
    one_spike = np.ones(100000)
    one_spike[0] = 10.0

    assert modulation.papr_db(np.exp(1j * np.linspace(0, 50, 1000))) == pytest.approx(0.0, abs=1e-12)
    assert modulation.papr_db(few_peaks) == pytest.approx(10 * math.log10(4 / 1.03), abs=1e-9)
    assert modulation.papr_db(one_spike) == pytest.approx(10 * math.log10(1 / 1.00099), abs=1e-9)


# adjacent channel power

@pytest.mark.parametrize("side", [-1, 1])
def test_adjacent_tone_gives_its_power_ratio(signal, side):
    tone_power = 0.01
    with_tone = signal + tone(side * modulation.CHANNEL_SPACING, tone_power, signal.size)

    assert modulation.acpr_dbc(with_tone) == pytest.approx(10 * math.log10(tone_power), abs=0.2)


def test_tones_outside_the_adjacent_channels_do_not_count(signal):
    alternate = tone(2 * modulation.CHANNEL_SPACING, 0.01, signal.size)
    in_band = tone(0.25 * modulation.CHANNEL_BANDWIDTH, 0.01, signal.size)

    assert modulation.acpr_dbc(signal + alternate) < -45.0
    assert modulation.acpr_dbc(signal + in_band) < -45.0


def test_spectrum_holds_the_signal_power(signal):
    # the offset puts a quarter of the power at 0 Hz, which a detrended estimate would lose
    offset = signal + 0.5
    frequency, density = modulation.power_spectrum(offset)
    power = np.mean(np.abs(offset) ** 2)

    assert np.all(np.diff(frequency) > 0)
    assert np.sum(density) * (frequency[1] - frequency[0]) == pytest.approx(power, rel=0.02)
    assert modulation.band_power(frequency, density, 0.0, modulation.CHANNEL_BANDWIDTH) == pytest.approx(power, rel=0.02)


# malformed input

def test_errors_are_value_errors():
    assert issubclass(modulation.ModulationError, ValueError)


@pytest.mark.parametrize(
    "phi_deg, gain, message",
    [
        (PHI_DEG[::-1], ideal_gain()[::-1], "rise strictly"),
        (np.r_[PHI_DEG[:45], PHI_DEG[44:]], np.r_[ideal_gain()[:45], ideal_gain()[44:]], "rise strictly"),
        (PHI_DEG[:-1], ideal_gain()[:-1], "from 0 to 90"),
        (PHI_DEG[1:], ideal_gain()[1:], "from 0 to 90"),
        (np.linspace(0.0, 100.0, 91), ideal_gain(), "from 0 to 90"),
        (PHI_DEG, np.r_[ideal_gain()[:10], np.nan, ideal_gain()[11:]], "gain of the table is not finite"),
        (np.r_[PHI_DEG[:-1], np.inf], ideal_gain(), "phi of the table is not finite"),
        (PHI_DEG, ideal_gain()[:-1], "91 phi points against 90 gains"),
        (np.vstack([PHI_DEG, PHI_DEG]), np.vstack([ideal_gain(), ideal_gain()]), "one-dimensional"),
        ([90.0], [1.0], "at least two"),
        ([], [], "at least two"),
        (PHI_DEG, np.r_[ideal_gain()[:-1], 0.0], "gain at 90 deg is zero"),
        (["zero", "ninety"], [0.0, 1.0], "not numeric"),
    ],
)
def test_malformed_table_raises(phi_deg, gain, message):
    with pytest.raises(modulation.ModulationError, match=message):
        modulation.amplifier_table(phi_deg, gain)


@pytest.mark.parametrize(
    "call",
    [
        lambda empty: modulation.papr_db(empty),
        lambda empty: modulation.outphase(empty, 1.0),
        lambda empty: modulation.amplify(empty, modulation.amplifier_table(PHI_DEG, ideal_gain()), 1.0),
        lambda empty: modulation.evm_pct(empty, empty),
        lambda empty: modulation.evm_of_symbols(empty, empty),
        lambda empty: modulation.acpr_dbc(empty),
    ],
)
def test_empty_signal_raises(call):
    with pytest.raises(modulation.ModulationError, match="empty"):
        call(np.array([], dtype=complex))


def test_malformed_signal_raises(signal):
    with pytest.raises(modulation.ModulationError, match="not finite"):
        modulation.papr_db(np.r_[signal[:10], np.nan])
    with pytest.raises(modulation.ModulationError, match="not timed"):
        modulation.evm_pct(signal[:-1], signal[:-1])
    with pytest.raises(modulation.ModulationError, match="against"):
        modulation.evm_pct(signal, signal[:-16])
    with pytest.raises(modulation.ModulationError, match="peak amplitude"):
        modulation.outphase(signal, 0.0)


@pytest.mark.parametrize("lower, upper", [(0.001, 0.01), (0.01, 0.001)])
def test_acpr_takes_the_worse_side(signal, lower, upper):
    both = signal + tone(-modulation.CHANNEL_SPACING, lower, signal.size) + tone(modulation.CHANNEL_SPACING, upper, signal.size)

    assert modulation.acpr_dbc(both) == pytest.approx(-20.0, abs=0.2)


def test_spectrum_has_the_raised_cosine_edge(signal):
    # at 3.0 MHz the raised cosine of roll-off 0.28 at 5 Msym/s is 0.5 (1 + cos(pi / 0.28 * (0.6 - 0.36))), -13.1 dB
    frequency, density = modulation.power_spectrum(signal)
    passband = np.mean(density[np.abs(frequency) < 1.0e6])
    edge = np.mean(density[np.abs(np.abs(frequency) - 3.0e6) < 0.05e6])
    assert 10 * np.log10(edge / passband) == pytest.approx(-13.1, abs=1.5)
