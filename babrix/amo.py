import dataclasses
import math

import numpy as np
import scipy.signal

from babrix import modulation, spectrum

LOAD_OHM = 50.0

# (level_a, level_b), 1 for vddpa_lo as the logic takes its levels
COMBINATIONS = {"hihi": (0, 0), "lolo": (1, 1), "hilo": (0, 1), "lohi": (1, 0)}
MIXED = ("hilo", "lohi")

# the fine grid carries the rails' moves, which take a few ns, and the logic's 40 MHz clock
OVERSAMPLING = 16
FINE_RATE = modulation.SAMPLE_RATE * OVERSAMPLING
CLOCK_HZ = 40e6
CLOCK_SAMPLES = round(FINE_RATE / CLOCK_HZ)

# Clock edge to the rail's midpoint, fastest and slowest over the corners (amo_step's rail_delay_lo_ns
# at ff_cold and rail_delay_hi_ns at ss_cold in the sign-off run of commit 62d5193, with the drawn rail
# switches). The baseband aligns the phases with the middle of that range, so half the spread is left
# over at a corner.
RAIL_DELAY_RANGE_S = (1.73e-9, 6.01e-9)
MISALIGNMENT_S = (RAIL_DELAY_RANGE_S[1] - RAIL_DELAY_RANGE_S[0]) / 2

# the resampling filters' ripple must stay well under the EVM that the mode is judged on
FILTER_WINDOW = ("kaiser", 10.0)

PDF_BINS = 200
THRESHOLD_STEPS = 80

# a rail's weight counts as still moving while it is this far from its old or new level
MOVING = 0.05


class AmoError(ValueError):
    pass


# rail moves

@dataclasses.dataclass(frozen=True)
class RailStep:
    """One rail move as a weight, 0 on the old level and 1 on the new, against time from its midpoint crossing.

    The weight leaves [0, 1] while the rail floats in the break before make and the load drains it.
    """
    offsets_s: np.ndarray
    weights: np.ndarray
    gate_charge_c: float
    delay_s: float

    def weight(self, time_s):
        return np.interp(time_s, self.offsets_s, self.weights, left=0.0, right=1.0)

    @property
    def reach_s(self):
        return max(-self.offsets_s[0], self.offsets_s[-1])


def rail_step(waveforms, start_s, stop_s, vdd, settle_s=10e-9):
    """The rail's move after the select edge at start_s, up to stop_s, from the rail deck's run.

    The old level is the mean over the 5 ns before the edge and the new one over the last settle_s.
    The drivers' charge is what vdd delivers over the span beyond its current before the edge.
    """
    time = waveforms.time
    rail = waveforms.column("v(rail)")
    supply = waveforms.column("i(vsup)")
    select = waveforms.column("v(sel)")
    before = (time >= start_s - 5e-9) & (time < start_s)
    after = (time >= stop_s - settle_s) & (time < stop_s)
    span = (time >= start_s) & (time < stop_s)
    if not before.any() or not after.any() or not span.any():
        raise AmoError(f"{waveforms.path}: the run does not cover {start_s:.4g} to {stop_s:.4g} s")
    old, new = float(np.mean(rail[before])), float(np.mean(rail[after]))
    if abs(new - old) < 0.1:
        raise AmoError(f"{waveforms.path}: the rail moves by only {new - old:.3f} V after the select edge at {start_s:.4g} s")

    times = time[span]
    weights = (rail[span] - old) / (new - old)
    moving = np.flatnonzero((np.abs(weights) > MOVING) & (np.abs(weights - 1) > MOVING))
    if moving.size == 0 or moving[-1] == weights.size - 1:
        raise AmoError(f"{waveforms.path}: the rail has not settled by {stop_s:.4g} s")
    half = np.flatnonzero((weights[:-1] < 0.5) & (weights[1:] >= 0.5))
    if half.size == 0:
        raise AmoError(f"{waveforms.path}: the rail never crosses its midpoint after {start_s:.4g} s")
    index = half[-1]
    middle = times[index] + (0.5 - weights[index]) / (weights[index + 1] - weights[index]) * (times[index + 1] - times[index])

    first, last = max(moving[0] - 1, 0), moving[-1] + 2
    offsets = np.concatenate([[times[first] - middle], times[first + 1:last] - middle, [times[last] - middle]])
    shape = np.concatenate([[0.0], weights[first + 1:last], [1.0]])

    quiet = (time >= start_s - 10e-9) & (time < start_s - 1e-9)
    drawn = -(supply[span] - np.mean(supply[quiet]))
    charge = float(np.sum(drawn) * waveforms.step)
    if charge <= 0:
        raise AmoError(f"{waveforms.path}: the drivers draw {charge:.3g} C from vdd at the edge of {start_s:.4g} s")
    switched = np.abs(select[span] - np.mean(select[before])) > vdd / 2
    if not switched.any():
        raise AmoError(f"{waveforms.path}: the select does not move after {start_s:.4g} s")
    edge = times[np.argmax(switched)]
    return RailStep(offsets, shape, charge, float(middle - edge))


def transition_energy(step, rail_farad, vddpa, vddpa_lo, vdd):
    """Charge of one rail move times its supply: the rail's capacitance through the level step, all drawn
    from vddpa, and the drivers' charge from vdd."""
    return rail_farad * (vddpa - vddpa_lo) * vddpa + step.gate_charge_c * vdd


# combinations

@dataclasses.dataclass(frozen=True)
class Combination:
    """One level combination's output phasor and supply power against drive = sin(phi)."""
    name: str
    table: modulation.AmplifierTable
    supply_w: np.ndarray

    @property
    def levels(self):
        return COMBINATIONS[self.name]

    def gain(self, drive):
        return modulation.gain_at(self.table, drive)

    def supply(self, drive):
        return np.interp(drive, self.table.drive, self.supply_w)


def combination(name, phi_deg, gain, supply_w):
    if name not in COMBINATIONS:
        raise AmoError(f"no level combination {name!r}")
    table = modulation.amplifier_table(phi_deg, gain)
    supply_w = np.asarray(supply_w, dtype=float)
    if supply_w.shape != table.drive.shape or not np.all(np.isfinite(supply_w)) or np.any(supply_w <= 0):
        raise AmoError(f"{name}: the supply power must be positive and finite at each of the {table.drive.size} points")
    return Combination(name, table, supply_w)


def ideal_gain(phi_deg, levels, ratio):
    """Output of ideal sources of amplitude 1 (vddpa) or ratio (vddpa_lo), A at +phi and B at -phi."""
    phi = np.radians(np.asarray(phi_deg, dtype=float))
    amplitude_a, amplitude_b = (ratio if level else 1.0 for level in levels)
    return (amplitude_a * np.exp(1j * phi) - amplitude_b * np.exp(-1j * phi)) / 2j


def lut(table, reference_gain, entries=modulation.LUT_ENTRIES):
    """Drive and phase correction for each wanted amplitude, as a fraction of the reference's output at
    90 deg (hi/hi), up to the combination's own top; corrections are taken against the reference's phase,
    so that every combination's output lines up with hi/hi's."""
    rising = modulation.rising_part(table)
    normalised = table.magnitude[rising] / abs(reference_gain)
    amplitude = np.linspace(0.0, normalised[-1], entries)
    drive = np.interp(amplitude, normalised, table.drive[rising])
    phase = np.interp(drive, table.drive, table.phase)
    return modulation.Lut(amplitude, drive, -(phase - np.angle(reference_gain)))


def top(lut_table):
    return float(lut_table.amplitude[-1])


# thresholds

def amplitude_pdf(amplitude, bins=PDF_BINS):
    """Probability of each amplitude bin over [0, 1], with the bins' centres."""
    counts, edges = np.histogram(np.clip(amplitude, 0.0, 1.0), bins=bins, range=(0.0, 1.0))
    return (edges[:-1] + edges[1:]) / 2, counts / counts.sum()


def region_supply(centres, luts, combinations, name):
    """Supply power at each bin centre in one combination, or inf above its top."""
    drive = np.interp(centres, luts[name].amplitude, luts[name].drive)
    supply = combinations[name].supply(drive)
    return np.where(centres <= top(luts[name]) + 1e-12, supply, np.inf)


def mean_supply(probability, supplies, low, high):
    """<P_DC> with lo/lo up to bin low, the mixed combination up to bin high and hi/hi above:
    the AMO paper's sum over regions (Godoy et al., section II-B, eq. 5) with the model's supply power
    in place of r_k^2 / eta_pa(r_k)."""
    total = 0.0
    for supply, span in zip(supplies, (slice(0, low), slice(low, high), slice(high, None))):
        weight, power = probability[span], supply[span]
        if np.any(weight[~np.isfinite(power)] > 0):
            return math.inf
        total += float(np.sum(weight[np.isfinite(power)] * power[np.isfinite(power)]))
    return total


@dataclasses.dataclass(frozen=True)
class Thresholds:
    low: float
    high: float
    mixed: str
    mean_supply_w: float


def choose_thresholds(amplitude, luts, combinations, steps=THRESHOLD_STEPS):
    """The thresholds and the mixed combination's order that give the least mean supply power over the
    signal's amplitude distribution, by exhaustive search as the AMO paper sets its levels."""
    centres, probability = amplitude_pdf(amplitude)
    edges = np.linspace(0.0, 1.0, steps + 1)
    best = None
    for mixed in MIXED:
        supplies = [region_supply(centres, luts, combinations, name) for name in ("lolo", mixed, "hihi")]
        for low in edges:
            for high in edges[edges >= low]:
                low_bin, high_bin = np.searchsorted(centres, low), np.searchsorted(centres, high)
                supply = mean_supply(probability, supplies, low_bin, high_bin)
                if best is None or supply < best.mean_supply_w - 1e-15:
                    best = Thresholds(float(low), float(high), mixed, supply)
    if best is None or not math.isfinite(best.mean_supply_w):
        raise AmoError("no pair of thresholds keeps every amplitude within reach")
    return best


# level plan

def clock_extremes(amplitude, margin):
    """Smallest and largest amplitude over each clock of CLOCK_SAMPLES, widened by margin samples on either side."""
    count = math.ceil(amplitude.size / CLOCK_SAMPLES)
    padded = np.pad(amplitude, (margin, count * CLOCK_SAMPLES - amplitude.size + margin), mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, CLOCK_SAMPLES + 2 * margin)[::CLOCK_SAMPLES][:count]
    return windows.min(axis=1), windows.max(axis=1)


def level_plan(minima, maxima, thresholds, mixed_floor):
    """Combination name of each clock: lo/lo up to the low threshold, the mixed one up to the high, else hi/hi.

    Unequal rails can't cancel, so a clock whose envelope dips under the mixed combination's least
    output takes hi/hi instead.
    """
    mixed = (maxima <= thresholds.high) & (minima >= mixed_floor)
    return np.where(maxima <= thresholds.low, "lolo", np.where(mixed, thresholds.mixed, "hihi"))


def floor(item, lut_table, reference_gain):
    """The least output that a combination's table reaches on its rising part, as a fraction of the reference."""
    return float(np.abs(item.gain(lut_table.drive[0])) / abs(reference_gain))


def branch_levels(plan):
    """Each branch's level (1 for vddpa_lo) clock by clock."""
    return {branch: np.array([COMBINATIONS[name][index] for name in plan]) for index, branch in enumerate("ab")}


def transitions(levels):
    """Rail moves of one branch, (to vddpa_lo, back to vddpa), and the clocks where each happens."""
    change = np.diff(levels)
    return np.flatnonzero(change > 0) + 1, np.flatnonzero(change < 0) + 1


def rail_lowness(levels, size, steps, misalignment_s):
    """How far each fine sample's rail is toward vddpa_lo: the clock's level, with each move spread
    over its rail step, centred misalignment_s after the clock edge where the phases change."""
    per_clock = np.repeat(levels.astype(float), CLOCK_SAMPLES)[:size]
    lowness = per_clock.copy()
    down, up = transitions(levels)
    for clocks, step, old, new in ((down, steps["lo"], 0.0, 1.0), (up, steps["hi"], 1.0, 0.0)):
        if clocks.size == 0:
            continue
        reach = math.ceil((step.reach_s + abs(misalignment_s)) * FINE_RATE) + 1
        offsets = np.arange(-reach, reach + 1)
        index = clocks[:, None] * CLOCK_SAMPLES + offsets[None, :]
        inside = (index >= 0) & (index < size)
        weight = step.weight(offsets / FINE_RATE - misalignment_s)
        values = old + (new - old) * np.broadcast_to(weight, index.shape)
        lowness[index[inside]] = values[inside]
    return lowness


# the signal through the mode

@dataclasses.dataclass(frozen=True)
class Result:
    output: np.ndarray
    load_w: float
    supply_w: float
    transition_w: float
    transitions: int

    @property
    def drain_efficiency(self):
        return self.load_w / (self.supply_w + self.transition_w)


def synthesize(fine, peak, combinations, luts, plan, steps, energies, misalignment_s):
    """Output and power of the fine-grid signal, with the phases from each clock's combination and
    the rails blended between the four combinations' outputs as they move."""
    wanted = modulation.amplitude_over_peak(fine, peak)
    phase_plan = np.repeat(plan, CLOCK_SAMPLES)[:fine.size]
    drive = np.empty(fine.size)
    correction = np.empty(fine.size)
    for name, table in luts.items():
        chosen = phase_plan == name
        drive[chosen] = np.interp(wanted[chosen], table.amplitude, table.drive)
        correction[chosen] = np.interp(wanted[chosen], table.amplitude, table.phase_correction)

    levels = branch_levels(plan)
    lowness = {branch: rail_lowness(levels[branch], fine.size, steps, misalignment_s) for branch in "ab"}
    output = np.zeros(fine.size, dtype=complex)
    supply = np.zeros(fine.size)
    for name, (level_a, level_b) in COMBINATIONS.items():
        share = (lowness["a"] if level_a else 1 - lowness["a"]) * (lowness["b"] if level_b else 1 - lowness["b"])
        output += share * combinations[name].gain(drive)
        supply += share * combinations[name].supply(drive)
    output *= np.exp(1j * (np.angle(fine) + correction))

    moves = [transitions(levels[branch]) for branch in "ab"]
    energy = sum(down.size * energies["lo"] + up.size * energies["hi"] for down, up in moves)
    duration = fine.size / FINE_RATE
    return Result(output, float(np.mean(np.abs(output) ** 2) / (2 * LOAD_OHM)), float(np.mean(supply)),
                  energy / duration, sum(down.size + up.size for down, up in moves))


def to_fine(signal):
    return scipy.signal.resample_poly(signal, OVERSAMPLING, 1, window=FILTER_WINDOW)


def to_base(signal, size):
    base = scipy.signal.resample_poly(signal, 1, OVERSAMPLING, window=FILTER_WINDOW)
    if base.size != size:
        raise AmoError(f"{signal.size} fine samples came back as {base.size}, not {size}")
    return base


def ideal_luts(combinations, ratio):
    """The AMO paper's decomposition with ideal sources at 1 and ratio, as the tables before predistortion."""
    phi_deg = combinations["hihi"].table.phi_deg
    reference = ideal_gain(90.0, COMBINATIONS["hihi"], ratio)
    return {name: lut(modulation.amplifier_table(phi_deg, ideal_gain(phi_deg, levels, ratio)), reference)
            for name, levels in COMBINATIONS.items()}


@dataclasses.dataclass(frozen=True)
class Mode:
    thresholds: Thresholds
    luts: dict
    plain: Result
    plain_before: Result
    predistorted: dict
    before: Result
    reference: np.ndarray
    margin: int


def run(combinations, steps, energies, ratio, misalignments=(-MISALIGNMENT_S, MISALIGNMENT_S)):
    """The 16-QAM signal through plain outphasing (hi/hi alone) and through the mode, with predistortion
    from the four tables, at each residual misalignment, and through the mode with the ideal decomposition."""
    missing = [name for name in COMBINATIONS if name not in combinations]
    if missing:
        raise AmoError(f"no table for {', '.join(missing)}")
    reference = modulation.qam_signal()
    fine = to_fine(reference)
    peak = float(np.max(np.abs(fine)))
    reference_gain = combinations["hihi"].table.gain[-1]
    luts = {name: lut(item.table, reference_gain) for name, item in combinations.items()}

    thresholds = choose_thresholds(np.abs(reference) / peak, luts, combinations)
    reach = max(step.reach_s for step in steps.values()) + max(abs(value) for value in misalignments)
    margin = math.ceil(reach * FINE_RATE)
    mixed_floor = floor(combinations[thresholds.mixed], luts[thresholds.mixed], reference_gain)
    plan = level_plan(*clock_extremes(np.abs(fine) / peak, margin), thresholds, mixed_floor)
    plain_plan = np.full(plan.shape, "hihi")

    ideal = ideal_luts(combinations, ratio)
    plain = synthesize(fine, peak, combinations, luts, plain_plan, steps, energies, 0.0)
    plain_before = synthesize(fine, peak, combinations, ideal, plain_plan, steps, energies, 0.0)
    predistorted = {value: synthesize(fine, peak, combinations, luts, plan, steps, energies, value) for value in misalignments}
    before = synthesize(fine, peak, combinations, ideal, plan, steps, energies, misalignments[-1])
    return Mode(thresholds, luts, plain, plain_before, predistorted, before, reference, margin)


def figures(mode):
    """Average drain efficiency in both modes, and EVM and ACPR of the mode, the worse misalignment taken."""
    size = mode.reference.size
    evm, acpr = {}, {}
    for value, result in mode.predistorted.items():
        base = to_base(result.output, size)
        evm[value] = modulation.evm_pct(base, mode.reference)
        acpr[value] = modulation.acpr_dbc(base)
    worst = max(evm, key=evm.get)
    result = mode.predistorted[worst]
    before = to_base(mode.before.output, size)
    plain = to_base(mode.plain.output, size)
    return {
        "de_avg_plain_pct": 100 * mode.plain.drain_efficiency,
        "de_avg_amo_pct": 100 * result.drain_efficiency,
        "de_avg_amo_static_pct": 100 * result.load_w / result.supply_w,
        "transition_mw": result.transition_w / 1e-3,
        "transitions_per_us": result.transitions / (result.output.size / FINE_RATE) / 1e6,
        "threshold_low": mode.thresholds.low,
        "threshold_high": mode.thresholds.high,
        "mixed_a_high": 1.0 if mode.thresholds.mixed == "hilo" else 0.0,
        "evm_amo_pct": evm[worst],
        "acpr_amo_dbc": max(acpr.values()),
        "evm_amo_before_pct": modulation.evm_pct(before, mode.reference),
        "acpr_amo_before_dbc": modulation.acpr_dbc(before),
        "evm_amo_plain_pct": modulation.evm_pct(plain, mode.reference),
        "misalignment_ns": abs(worst) / 1e-9,
    }


def curves(mode, combinations, points=100):
    """Output power and drain efficiency against amplitude in both modes, without the transitions."""
    amplitude = np.linspace(0.01, 1.0, points)
    reference_gain = combinations["hihi"].table.gain[-1]
    load_w = (amplitude * abs(reference_gain)) ** 2 / (2 * LOAD_OHM)
    chosen = np.where(amplitude <= mode.thresholds.low, "lolo", np.where(amplitude <= mode.thresholds.high, mode.thresholds.mixed, "hihi"))

    def supply(name, values):
        table = mode.luts[name]
        return combinations[name].supply(np.interp(values, table.amplitude, table.drive))

    amo_supply = np.array([supply(name, value) for name, value in zip(chosen, amplitude)])
    return {
        "pout_dbm": [spectrum.dbm(value) for value in load_w],
        "de_plain_pct": (100 * load_w / supply("hihi", amplitude)).tolist(),
        "de_amo_pct": (100 * load_w / amo_supply).tolist(),
        "combination": chosen.tolist(),
    }


def plot_data(mode, combinations):
    """What the datasheet draws of the mode: efficiency against output power, the amplitude distribution,
    each combination's AM-AM and AM-PM, and the spectrum before and after predistortion."""
    reference_gain = combinations["hihi"].table.gain[-1]
    centres, probability = amplitude_pdf(np.abs(mode.reference) / np.max(np.abs(mode.reference)))
    tables = {}
    for name, item in combinations.items():
        ratio = item.table.gain / reference_gain
        tables[name] = {
            "phi_deg": item.table.phi_deg.tolist(),
            "am_am_db": (20 * np.log10(np.maximum(np.abs(ratio), 1e-12))).tolist(),
            "am_pm_deg": np.degrees(np.angle(ratio)).tolist(),
            "drain_efficiency_pct": (100 * np.abs(item.table.gain) ** 2 / (2 * LOAD_OHM) / item.supply_w).tolist(),
        }
    spectra = {}
    worst = max(mode.predistorted, key=lambda value: modulation.evm_pct(to_base(mode.predistorted[value].output, mode.reference.size), mode.reference))
    for label, result in (("plain_before", mode.plain_before), ("plain_after", mode.plain), ("amo_before", mode.before),
                          ("amo_after", mode.predistorted[worst])):
        frequency, density = modulation.power_spectrum(to_base(result.output, mode.reference.size))
        spectra[label] = {"frequency_hz": frequency.tolist(), "density_db": (10 * np.log10(np.maximum(density, 1e-30))).tolist()}
    return {
        "thresholds": {"low": mode.thresholds.low, "high": mode.thresholds.high, "mixed": mode.thresholds.mixed},
        "efficiency": curves(mode, combinations),
        "amplitude_pdf": {"amplitude": centres.tolist(), "probability": probability.tolist()},
        "combinations": tables,
        "spectrum": spectra,
    }
