"""Model of the trimmed biquad from its parts: cells, tuning stack, capacitors and OTAs.

The equations and their sources are in doc/design.rst, section Model.
"""

import json
import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate, optimize

TARGET_DB = -3.01
CODES = 32

# the integrating capacitors as designed, square cap_cmim plates (um): C2 = 2 C1 gives Q = 0.707
C1_SIDE_UM = 336.6
C2_SIDE_UM = 476.1


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    """A two-transistor cell: a diode device and a triode device of equal K, bodies on their sources.

    drop is the signal node's level above the summing node (U), level the triode gate's (Ub).
    """

    k: float
    vt: float
    n: float

    def current(self, drop, level):
        triode = self.k * ((level - self.vt) * drop - self.n * drop ** 2 / 2)
        diode = self.k / (2 * self.n) * (drop - self.vt) ** 2
        return triode + diode

    def conductance(self, drop, level):
        """dI/dU, the cell's conductance from its signal node."""
        return self.k * ((drop - self.vt) / self.n + level - self.vt - self.n * drop)

    def summing_conductance(self, drop, level):
        """-dI/dVS with VG held, the conductance that the summing node sees."""
        return self.conductance(drop, level) + self.k * drop


def fit_cell(drop, level, current):
    """K, VT and n from a sweep of the cell current over drop and gate level.

    g = dI/dU = K Ub + K (1/n - n) U - K VT (1 + 1/n) is linear in U and Ub, so the
    three coefficients come from least squares on the sweep's conductance.
    """
    drop, level, current = (np.asarray(values, dtype=float) for values in (drop, level, current))
    if not (drop.shape == level.shape == current.shape) or drop.ndim != 1:
        raise ModelError("cell sweep: drop, level and current must be equal 1-d arrays")
    if not np.all(np.isfinite(np.concatenate([drop, level, current]))):
        raise ModelError("cell sweep holds a value that is not finite")

    levels = np.unique(level)
    rows, conductances = [], []
    for value in levels:
        picked = level == value
        if picked.sum() < 3:
            raise ModelError(f"cell sweep has fewer than 3 drops at level {value:.4g} V")
        order = np.argsort(drop[picked])
        u, i = drop[picked][order], current[picked][order]
        g = np.gradient(i, u)
        rows += [(value, uu, 1.0) for uu in u[1:-1]]
        conductances += list(g[1:-1])
    if len(levels) < 2:
        raise ModelError("cell sweep needs at least 2 gate levels")

    (k, slope, constant), *_ = np.linalg.lstsq(np.array(rows), np.array(conductances), rcond=None)
    if k <= 0:
        raise ModelError(f"cell sweep gives K = {k:.3g}, not positive")
    ratio = slope / k
    n = (-ratio + math.sqrt(ratio ** 2 + 4)) / 2
    vt = -constant / (k * (1 + 1 / n))
    cell = Cell(k=float(k), vt=float(vt), n=float(n))

    fitted = cell.conductance(np.array([row[1] for row in rows]), np.array([row[0] for row in rows]))
    residual = float(np.sqrt(np.mean((fitted / np.array(conductances) - 1) ** 2)))
    return cell, residual


def stack_level(cell, current, top=2, bottom=6):
    """Ub of the replica stack: two diode levels, top devices over bottom devices in parallel.

    Each device carries I/m in saturation, I/m = K/(2n) (VGS - VT)^2, so
    Ub = 2 VT + sqrt(2 n I / (top K)) + sqrt(2 n I / (bottom K)).
    """
    current = np.asarray(current, dtype=float)
    overdrive = np.sqrt(2 * cell.n * current / cell.k)
    return 2 * cell.vt + overdrive / math.sqrt(top) + overdrive / math.sqrt(bottom)


def fit_dac(codes, currents):
    """I0 and Ilsb of the DAC, I = I0 + code Ilsb, by least squares."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    lsb, offset = np.polyfit(codes, currents, 1)
    return float(offset), float(lsb)


@dataclass(frozen=True)
class Amplifier:
    """A two-pole OTA, A(s) = A0 / ((1 + s/p1)(1 + s/p2)), with p1 = 2 pi unity / A0."""

    gain: float
    unity_hz: float
    pole2_hz: float = math.inf

    def __call__(self, s):
        first = 2 * math.pi * self.unity_hz / self.gain
        second = 2 * math.pi * self.pole2_hz
        return self.gain / ((1 + s / first) * (1 + s / second))


@dataclass(frozen=True)
class Levels:
    """The DC levels at one code: the triode gates, the common mode, the inputs and each summing node."""

    vg: float
    vcm: float
    inputs: float
    summing1: float
    summing2: float


@dataclass(frozen=True)
class Biquad:
    """The Tow-Thomas biquad as a differential half circuit.

    Summing node 1 takes R1 from the input, RQ from -V1 and R3 from -OUT; summing node 2
    takes R2 from V1. Each OTA gives its output as A(s) times its summing node, and each
    integrating capacitor ties a summing node to the other side's output.
    """

    cell: Cell
    levels: Levels
    c1: float
    c2: float
    ota1: Amplifier | None = None
    ota2: Amplifier | None = None
    sink1: float = 0.0
    sink2: float = 0.0

    def conductances(self):
        level1 = self.levels.vg - self.levels.summing1
        level2 = self.levels.vg - self.levels.summing2
        drop1 = self.levels.vcm - self.levels.summing1
        drop2 = self.levels.vcm - self.levels.summing2
        drop_in = self.levels.inputs - self.levels.summing1
        cell = self.cell
        return {
            "r1": cell.conductance(drop_in, level1),
            "rq": cell.conductance(drop1, level1),
            "r3": cell.conductance(drop1, level1),
            "r2": cell.conductance(drop2, level2),
            "node1": (cell.summing_conductance(drop_in, level1) + 2 * cell.summing_conductance(drop1, level1)
                      + self.sink1),
            "node2": cell.summing_conductance(drop2, level2) + self.sink2,
        }

    def solve(self, frequency, drive=1.0, current1=0.0, current2=0.0, error1=0.0, error2=0.0):
        """Half-circuit summing node 1, V1, summing node 2 and output for one frequency.

        drive is the input's half, current1 and current2 are currents into the summing nodes
        (a differential current source between the two sides), and error1 and error2 are the
        halves of voltages in series with each OTA's input.
        """
        g = self.conductances()
        s = 2j * math.pi * frequency
        # unknowns: summing1, v1, summing2, out; an ideal ota holds its summing node against its error
        matrix = np.array([
            [-(g["node1"] + s * self.c1), -(g["rq"] + s * self.c1), 0, -g["r3"]],
            [0, g["r2"], -(g["node2"] + s * self.c2), -s * self.c2],
            [1, 0, 0, 0] if self.ota1 is None else [self.ota1(s), -1, 0, 0],
            [0, 0, 1, 0] if self.ota2 is None else [0, 0, self.ota2(s), -1],
        ], dtype=complex)
        source = np.array([
            -g["r1"] * drive - current1,
            -current2,
            -error1 if self.ota1 is None else -self.ota1(s) * error1,
            -error2 if self.ota2 is None else -self.ota2(s) * error2,
        ], dtype=complex)
        return np.linalg.solve(matrix, source)

    def response(self, frequency):
        """Differential output over differential input at each frequency."""
        return np.array([self.solve(f)[3] for f in np.atleast_1d(np.asarray(frequency, dtype=float))])

    def input_noise(self, frequency, node1, node2, ota1, ota2):
        """Input-referred noise density (V/rtHz) and each source's share of its power.

        node1 and node2 are the differential noise current densities at the summing nodes
        (A/rtHz), ota1 and ota2 the OTAs' input-referred voltage densities (V/rtHz), each at
        the given frequencies. The half circuit carries a differential current whole and half
        of an OTA's input voltage, and the differential output is twice its half.
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        sources = {"node1": np.asarray(node1, float), "node2": np.asarray(node2, float),
                   "ota1": np.asarray(ota1, float), "ota2": np.asarray(ota2, float)}
        for name, density in sources.items():
            if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                raise ModelError(f"noise density {name} must be finite, not negative, one per frequency")
        powers = {name: np.zeros(len(frequency)) for name in sources}
        for index, f in enumerate(frequency):
            gain = abs(self.solve(f)[3])
            powers["node1"][index] = (2 * abs(self.solve(f, 0, current1=1)[3]) * sources["node1"][index] / gain) ** 2
            powers["node2"][index] = (2 * abs(self.solve(f, 0, current2=1)[3]) * sources["node2"][index] / gain) ** 2
            powers["ota1"][index] = (2 * abs(self.solve(f, 0, error1=0.5)[3]) * sources["ota1"][index] / gain) ** 2
            powers["ota2"][index] = (2 * abs(self.solve(f, 0, error2=0.5)[3]) * sources["ota2"][index] / gain) ** 2
        total = sum(powers.values())
        return np.sqrt(total), {name: power / total for name, power in powers.items()}

    def offset_gains(self):
        """DC differential output moved by each OTA's input offset (V/V) and by an error current into one
        side of each summing node (V/A)."""
        low = 1e-3
        return {
            "ota1": abs(self.solve(low, 0, error1=0.5)[3]) * 2,
            "ota2": abs(self.solve(low, 0, error2=0.5)[3]) * 2,
            "node1": abs(self.solve(low, 0, current1=0.5)[3]) * 2,
            "node2": abs(self.solve(low, 0, current2=0.5)[3]) * 2,
        }

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.response(frequency)))

    def corner_hz(self, low_hz=10.0):
        """The -3.01 dB point below the low-frequency gain, as the transistor benches measure it."""
        reference = float(self.gain_db(low_hz)[0])
        edge = reference + TARGET_DB
        top = low_hz
        while float(self.gain_db(top)[0]) > edge:
            top *= 2
            if top > 1e9:
                raise ModelError("the response does not fall 3 dB below 1 GHz")
        return optimize.brentq(lambda f: float(self.gain_db(f)[0]) - edge, low_hz, top, xtol=1e-6)

    def ideal(self):
        """f0 and Q of the ideal-OTA biquad: f0 = sqrt(g2 g3 / (C1 C2)) / 2 pi, Q = sqrt(g2 g3 C1 / C2) / gq."""
        g = self.conductances()
        w0 = math.sqrt(g["r2"] * g["r3"] / (self.c1 * self.c2))
        q = w0 * self.c1 / g["rq"]
        return w0 / (2 * math.pi), q, g["r1"] / g["r3"]


class PairCurve:
    """The differential current of a cell pair, from a swept cell current at one gate level.

    A pair driven by +v and -v about its resting drop U0 gives (I(U0 + v) - I(U0 - v)) / 2 into
    the half circuit, so only the cell's odd distortion reaches the differential output.
    """

    def __init__(self, drop, current, rest):
        drop = np.asarray(drop, dtype=float)
        current = np.asarray(current, dtype=float)
        if drop.ndim != 1 or drop.shape != current.shape or len(drop) < 4:
            raise ModelError("a pair curve needs at least 4 points of drop and current")
        if np.any(np.diff(drop) <= 0) or not np.all(np.isfinite(current)):
            raise ModelError("a pair curve needs rising drops and finite currents")
        self.rest = rest
        self.span = min(rest - drop[0], drop[-1] - rest)
        if self.span <= 0:
            raise ModelError(f"the resting drop {rest:.4g} V lies outside the swept drops")
        self.spline = interpolate.CubicSpline(drop, current)

    def __call__(self, swing):
        if np.any(np.abs(swing) > self.span):
            raise ModelError(f"a swing of {np.max(np.abs(swing)):.3g} V leaves the swept {self.span:.3g} V")
        return (self.spline(self.rest + swing) - self.spline(self.rest - swing)) / 2


def thd_db(first, second, c1, c2, amplitude, frequency, harmonics=9, periods=8, kept=2):
    """THD of the differential output with ideal OTAs and the cells' own curves.

    first is the pair curve of the cells on summing node 1 (R1, RQ and R3), second of R2; the
    differential input is amplitude peak to peak. The state is the half circuit's V1 and output:
    C1 dV1/dt = f1(u) - f1(V1) - f1(out) and C2 dout/dt = f2(V1).
    """
    half = amplitude / 4
    omega = 2 * math.pi * frequency

    def slope(time, state):
        v1, out = state
        drive = half * math.sin(omega * time)
        return [(first(drive) - first(v1) - first(out)) / c1, second(v1) / c2]

    period = 1 / frequency
    samples = 256
    times = np.linspace((periods - kept) * period, periods * period, kept * samples, endpoint=False)
    solution = integrate.solve_ivp(slope, (0, periods * period), [0.0, 0.0], method="DOP853", t_eval=times,
                                   rtol=1e-10, atol=1e-13, max_step=period / 100)
    if not solution.success:
        raise ModelError(f"the THD integration failed: {solution.message}")
    spectrum = np.abs(np.fft.rfft(solution.y[1])) / len(times)
    fundamental = spectrum[kept]
    distortion = sum(spectrum[kept * order] ** 2 for order in range(2, harmonics + 1))
    return 10 * math.log10(distortion / fundamental ** 2)


# parameter file: each section's keys, and whether they must be above zero
SECTIONS = {
    "cell": {"k": True, "vt": False, "n": True},
    "levels": {"vg": True, "vcm": True, "inputs": True, "summing1": True, "summing2": True},
    "capacitors": {"c1": True, "c2": True},
    "sinks": {"node1": False, "node2": False},
    "ota1": {"gain": True, "unity_hz": True, "pole2_hz": True},
    "ota2": {"gain": True, "unity_hz": True, "pole2_hz": True},
}
NOISE_KEYS = ["frequency", "node1", "node2", "ota1", "ota2"]


def write_parameters(path, parameters):
    check_parameters(parameters, path)
    with open(path, "w", encoding="utf-8") as file:
        json.dump(parameters, file, indent=1, sort_keys=True)
        file.write("\n")


def read_parameters(path):
    """The model's parameters from a file written by the model bench; any fault in it is an error."""
    try:
        with open(path, encoding="utf-8") as file:
            parameters = json.load(file)
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    check_parameters(parameters, path)
    return parameters


def check_parameters(parameters, path="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a table of sections")
    code = parameters.get("code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ModelError(f"{path}: code must be a whole number from 0 to {CODES - 1}, found {code!r}")
    for section, keys in SECTIONS.items():
        values = parameters.get(section)
        if not isinstance(values, dict):
            raise ModelError(f"{path}: no section {section}")
        for key, positive in keys.items():
            value = values.get(key)
            if not is_number(value):
                raise ModelError(f"{path}: {section}.{key} must be a number, found {value!r}")
            if positive and value <= 0:
                raise ModelError(f"{path}: {section}.{key} must be above zero, found {value!r}")
    noise = parameters.get("noise")
    if not isinstance(noise, dict):
        raise ModelError(f"{path}: no section noise")
    lengths = set()
    for key in NOISE_KEYS:
        values = noise.get(key)
        if not isinstance(values, list) or not values or not all(is_number(value) and value >= 0 for value in values):
            raise ModelError(f"{path}: noise.{key} must be a list of numbers, none below zero")
        lengths.add(len(values))
    if len(lengths) != 1:
        raise ModelError(f"{path}: the noise lists differ in length")
    if any(later <= earlier for earlier, later in zip(noise["frequency"], noise["frequency"][1:])):
        raise ModelError(f"{path}: noise.frequency must rise")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def biquad(parameters):
    """The biquad at the parameters' code."""
    return Biquad(
        cell=Cell(**parameters["cell"]),
        levels=Levels(**parameters["levels"]),
        c1=parameters["capacitors"]["c1"], c2=parameters["capacitors"]["c2"],
        ota1=Amplifier(**parameters["ota1"]), ota2=Amplifier(**parameters["ota2"]),
        sink1=parameters["sinks"]["node1"], sink2=parameters["sinks"]["node2"])


def input_noise_rms(parameters, low_hz=10.0, high_hz=2000.0):
    """Input-referred noise from low_hz to high_hz (Vrms), integrated over the densities' frequencies in log steps."""
    noise = parameters["noise"]
    frequency = np.asarray(noise["frequency"], dtype=float)
    if frequency[0] > low_hz * 1.001 or frequency[-1] < high_hz * 0.999:
        raise ModelError(f"the noise densities span {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low_hz:g} to {high_hz:g} Hz")
    density, shares = biquad(parameters).input_noise(frequency, noise["node1"], noise["node2"],
                                                     noise["ota1"], noise["ota2"])
    fine = np.geomspace(low_hz, high_hz, 400)

    def integral(power):
        # power density is interpolated on log scales, as it is near a power law between points
        return float(np.trapezoid(np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power))), fine))

    total = integral(density ** 2)
    share = {name: integral(part * density ** 2 + 1e-60) / total for name, part in shares.items()}
    return math.sqrt(total), share
