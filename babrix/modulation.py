import dataclasses

import numpy as np
import scipy.signal

SEED = 1
SYMBOL_RATE = 5e6
SAMPLES_PER_SYMBOL = 16
SAMPLE_RATE = SYMBOL_RATE * SAMPLES_PER_SYMBOL
SYMBOLS = 4096
SPAN_SYMBOLS = 24

# the roll-off sets the PAPR, which comes out at 6.10 dB for this seed, span and length
ROLL_OFF = 0.28

# PAPR is the power that 0.01 % of the samples exceed (the CCDF at 1e-4) over the mean power
PAPR_PERCENTILE = 99.99

LUT_ENTRIES = 256

CHANNEL_BANDWIDTH = SYMBOL_RATE * (1 + ROLL_OFF)
CHANNEL_SPACING = CHANNEL_BANDWIDTH
WELCH_WINDOW = "hann"

# 2000 points give 40 kHz bins, so every band edge falls on a bin at this roll-off
WELCH_SEGMENT = 2000

PHI_TOLERANCE_DEG = 1e-9

# amplitudes may pass the peak by rounding once a phase is applied
AMPLITUDE_TOLERANCE = 1e-12


class ModulationError(ValueError):
    pass


# signal

def rrc_taps():
    """Root-raised-cosine taps over SPAN_SYMBOLS symbols, scaled to unit energy."""
    half = SPAN_SYMBOLS * SAMPLES_PER_SYMBOL // 2
    t = np.arange(-half, half + 1) / SAMPLES_PER_SYMBOL
    alpha = ROLL_OFF
    centre = np.isclose(t, 0.0)
    edge = np.isclose(np.abs(t), 1 / (4 * alpha))
    other = ~(centre | edge)

    taps = np.empty(t.size)
    x = t[other]
    taps[other] = (np.sin(np.pi * x * (1 - alpha)) + 4 * alpha * x * np.cos(np.pi * x * (1 + alpha))) / (np.pi * x * (1 - (4 * alpha * x) ** 2))
    taps[centre] = 1 - alpha + 4 * alpha / np.pi
    taps[edge] = alpha / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * alpha)) + (1 - 2 / np.pi) * np.cos(np.pi / (4 * alpha)))
    return taps / np.sqrt(np.sum(taps**2))


def qam_symbols():
    """16-QAM symbols of unit mean power."""
    rng = np.random.default_rng(SEED)
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    in_phase = levels[rng.integers(0, 4, SYMBOLS)]
    quadrature = levels[rng.integers(0, 4, SYMBOLS)]
    return (in_phase + 1j * quadrature) / np.sqrt(10)


def qam_signal():
    """Shaped 16-QAM baseband at SAMPLE_RATE, scaled to unit mean power.

    The full convolution is kept, so symbol k is centred on sample (k + SPAN_SYMBOLS / 2) * SAMPLES_PER_SYMBOL.
    """
    impulses = np.zeros(SYMBOLS * SAMPLES_PER_SYMBOL, dtype=complex)
    impulses[::SAMPLES_PER_SYMBOL] = qam_symbols()
    signal = np.convolve(impulses, rrc_taps())
    return signal / np.sqrt(np.mean(np.abs(signal) ** 2))


def check_signal(samples, name="signal"):
    samples = np.asarray(samples)
    if samples.ndim != 1:
        raise ModulationError(f"the {name} must be one-dimensional, not of shape {samples.shape}")
    if samples.size == 0:
        raise ModulationError(f"the {name} is empty")
    if not np.all(np.isfinite(samples)):
        raise ModulationError(f"the {name} has a sample that is not finite")
    return samples.astype(complex)


def papr_db(samples):
    """Power exceeded by 0.01 % of the samples over the mean power, in dB."""
    power = np.abs(check_signal(samples)) ** 2
    mean = np.mean(power)
    if mean == 0:
        raise ModulationError("the signal is all zero, so it has no PAPR")
    return float(10 * np.log10(np.percentile(power, PAPR_PERCENTILE) / mean))


# outphasing

def amplitude_over_peak(signal, peak):
    """|s| / peak. An amplitude above the peak raises, because it can't be outphased."""
    signal = check_signal(signal)
    if not (np.isfinite(peak) and peak > 0):
        raise ModulationError(f"the peak amplitude must be finite and positive, not {peak}")
    amplitude = np.abs(signal) / peak
    if np.max(amplitude) > 1 + AMPLITUDE_TOLERANCE:
        raise ModulationError(f"an amplitude of {np.max(amplitude):.6g} times the peak can't be outphased")
    return np.minimum(amplitude, 1.0)


def outphase(signal, peak):
    """Branch phases (theta_a, theta_b) in radians, with branch A leading by phi."""
    phi = np.arcsin(amplitude_over_peak(signal, peak))
    angle = np.angle(signal)
    return angle + phi, angle - phi


def recombine(theta_a, theta_b, peak):
    return peak * (np.exp(1j * np.asarray(theta_a)) - np.exp(1j * np.asarray(theta_b))) / 2j


# amplifier table

@dataclasses.dataclass(frozen=True)
class AmplifierTable:
    """Output phasor G(phi) of the amplifier, kept as magnitude and unwrapped phase against drive = sin(phi).

    G is interpolated linearly against sin(phi) rather than phi. The output amplitude goes nearly as
    sin(phi), which makes this closer between points and exact for the ideal law g0 sin(phi).
    """
    phi_deg: np.ndarray
    gain: np.ndarray
    drive: np.ndarray
    magnitude: np.ndarray
    phase: np.ndarray

    @property
    def peak_gain(self):
        return self.gain[-1]


def amplifier_table(table_phi_deg, table_gain):
    try:
        phi_deg = np.asarray(table_phi_deg, dtype=float)
        gain = np.asarray(table_gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModulationError(f"the amplifier table is not numeric ({error})") from None

    if phi_deg.ndim != 1 or gain.ndim != 1:
        raise ModulationError("phi and the gain must be one-dimensional")
    if phi_deg.size != gain.size:
        raise ModulationError(f"{phi_deg.size} phi points against {gain.size} gains")
    if phi_deg.size < 2:
        raise ModulationError(f"the table needs at least two points, not {phi_deg.size}")
    if not np.all(np.isfinite(phi_deg)):
        raise ModulationError("a phi of the table is not finite")
    if not np.all(np.isfinite(gain)):
        raise ModulationError("a gain of the table is not finite")
    if np.any(np.diff(phi_deg) <= 0):
        raise ModulationError("phi must rise strictly along the table")
    if abs(phi_deg[0]) > PHI_TOLERANCE_DEG or abs(phi_deg[-1] - 90) > PHI_TOLERANCE_DEG:
        raise ModulationError(f"the table must run from 0 to 90 deg, not {phi_deg[0]:g} to {phi_deg[-1]:g} deg")

    drive = np.sin(np.radians(phi_deg))
    if np.any(np.diff(drive) <= 0):
        raise ModulationError("two phi points near 90 deg are too close to tell apart by sin(phi)")
    magnitude = np.abs(gain)
    if magnitude[-1] == 0:
        raise ModulationError("the gain at 90 deg is zero")

    # a zero phasor has no phase, so it takes the phase of its nearest nonzero point
    nonzero = magnitude > 0
    phase = np.interp(drive, drive[nonzero], np.unwrap(np.angle(gain[nonzero])))
    return AmplifierTable(phi_deg, gain, drive, magnitude, phase)


# amplifier

def gain_at(amplifier, drive):
    """G at phi = arcsin(drive)."""
    magnitude = np.interp(drive, amplifier.drive, amplifier.magnitude)
    phase = np.interp(drive, amplifier.drive, amplifier.phase)
    return magnitude * np.exp(1j * phase)


# quasi-static and memoryless, because the output resonators pass about f0 / Q = 64 MHz, ten times the channel
def amplify(signal, amplifier, peak):
    """Output phasor y = G(phi) exp(j angle(s)) of each sample."""
    return gain_at(amplifier, amplitude_over_peak(signal, peak)) * np.exp(1j * np.angle(signal))


# predistortion

@dataclasses.dataclass(frozen=True)
class Lut:
    """Commanded drive sin(phi) and phase correction in radians at each wanted amplitude |s| / peak.

    The drive is held rather than phi, so that linear interpolation is exact for the ideal law.
    """
    amplitude: np.ndarray
    drive: np.ndarray
    phase_correction: np.ndarray

    @property
    def phi_deg(self):
        return np.degrees(np.arcsin(self.drive))


def rising_part(amplifier):
    """Indices from the last minimum of |G| below its maximum up to the maximum."""
    top = int(np.argmax(amplifier.magnitude))
    start = top
    while start > 0 and amplifier.magnitude[start - 1] < amplifier.magnitude[start]:
        start -= 1
    if start == top:
        raise ModulationError(f"|G| does not rise into its maximum at {amplifier.phi_deg[top]:g} deg")
    return slice(start, top + 1)


def predistortion_lut(amplifier, entries=LUT_ENTRIES):
    """Inverse of the AM-AM and AM-PM of the table, on the rising part of |G(phi)| / |G(90)|.

    Amplitudes below the bottom of the rising part (the null floor) can't be made, and they command
    the bottom of the rising part instead.
    """
    if entries < 2:
        raise ModulationError(f"the LUT needs at least two entries, not {entries}")
    rising = rising_part(amplifier)
    amplitude = np.linspace(0.0, 1.0, entries)
    normalised = amplifier.magnitude[rising] / abs(amplifier.peak_gain)
    drive = np.interp(amplitude, normalised, amplifier.drive[rising])
    phase = np.interp(drive, amplifier.drive, amplifier.phase)
    return Lut(amplitude, drive, -(phase - amplifier.phase[-1]))


def predistort(signal, lut, peak):
    wanted = amplitude_over_peak(signal, peak)
    commanded = np.interp(wanted, lut.amplitude, lut.drive)
    correction = np.interp(wanted, lut.amplitude, lut.phase_correction)
    return peak * commanded * np.exp(1j * (np.angle(signal) + correction))


# error vector magnitude

def symbol_samples(signal):
    """Receive RRC output at the symbol instants, less SPAN_SYMBOLS symbols at each end.

    The signal must be timed as qam_signal() is.
    """
    signal = check_signal(signal)
    length = signal.size - SPAN_SYMBOLS * SAMPLES_PER_SYMBOL
    if length % SAMPLES_PER_SYMBOL or length // SAMPLES_PER_SYMBOL <= 2 * SPAN_SYMBOLS:
        raise ModulationError(f"{signal.size} samples are not timed as a shaped signal of whole symbols")
    count = length // SAMPLES_PER_SYMBOL

    received = np.convolve(signal, rrc_taps())
    instants = (SPAN_SYMBOLS + np.arange(SPAN_SYMBOLS, count - SPAN_SYMBOLS)) * SAMPLES_PER_SYMBOL
    return received[instants]


def evm_of_symbols(output, reference):
    """RMS error over RMS reference in percent, once the output is scaled by its least-squares complex gain."""
    output = check_signal(output, "output")
    reference = check_signal(reference, "reference")
    if output.size != reference.size:
        raise ModulationError(f"{output.size} output samples against {reference.size} reference samples")
    if not np.any(output) or not np.any(reference):
        raise ModulationError("the output or the reference is all zero")

    gain = np.vdot(output, reference) / np.vdot(output, output)
    error = gain * output - reference
    return float(100 * np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2)))


def evm_pct(output, reference):
    """EVM of an amplifier output against the ideal signal, both through the receive filter.

    The reference is the ideal signal after the same filter, not the constellation, so an ideal
    amplifier gives exactly zero.
    """
    output = check_signal(output, "output")
    reference = check_signal(reference, "reference")
    if output.size != reference.size:
        raise ModulationError(f"{output.size} output samples against {reference.size} reference samples")
    return evm_of_symbols(symbol_samples(output), symbol_samples(reference))


# adjacent channel power

def power_spectrum(signal):
    """Two-sided power spectral density (frequency in Hz ascending, power per Hz) by Welch."""
    signal = check_signal(signal)
    if signal.size < WELCH_SEGMENT:
        raise ModulationError(f"{signal.size} samples are fewer than one Welch segment of {WELCH_SEGMENT}")
    frequency, density = scipy.signal.welch(
        signal, fs=SAMPLE_RATE, window=WELCH_WINDOW, nperseg=WELCH_SEGMENT,
        detrend=False, return_onesided=False, scaling="density")
    return np.fft.fftshift(frequency), np.fft.fftshift(density)


def band_power(frequency, density, centre, width):
    """Power in a band, with a bin on either edge counting half."""
    step = frequency[1] - frequency[0]
    distance = np.abs(frequency - centre) - width / 2
    weight = np.where(distance < -1e-6 * step, 1.0, np.where(distance <= 1e-6 * step, 0.5, 0.0))
    return float(np.sum(weight * density) * step)


def acpr_dbc(signal):
    """Power of the worse adjacent channel over the main channel, in dB."""
    frequency, density = power_spectrum(signal)
    main = band_power(frequency, density, 0.0, CHANNEL_BANDWIDTH)
    if main == 0:
        raise ModulationError("the main channel holds no power")
    adjacent = max(band_power(frequency, density, side * CHANNEL_SPACING, CHANNEL_BANDWIDTH) for side in (-1, 1))
    return float(10 * np.log10(adjacent / main))


# whole chain

@dataclasses.dataclass(frozen=True)
class Chain:
    reference: np.ndarray
    plain: np.ndarray
    predistorted: np.ndarray
    lut: Lut


def chain(table_phi_deg, table_gain, lut_gain=None):
    """The signal through the amplifier, without and with predistortion, at a peak of max |s|.

    The lookup table comes from lut_gain where given, for an amplifier that departs from the table
    that its predistortion was built on (branch imbalance).
    """
    amplifier = amplifier_table(table_phi_deg, table_gain)
    reference = qam_signal()
    peak = np.max(np.abs(reference))
    lut = predistortion_lut(amplifier if lut_gain is None else amplifier_table(table_phi_deg, lut_gain))
    plain = amplify(reference, amplifier, peak)
    predistorted = amplify(predistort(reference, lut, peak), amplifier, peak)
    return Chain(reference, plain, predistorted, lut)


def linearity(table_phi_deg, table_gain, lut_gain=None):
    """EVM and ACPR without and with predistortion, and the PAPR of the signal."""
    result = chain(table_phi_deg, table_gain, lut_gain)
    return {
        "evm_pct_plain": evm_pct(result.plain, result.reference),
        "evm_pct_predistorted": evm_pct(result.predistorted, result.reference),
        "acpr_dbc_plain": acpr_dbc(result.plain),
        "acpr_dbc_predistorted": acpr_dbc(result.predistorted),
        "papr_db": papr_db(result.reference),
    }
