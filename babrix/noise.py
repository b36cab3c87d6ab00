"""Edge jitter of the driver chain and the far-out noise floor at the antenna port.

ngspice has no periodic noise analysis, so both are estimates. benches/noise.sp holds branch A's
driver chain at its switching point for .noise and refers each stage's own noise, integrated from
1 MHz to 100 GHz, to the core input through the edge slopes of a transient run with the 0 dBm source.
For the floor, timing noise is taken as white, with two independent edges a cycle, and the two
branches as uncorrelated and equal to branch A. The noise of the output switches, the rest of the
core and the supplies is not included.
"""

import math
import numbers
from collections.abc import Mapping

# figures of benches/noise.sp that the estimate needs
PRINTED = (
    "noise_rise_v",
    "noise_fall_v",
    "white_noise_rise_v",
    "white_noise_fall_v",
    "slope_rise_v_per_s",
    "slope_fall_v_per_s",
    "feedback_noise_share_pct",
)

PHI_C_DEG = math.degrees(math.atan(0.5))


class NoiseError(ValueError):
    pass


def read(figures):
    """The figures that the estimate needs, as floats, from a mapping or from (name, value) pairs.

    Names are matched without regard to case, as ngspice prints them. A name given twice, a missing
    figure, a value that is not a real number, and a value that is not finite and positive all raise
    NoiseError. The white noise of an edge can't exceed its whole noise, and a share is at most 100 %.
    """
    if isinstance(figures, Mapping):
        figures = figures.items()
    try:
        pairs = [(str(name).strip().lower(), value) for name, value in figures]
    except (TypeError, ValueError):
        raise NoiseError("figures must be a mapping or (name, value) pairs") from None
    given = {}
    for name, value in pairs:
        if name in given:
            raise NoiseError(f"{name} is given twice")
        given[name] = value

    values = {}
    for name in PRINTED:
        if name not in given:
            raise NoiseError(f"{name} is missing")
        values[name] = positive(name, given[name])

    for edge in ("rise", "fall"):
        if values[f"white_noise_{edge}_v"] > values[f"noise_{edge}_v"]:
            raise NoiseError(f"white_noise_{edge}_v is larger than noise_{edge}_v")
    if values["feedback_noise_share_pct"] > 100:
        raise NoiseError(f"feedback_noise_share_pct = {values['feedback_noise_share_pct']} is above 100")
    return values


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} = {value!r} must be a finite positive number")
    return float(value)


def jitter(noise_v, slope_v_per_s):
    """Rms timing error of one edge in seconds: rms noise voltage at the crossing over the edge slope."""
    return positive("noise", noise_v) / positive("slope", slope_v_per_s)


def floor_dbc_hz(jitter_rise_s, jitter_fall_s, f0, phi_deg):
    """Noise floor at the antenna port far from the carrier, in dBc/Hz, at the outphasing angle phi.

    A branch's fundamental sits midway between its rising and falling edges, so with independent white
    edge jitter its phase error a cycle has the variance (2 pi f0)^2 (sigma_rise^2 + sigma_fall^2) / 4.
    Spread over the band of one sample a cycle, that is L = pi^2 f0 (sigma_rise^2 + sigma_fall^2) for
    one branch. The branch fundamentals add as exp(j phi) and -exp(-j phi), so the carrier goes as
    2 sin(phi) while the phase noise of the two uncorrelated branches adds in power, and
    L(phi) = pi^2 f0 (sigma_rise^2 + sigma_fall^2) / (2 sin^2(phi)). The floor holds at offsets well
    below f0 and inside the combiner's bandwidth, which treats carrier and noise alike.
    """
    rise = positive("jitter_rise_s", jitter_rise_s)
    fall = positive("jitter_fall_s", jitter_fall_s)
    f0 = positive("f0", f0)
    phi = math.radians(positive("phi_deg", phi_deg))
    carrier = math.sin(phi) ** 2
    if phi >= math.pi or carrier < 1e-12:
        raise NoiseError(f"phi = {phi_deg} deg leaves no carrier")
    return 10 * math.log10(math.pi**2 * f0 * (rise**2 + fall**2) / (2 * carrier))


def estimate(figures, f0, phi_c_deg=PHI_C_DEG):
    """Jitter and noise floor from the printed figures of benches/noise.sp, at the carrier f0 in Hz.

    The jitter covers the whole noise from 1 MHz to 100 GHz, flicker noise included. The floor takes
    the white part alone, since flicker noise shapes the spectrum close to the carrier only.
    """
    values = read(figures)
    f0 = positive("f0", f0)
    rise = jitter(values["noise_rise_v"], values["slope_rise_v_per_s"])
    fall = jitter(values["noise_fall_v"], values["slope_fall_v_per_s"])
    white_rise = jitter(values["white_noise_rise_v"], values["slope_rise_v_per_s"])
    white_fall = jitter(values["white_noise_fall_v"], values["slope_fall_v_per_s"])
    return {
        "jitter_rise_fs": 1e15 * rise,
        "jitter_fall_fs": 1e15 * fall,
        "jitter_fs": 1e15 * math.sqrt((rise**2 + fall**2) / 2),
        "white_jitter_fs": 1e15 * math.sqrt((white_rise**2 + white_fall**2) / 2),
        "floor_peak_dbc_hz": floor_dbc_hz(white_rise, white_fall, f0, 90.0),
        "floor_phic_dbc_hz": floor_dbc_hz(white_rise, white_fall, f0, phi_c_deg),
        "feedback_noise_share_pct": values["feedback_noise_share_pct"],
    }
