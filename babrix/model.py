import dataclasses
import math
from pathlib import Path

import numpy as np

from babrix import spectrum

LOAD_OHM = 50.0
ITERATIONS = 200
DAMPING = 0.5
TOLERANCE_S = 1e-16

# dc load currents of the drain runs, as the deck names its files
LOAD_CURRENTS = {"-80m": -80e-3, "-40m": -40e-3, "-15m": -15e-3, "0": 0.0, "15m": 15e-3, "40m": 40e-3, "80m": 80e-3}


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Network:
    """Both paths of the combiner as series impedances at each harmonic, into the load."""
    f0: float
    harmonics: np.ndarray
    path_a: np.ndarray
    path_b: np.ndarray
    load_ohm: float = LOAD_OHM

    def solve(self, source_a, source_b, switch_a, switch_b):
        """Output voltage and branch currents out of the drains, harmonic by harmonic."""
        admittance_a = 1 / (switch_a + self.path_a)
        admittance_b = 1 / (switch_b + self.path_b)
        output = (source_a * admittance_a + source_b * admittance_b) / (admittance_a + admittance_b + 1 / self.load_ohm)
        return output, (source_a - output) * admittance_a, (source_b - output) * admittance_b


@dataclasses.dataclass(frozen=True)
class Branch:
    """One output inverter as a switched source behind its switch resistance.

    The source is the open-circuit drain waveform, kept as its rising and falling edges (the
    harmonics of dv/dt around each). The current out of the drain at an edge moves that edge, as
    the drain runs with dc load currents show.
    """
    f0: float
    rising: np.ndarray
    falling: np.ndarray
    rise_s: float
    fall_s: float
    load_currents: np.ndarray
    rise_shift_s: np.ndarray
    fall_shift_s: np.ndarray
    switch_ohm: float

    def source(self, harmonics, delay_s, rise_shift_s=0.0, fall_shift_s=0.0):
        omega = 2 * np.pi * self.f0 * harmonics
        rising = self.rising * np.exp(-1j * omega * (delay_s + rise_shift_s))
        falling = self.falling * np.exp(-1j * omega * (delay_s + fall_shift_s))
        return (rising + falling) / (1j * omega)

    def shifts(self, rise_current, fall_current):
        return (np.interp(rise_current, self.load_currents, self.rise_shift_s),
                np.interp(fall_current, self.load_currents, self.fall_shift_s))


@dataclasses.dataclass(frozen=True)
class Imbalance:
    """Branch A against branch B: gain in dB and delay as phase at the carrier."""
    gain_db: float = 0.0
    phase_deg: float = 0.0


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    phi_deg: float
    output: np.ndarray
    load_w: float
    supply_w: float
    shifts_s: tuple
    iterations: int

    @property
    def fundamental(self):
        return self.output[0]

    @property
    def drain_efficiency(self):
        return self.load_w / self.supply_w


def current_at(currents, harmonics, f0, time_s):
    return float(np.real(np.sum(currents * np.exp(2j * np.pi * f0 * harmonics * time_s))))


@dataclasses.dataclass(frozen=True)
class Amplifier:
    network: Network
    branch_a: Branch
    branch_b: Branch
    switching_w: float

    def operate(self, phi_deg, imbalance=Imbalance()):
        """Steady state at one outphasing angle, with branch A leading by 2 phi."""
        network = self.network
        harmonics, f0 = network.harmonics, network.f0
        advance_s = phi_deg / (360 * f0)
        delays = {"a": -advance_s + imbalance.phase_deg / (360 * f0), "b": advance_s}
        gains = {"a": 10 ** (imbalance.gain_db / 20), "b": 1.0}
        branches = {"a": self.branch_a, "b": self.branch_b}
        shifts = {name: (0.0, 0.0) for name in branches}

        for iteration in range(1, ITERATIONS + 1):
            sources = {name: gains[name] * branch.source(harmonics, delays[name], *shifts[name]) for name, branch in branches.items()}
            output, current_a, current_b = network.solve(sources["a"], sources["b"], self.branch_a.switch_ohm, self.branch_b.switch_ohm)
            currents = {"a": current_a, "b": current_b}

            change = 0.0
            for name, branch in branches.items():
                rise_time = branch.rise_s + delays[name] + shifts[name][0]
                fall_time = branch.fall_s + delays[name] + shifts[name][1]
                target = branch.shifts(current_at(currents[name], harmonics, f0, rise_time), current_at(currents[name], harmonics, f0, fall_time))
                change = max(change, *(abs(new - old) for new, old in zip(target, shifts[name])))
                shifts[name] = tuple(old + DAMPING * (new - old) for new, old in zip(target, shifts[name]))
            if change < TOLERANCE_S:
                break
        else:
            raise ModelError(f"phi {phi_deg:g} deg: the edge shifts still move by {change:.3g} s after {ITERATIONS} iterations")

        # power the switched sources deliver, plus what the open-circuit drains draw
        conduction_w = sum(float(np.sum(0.5 * np.real(sources[name] * np.conj(currents[name])))) for name in branches)
        load_w = abs(output[0]) ** 2 / (2 * network.load_ohm)
        return OperatingPoint(phi_deg, output, load_w, conduction_w + self.switching_w, (shifts["a"], shifts["b"]), iteration)

    def table(self, phis_deg, imbalance=Imbalance()):
        """Output fundamental phasor at each phi: AM-AM is its magnitude, AM-PM its phase."""
        return np.array([self.operate(phi, imbalance).fundamental for phi in phis_deg])


def null_db(amplifier, imbalance=Imbalance()):
    peak = amplifier.operate(90.0, imbalance).load_w
    null = amplifier.operate(0.0, imbalance).load_w
    return 10 * math.log10(peak / null)


# block simulations

def read_network(path, f0, load_ohm=LOAD_OHM):
    """Path impedances from the .ac run of babrix_net: frequency, then real and imaginary parts of z_a and z_b."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: can't read ({error.strerror})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "z_a", "z_a", "z_b", "z_b"]:
        raise ModelError(f"{path}: the header must be 'frequency z_a z_a z_b z_b'")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != 5:
        raise ModelError(f"{path}: expected rows of five numbers for at least three harmonics")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not finite")
    harmonics = table[:, 0] / f0
    expected = np.arange(1, len(harmonics) + 1)
    if np.max(np.abs(harmonics - expected)) > 1e-6:
        raise ModelError(f"{path}: the frequencies are not the harmonics 1 to {len(expected)} of {f0:g} Hz")
    return Network(f0, expected.astype(float), table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4], load_ohm)


def average_cycle(window, name):
    samples = window.samples(name)
    if len(samples) % window.cycles:
        raise ModelError(f"{window.waveforms.path}: {len(samples)} samples do not split into {window.cycles} cycles")
    return samples.reshape(window.cycles, -1).mean(axis=0)


def edge_times(cycle, f0, source):
    """Times of the rising and falling crossings of the level midway between the plateaus."""
    level = (np.percentile(cycle, 90) + np.percentile(cycle, 10)) / 2
    following = np.roll(cycle, -1)
    crossing = np.nonzero((cycle >= level) != (following >= level))[0]
    if len(crossing) != 2:
        raise ModelError(f"{source}: the drain crosses its mid level {len(crossing)} times a cycle, not twice")
    step = 1 / (f0 * len(cycle))
    times = {}
    for index in crossing:
        fraction = (level - cycle[index]) / (following[index] - cycle[index])
        times["rise" if following[index] > cycle[index] else "fall"] = (index + fraction) * step
    if len(times) != 2:
        raise ModelError(f"{source}: the drain has no rising or no falling edge")
    return times["rise"], times["fall"]


def edge_pulses(cycle, f0, rise_s, harmonics):
    """Harmonics of dv/dt, split into the pulse around the rising edge and the one around the falling edge."""
    count = len(cycle)
    period = 1 / f0
    time = np.arange(count) * period / count
    orders = np.fft.fftfreq(count, 1 / count)
    slope = np.real(np.fft.ifft(2j * np.pi * f0 * orders * np.fft.fft(cycle)))
    near_rise = np.abs((time - rise_s + period / 2) % period - period / 2) < period / 4
    rising = np.where(near_rise, slope, 0.0)
    falling = slope - rising
    basis = np.exp(-2j * np.pi * np.outer(harmonics, time) * f0)
    return 2 * basis @ rising / count, 2 * basis @ falling / count


def drain_window(path, f0, cycles):
    waveforms = spectrum.load(path)
    stop = round(waveforms.time[-1] * f0) / f0
    return spectrum.whole_cycles(waveforms, f0, stop, cycles)


def read_branches(folder, f0, cycles, switch, harmonics, currents=LOAD_CURRENTS, rail_ohm=0.0):
    """Both branches from the drain runs: open-circuit edges, and edge shifts against dc load current.

    The rail switch is in series with the pull-up only, so it adds half its resistance to the mean.
    """
    folder = Path(folder)
    windows = {}
    for label in currents:
        try:
            windows[label] = drain_window(folder / f"drains_{label}.txt", f0, cycles)
        except spectrum.SpectrumError as error:
            raise ModelError(str(error)) from None

    branches = {}
    for name in ("a", "b"):
        vector = f"v(out_{name})"
        cycle = average_cycle(windows["0"], vector)
        rise_s, fall_s = edge_times(cycle, f0, f"{folder} branch {name}")
        rising, falling = edge_pulses(cycle, f0, rise_s, harmonics)

        loads = sorted(currents.items(), key=lambda item: item[1])
        rise_shift, fall_shift = [], []
        for label, _ in loads:
            rise, fall = edge_times(average_cycle(windows[label], vector), f0, f"{folder} branch {name} at {label}A")
            rise_shift.append(spectrum.wrap_deg(360 * f0 * (rise - rise_s)) / (360 * f0))
            fall_shift.append(spectrum.wrap_deg(360 * f0 * (fall - fall_s)) / (360 * f0))
        switch_ohm = (switch[f"r_up_{name}_ohm"] + rail_ohm + switch[f"r_down_{name}_ohm"]) / 2
        branches[name] = Branch(f0, rising, falling, rise_s, fall_s, np.array([value for _, value in loads]),
                                np.array(rise_shift), np.array(fall_shift), switch_ohm)
    return branches["a"], branches["b"], windows["0"]


def switching_power(window, vddpa):
    """Supply power of both output stages with the drains open: their own capacitance and crossover current."""
    power = -float(np.mean(vddpa * window.samples("i(vpa)")))
    if power <= 0:
        raise ModelError(f"{window.waveforms.path}: the open-circuit drains draw {power:.3g} W from vddpa")
    return power


def branch_switching_power(window, rail_v, branch):
    """The same for one branch's output stage, through the ammeter on its own rail."""
    power = float(np.mean(rail_v * window.samples(f"i(vrail_{branch})")))
    if power <= 0:
        raise ModelError(f"{window.waveforms.path}: branch {branch}'s open-circuit drain draws {power:.3g} W from its rail")
    return power


def open_circuit_imbalance(window, nominal_window):
    """Gain and phase of branch A against B in a mismatch run, less the same in the nominal run."""
    def ratio(run):
        return spectrum.phasor(run, "v(out_a)") / spectrum.phasor(run, "v(out_b)")
    change = ratio(window) / ratio(nominal_window)
    return Imbalance(20 * math.log10(abs(change)), -math.degrees(np.angle(change)))
