"""fc(Vc) of the cleqf Tow-Thomas biquad from block-level parameters."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

S = Polynomial([0.0, 1.0])
HALF_POWER_DB = 10 * np.log10(2)


@dataclass
class Bank:
    """Conductance of each resistor (S) against Vc, one half of the bank."""

    vc: np.ndarray
    g1: np.ndarray
    g2: np.ndarray
    g3: np.ndarray
    g4: np.ndarray

    def at(self, vc):
        # splines on log G, which is close to linear in weak inversion at low Vc
        return tuple(
            float(np.exp(CubicSpline(self.vc, np.log(g))(vc)))
            for g in (self.g1, self.g2, self.g3, self.g4)
        )


@dataclass
class Ota:
    """Single-pole OTA: DC gain and unity-gain frequency (Hz)."""

    gain: float
    ugf: float

    def inverse_gain(self):
        # 1/A(s) = (s + wt/A0) / wt, returned as numerator and denominator
        wt = 2 * np.pi * self.ugf
        return Polynomial([wt / self.gain, 1.0]), Polynomial([wt])


def biquad(g1, g2, g3, g4, c1, c2, ota=None):
    """Differential transfer function outp-outn over inp-inn as (num, den) in s.

    Each integrator's virtual ground sits at -Vout/A. Nodal analysis of the
    two virtual grounds (sa, sc) with 1/A = D/N gives

        H = G1 N^2 / ([D + s R4 C2 (N + D)] [D (G1 + G2 + G3 + s C1) + N (G2 + s C1)] + G3 N^2)

    which for D = 0 reduces to G1 / (s^2 R4 C1 C2 + s R4 C2 G2 + G3).
    """
    if ota is None:
        d, n = Polynomial([0.0]), Polynomial([1.0])
    else:
        d, n = ota.inverse_gain()
    r4 = 1 / g4

    second = d + S * r4 * c2 * (n + d)
    first = d * (g1 + g2 + g3 + S * c1) + n * (g2 + S * c1)
    return g1 * n * n, second * first + g3 * n * n


def response_db(num, den, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return 20 * np.log10(np.abs(num(s) / den(s)))


def cutoff(num, den, reference=1e3, top=1e8):
    """First -3.0103 dB crossing above the gain at the reference frequency."""
    level = response_db(num, den, reference) - HALF_POWER_DB
    grid = np.geomspace(reference, top, 2000)
    below = np.nonzero(response_db(num, den, grid) < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB crossing above the reference frequency")
    upper = below[0]
    return brentq(
        lambda f: response_db(num, den, f) - level, grid[upper - 1], grid[upper], xtol=1e-6
    )


def fc(vc, bank, cap, ota=None, reference=1e3):
    g1, g2, g3, g4 = bank.at(vc)
    return cutoff(*biquad(g1, g2, g3, g4, cap, cap, ota), reference=reference)


def ideal_fc(g, cap):
    """1/(2 pi R C), the corner of a Q = 0.707 biquad."""
    return g / (2 * np.pi * cap)


def worst_error_pct(model, reference):
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise ValueError("model and reference must pair up")
    return float(np.max(np.abs(model / reference - 1)) * 100)


# Distortion
#
# Each QFG resistor carries the kit's triode current I(Vg, Va - Vb) with its b
# end at the common mode, measured with the gate held (model_qfg). Its gate
# follows the bank's nets through the coupling matrix K, and the coupling to
# the signal end falls as that end swings, so along the way
#
#     Vg = Vc + K . v + k1 a^2 / 2 + k2 a^3 / 3,   i = I(Vg - n b, a - b)
#
# with a and b the swings of its two ends and n the body factor, which moves
# the channel's threshold with the common mode of both ends.

from dataclasses import replace  # noqa: E402

from scipy.interpolate import RectBivariateSpline  # noqa: E402

NETS = ("inp", "inn", "outp", "outn", "v1p", "v1n", "sa", "sb", "sc", "sd")
GATES = ("g1p", "g1n", "g2p", "g2n", "g3p", "g3n", "g4p", "g4n")
ENDS = {
    "g1p": ("inp", "sa"),
    "g1n": ("inn", "sb"),
    "g2p": ("v1p", "sa"),
    "g2n": ("v1n", "sb"),
    "g3p": ("outn", "sa"),
    "g3n": ("outp", "sb"),
    "g4p": ("v1p", "sc"),
    "g4n": ("v1n", "sd"),
}
NODE = {net: index for index, net in enumerate(NETS)}
CURRENT_NODES = ("inp", "inn", "sa", "sb", "sc", "sd")
SOURCE_OHM = 1e3
BOLTZMANN = 1.380649e-23


def kind(gate):
    """0 to 3 for R1 to R4."""
    return int(gate[1]) - 1


@dataclass
class Body:
    """Conductance of R1 to R4 at the common mode and at a shift either side, against Vc."""

    vc: np.ndarray
    shift: float
    low: np.ndarray
    middle: np.ndarray
    high: np.ndarray

    def factor(self, vc):
        """n = -(dG/dV) / (dG/dVc), one value for each of R1 to R4."""
        result = []
        for column in range(4):
            slope = CubicSpline(self.vc, self.middle[:, column])(vc, 1)
            common = CubicSpline(self.vc, (self.high[:, column] - self.low[:, column]) / (2 * self.shift))(vc)
            result.append(-float(common / slope))
        return np.array(result)

    def slope(self, vc):
        """(dG/dVc) / G of R1 to R4."""
        splines = [CubicSpline(self.vc, self.middle[:, column]) for column in range(4)]
        return np.array([float(spline(vc, 1) / spline(vc)) for spline in splines])


@dataclass
class Triode:
    """Current of R1 to R4 from a to b against gate voltage and a - b, b at the common mode."""

    vc: np.ndarray
    swing: np.ndarray
    current: np.ndarray

    def function(self, column):
        spline = RectBivariateSpline(self.vc, self.swing, self.current[column])

        def current(gate, swing):
            if (np.min(gate) < self.vc[0] or np.max(gate) > self.vc[-1]
                    or np.min(swing) < self.swing[0] or np.max(swing) > self.swing[-1]):
                raise ValueError("a gate or channel voltage leaves the measured triode table")
            return spline.ev(gate, swing)

        return current


@dataclass
class Coupling:
    """Gate swing over port swing at 10 kHz, gates floating at Vc.

    matrix[setting, gate, net] drives one net at a time with every end at the
    common mode, own[setting, offset, gate] drives the a ends together with
    all of them moved by offset.
    """

    vc: np.ndarray
    matrix: np.ndarray
    offset: np.ndarray
    own: np.ndarray

    def check(self, vc):
        if not self.vc[0] <= vc <= self.vc[-1]:
            raise ValueError(f"Vc = {vc:.4f} V lies outside the coupling measurements")

    def at(self, vc):
        self.check(vc)
        # At Vds = 0 the kit's charge model splits a channel's coupling between
        # its ends unevenly, and differently for the two halves (up to 0.0035
        # at tt), which would read as a mismatch. We keep each gate's total and
        # give both halves their mean split.
        matrix = CubicSpline(self.vc, self.matrix, axis=0)(vc)
        for pair in range(4):
            gates = (2 * pair, 2 * pair + 1)
            ends = [(NODE[ENDS[GATES[gate]][0]], NODE[ENDS[GATES[gate]][1]]) for gate in gates]
            totals = [matrix[gate, a] + matrix[gate, b] for gate, (a, b) in zip(gates, ends)]
            split = np.mean([matrix[gate, a] / total for gate, (a, _), total in zip(gates, ends, totals)])
            for gate, (a, b), total in zip(gates, ends, totals):
                matrix[gate, a] = split * total
                matrix[gate, b] = (1 - split) * total
        return matrix

    def bend(self, vc):
        """k1 (1/V) and k2 (1/V^2) of the coupling to the a end, k0 + k1 a + k2 a^2, each gate."""
        self.check(vc)
        fits = np.array([
            [np.polyfit(self.offset, self.own[setting, :, gate], 2)[:2][::-1] for gate in range(len(GATES))]
            for setting in range(len(self.vc))
        ])
        return CubicSpline(self.vc, fits, axis=0)(vc)


@dataclass
class Resistor:
    """One QFG resistor at a tuning voltage."""

    gate_name: str
    vc: float
    conductance: float
    body: float
    coupling: np.ndarray
    bend: np.ndarray
    triode: object

    @property
    def a(self):
        return NODE[ENDS[self.gate_name][0]]

    @property
    def b(self):
        return NODE[ENDS[self.gate_name][1]]

    def gate(self, swing):
        a = swing[self.a]
        return self.vc + self.coupling @ swing + self.bend[0] * a**2 / 2 + self.bend[1] * a**3 / 3

    def current(self, swing):
        """Channel current from a to b for node swings (nets first) about the common mode."""
        a, b = swing[self.a], swing[self.b]
        return self.triode(self.gate(swing) - self.body * b, a - b)

    def residual(self, swing):
        rest = self.current(np.zeros((len(NETS), 1)))
        return self.current(swing) - rest - self.conductance * (swing[self.a] - swing[self.b])


@dataclass
class Network:
    """The biquad around the bank: linear conductances in GATES order, the
    integrating capacitors, 1 kOhm sources and single-pole OTAs with ideal CMFB.

    Unknowns are the swings of NETS. The rows of inp, inn and the virtual
    grounds are Kirchhoff's current law, the rows of the OTA outputs are
    (Vop - Von) / A - (Vip - Vin) = e and (Vop + Von) / 2 - (Vinp + Vinn) / 2 = m,
    since each OTA's CMFB holds its outputs on the pins' common mode.
    """

    conductance: np.ndarray
    cap: float
    ota: Ota = None
    source: float = SOURCE_OHM

    def matrix(self, freq):
        s = 2j * np.pi * freq
        matrix = np.zeros((len(NETS), len(NETS)), dtype=complex)

        def stamp(first, second, admittance):
            for here, there in ((first, second), (second, first)):
                if here in CURRENT_NODES:
                    matrix[NODE[here], NODE[here]] += admittance
                    matrix[NODE[here], NODE[there]] -= admittance

        for gate, conductance in zip(GATES, self.conductance):
            stamp(*ENDS[gate], conductance)
        for virtual, output in (("sa", "v1p"), ("sb", "v1n"), ("sc", "outp"), ("sd", "outn")):
            stamp(virtual, output, s * self.cap)
        matrix[NODE["inp"], NODE["inp"]] += 1 / self.source
        matrix[NODE["inn"], NODE["inn"]] += 1 / self.source

        if self.ota is None:
            inverse = 0.0
        else:
            numerator, denominator = self.ota.inverse_gain()
            inverse = numerator(s) / denominator(s)
        for plus, minus, positive, negative in (("v1p", "v1n", "sb", "sa"), ("outp", "outn", "sd", "sc")):
            row = matrix[NODE[plus]]
            row[NODE[plus]] += inverse
            row[NODE[minus]] -= inverse
            row[NODE[positive]] -= 1
            row[NODE[negative]] += 1
            row = matrix[NODE[minus]]
            row[NODE[plus]] += 0.5
            row[NODE[minus]] += 0.5
            row[NODE["inp"]] -= 0.5
            row[NODE["inn"]] -= 0.5
        return matrix

    def drive(self, plus, minus):
        """Right-hand side for source voltages plus and minus behind the 1 kOhm resistors."""
        rhs = np.zeros(len(NETS), dtype=complex)
        rhs[NODE["inp"]] = plus / self.source
        rhs[NODE["inn"]] = minus / self.source
        return rhs


def differential(swing):
    return swing[..., NODE["outp"]] - swing[..., NODE["outn"]]


def harmonics(network, resistors, amplitude, freq, order=5, points=64, tolerance=1e-10, limit=200):
    """Node phasors at DC and the harmonics 1 to order, each input at +-amplitude.

    The fundamental of the linear network comes first. Each resistor's current
    beyond its linear part, taken over one period of the node swings, is then
    injected at its harmonics and the network solved again, until the phasors
    settle. The first pass is the usual method of nonlinear currents.
    """
    phase = 2 * np.pi * np.arange(points) / points
    basis = np.exp(1j * np.outer(np.arange(order + 1), phase))
    matrices = [network.matrix(harmonic * freq) for harmonic in range(order + 1)]
    drive = network.drive(amplitude, -amplitude)

    phasors = np.zeros((order + 1, len(NETS)), dtype=complex)
    phasors[1] = np.linalg.solve(matrices[1], drive)
    for _ in range(limit):
        swing = np.real(phasors.T @ basis)
        injected = np.zeros_like(phasors)
        for resistor in resistors:
            spectrum = resistor.residual(swing) @ basis.conj().T * 2 / points
            spectrum[0] /= 2
            if NETS[resistor.b] in CURRENT_NODES:
                injected[:, resistor.b] += spectrum
            if NETS[resistor.a] in CURRENT_NODES:
                injected[:, resistor.a] -= spectrum
        updated = np.array([
            np.linalg.solve(matrices[harmonic], injected[harmonic] + (drive if harmonic == 1 else 0))
            for harmonic in range(order + 1)
        ])
        change = np.max(np.abs(updated - phasors))
        phasors = updated
        if change < tolerance * abs(differential(phasors[1])):
            return phasors
    raise ValueError("the harmonic balance did not settle")


def distortion_dbc(phasors):
    """HD2 to HDn and THD of the differential output, in dBc."""
    output = np.abs(differential(phasors))
    ratios = output[2:] / output[1]
    return 20 * np.log10(ratios), 10 * np.log10(np.sum(ratios**2))


def residual_terms(resistor, amplitude, points=64):
    """c2 / G (1/V) and c3 / G (1/V^2) of one resistor with its b end held.

    From its current at 2f and 3f with a = amplitude cos(wt), so that its own
    HD2 is c2 A / 2 G and its HD3 c3 A^2 / 4 G at that amplitude.
    """
    phase = 2 * np.pi * np.arange(points) / points
    swing = np.zeros((len(NETS), points))
    swing[resistor.a] = amplitude * np.cos(phase)
    current = resistor.current(swing)
    second = 2 * np.mean(current * np.cos(2 * phase))
    third = 2 * np.mean(current * np.cos(3 * phase))
    return 2 * second / amplitude**2 / resistor.conductance, 4 * third / amplitude**3 / resistor.conductance


def quadratic_term(slope, coupling, body):
    """c2 / G of a triode resistor whose gate follows its signal end by coupling:
    (dG/dVc / G) (k - n / 2), zero when the gate follows n/2 of the swing."""
    return slope * (coupling - body / 2)


def split_halves(resistors, mismatch):
    """The resistors with each p gate's coupling to its a end raised by mismatch / 2
    and each n gate's lowered by as much (relative)."""
    result = []
    for resistor in resistors:
        coupling = resistor.coupling.copy()
        sign = 1 if resistor.gate_name.endswith("p") else -1
        coupling[resistor.a] *= 1 + sign * mismatch / 2
        result.append(replace(resistor, coupling=coupling))
    return result


# Noise

def thermal_density(conductance, celsius):
    """4 k T G (A^2/Hz). We take the triode channel at Vds = 0 as a resistor of
    its own conductance, the long-channel result there."""
    return 4 * BOLTZMANN * (celsius + 273.15) * conductance


def noise_gains(network, freq):
    """Differential output per unit source at each frequency.

    Sources: a current from a to b in each resistor (by gate name), a current
    into inp and into inn from the source resistors (rsp, rsn), and a voltage
    at the input of each OTA (ota1, ota2).
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    gains = {name: np.zeros(len(freq), dtype=complex) for name in GATES + ("rsp", "rsn", "ota1", "ota2")}
    for index, frequency in enumerate(freq):
        matrix = network.matrix(frequency)
        for name in gains:
            rhs = np.zeros(len(NETS), dtype=complex)
            if name in ENDS:
                a, b = ENDS[name]
                if a in CURRENT_NODES:
                    rhs[NODE[a]] -= 1
                if b in CURRENT_NODES:
                    rhs[NODE[b]] += 1
            elif name == "rsp":
                rhs[NODE["inp"]] = 1
            elif name == "rsn":
                rhs[NODE["inn"]] = 1
            else:
                rhs[NODE["v1p" if name == "ota1" else "outp"]] = 1
            gains[name][index] = differential(np.linalg.solve(matrix, rhs))
    return gains


def output_density(gains, densities):
    """Sum of |gain|^2 times density over the sources named in densities (V^2/Hz)."""
    total = 0.0
    for name, density in densities.items():
        total = total + np.abs(gains[name]) ** 2 * density
    return total


def integrated_rms(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), freq.shape)
    return float(np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(freq))))


@dataclass
class OtaNoise:
    """Input-referred voltage noise density (V/sqrt(Hz)) of one OTA."""

    freq: np.ndarray
    density: np.ndarray

    def at(self, freq):
        freq = np.asarray(freq, dtype=float)
        if np.min(freq) < self.freq[0] * 0.999 or np.max(freq) > self.freq[-1] * 1.001:
            raise ValueError("a frequency lies outside the OTA noise table")
        return np.exp(np.interp(np.log(freq), np.log(self.freq), np.log(self.density)))


# Offset

def dc_gains(network):
    """Differential output per volt of each OTA's input offset (ota1, ota2), and
    output common mode per volt of each OTA's common-mode error (cm1, cm2)."""
    matrix = network.matrix(0.0)
    gains = {}
    for name, row in (("ota1", "v1p"), ("ota2", "outp"), ("cm1", "v1n"), ("cm2", "outn")):
        rhs = np.zeros(len(NETS), dtype=complex)
        rhs[NODE[row]] = 1
        swing = np.linalg.solve(matrix, rhs)
        if name.startswith("ota"):
            gains[name] = float(np.real(differential(swing)))
        else:
            gains[name] = float(np.real(swing[NODE["outp"]] + swing[NODE["outn"]]) / 2)
    return gains


def combined_sigma(gains, sigmas):
    """sqrt(sum (gain sigma)^2) of independent sources, paired in order."""
    gains = np.asarray(gains, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if gains.shape != sigmas.shape or gains.size == 0:
        raise ValueError("gains and sigmas must pair up")
    return float(np.sqrt(np.sum((gains * sigmas) ** 2)))


# The model at one corner

@dataclass
class Parameters:
    """Every model parameter at one corner, from the model testbench's logs."""

    bank: Bank
    cap: float
    ota: Ota
    body: Body
    triode: Triode
    coupling: Coupling
    ota_noise: OtaNoise
    offsets: np.ndarray
    common_errors: np.ndarray
    celsius: float

    def tuning(self, target):
        """The model's Vc for fc = target."""
        grid = np.linspace(self.bank.vc[0], self.bank.vc[-1], 60)
        corners = np.array([self.corner(vc) for vc in grid])
        above = np.nonzero(corners >= target)[0]
        if len(above) == 0 or above[0] == 0:
            raise ValueError(f"the model's fc never crosses {target / 1e3:g} kHz")
        upper = above[0]
        return brentq(lambda vc: self.corner(vc) - target, grid[upper - 1], grid[upper], xtol=1e-7)

    def corner(self, vc):
        return fc(vc, self.bank, self.cap, self.ota, reference=1e-3)

    def network(self, vc):
        conductance = np.repeat(self.bank.at(vc), 2)
        return Network(conductance, self.cap, self.ota)

    def resistors(self, vc):
        conductance = np.repeat(self.bank.at(vc), 2)
        body = self.body.factor(vc)
        matrix = self.coupling.at(vc)
        bend = self.coupling.bend(vc)
        triodes = [self.triode.function(column) for column in range(4)]
        return [
            Resistor(gate, vc, conductance[index], body[kind(gate)], matrix[index], bend[index], triodes[kind(gate)])
            for index, gate in enumerate(GATES)
        ]

    def distortion(self, target, amplitude, freq=10e3, mismatch=0.0):
        """HD2 to HD5 and THD (dBc) with fc tuned to target, each input at +-amplitude."""
        vc = self.tuning(target)
        resistors = self.resistors(vc)
        if mismatch:
            resistors = split_halves(resistors, mismatch)
        return distortion_dbc(harmonics(self.network(vc), resistors, amplitude, freq))

    def noise(self, target, freq):
        """Differential output noise density (V^2/Hz) with fc tuned to target, and its parts."""
        vc = self.tuning(target)
        network = self.network(vc)
        gains = noise_gains(network, freq)
        resistors = {gate: thermal_density(g, self.celsius) for gate, g in zip(GATES, network.conductance)}
        resistors["rsp"] = resistors["rsn"] = thermal_density(1 / network.source, self.celsius)
        otas = {name: self.ota_noise.at(freq) ** 2 for name in ("ota1", "ota2")}
        return output_density(gains, resistors), output_density(gains, otas)

    def offset(self, target):
        """Output offset sigma and output common-mode sigma (V) with fc tuned to target."""
        gains = dc_gains(self.network(self.tuning(target)))
        offset = np.std(self.offsets, ddof=1)
        common = np.std(self.common_errors, ddof=1)
        return (
            combined_sigma([gains["ota1"], gains["ota2"]], [offset, offset]),
            combined_sigma([gains["cm1"], gains["cm2"]], [common, common]),
        )


# lasting blocker

BLOCKER = 0.1
BLOCKER_FREQ = 300e3
PHASES = 64
FIT_POINTS = (0.15, 0.25)
LEAK_FLOOR = 1e-17
CHANNEL_SCALE = 1e-19
PASSBAND_START = 1e3
PASSBAND_POINTS = 40


@dataclass
class Leak:
    """Current (A) into one gate network against the gate's level above Vc (V).

    The p+ junctions conduct when the gate rises above Vc and the n+ junction
    when it falls below it, each as Is (exp(v / slope) - 1), which is exactly the
    kit's junction model. The channels of the off pfets follow no single
    exponential, since their current also grows with the drain voltage, so they
    are read off their own simulated points.
    """

    p_saturation: float
    p_slope: float
    n_saturation: float
    n_slope: float
    channel_volts: tuple = ()
    channel_currents: tuple = ()

    def __post_init__(self):
        volts = np.asarray(self.channel_volts, dtype=float)
        currents = np.asarray(self.channel_currents, dtype=float)
        if volts.shape != currents.shape:
            raise ValueError("the channel points must pair up")
        self._channel = None
        if len(volts):
            if len(volts) < 4 or np.any(np.diff(volts) <= 0):
                raise ValueError("the channel needs at least four rising points")
            # spline on asinh, which is linear about zero and logarithmic where
            # the current is exponential
            self._channel = CubicSpline(volts, np.arcsinh(currents / CHANNEL_SCALE), extrapolate=False)

    def p_current(self, v):
        v = np.asarray(v, dtype=float)
        return self.p_saturation * np.expm1(v / self.p_slope)

    def n_current(self, v):
        """Forward current of the n+ junction with the gate v below Vc."""
        v = np.asarray(v, dtype=float)
        return self.n_saturation * np.expm1(v / self.n_slope)

    def channel_current(self, v):
        v = np.asarray(v, dtype=float)
        if self._channel is None:
            return np.zeros_like(v)
        current = np.sinh(self._channel(v)) * CHANNEL_SCALE
        if np.any(np.isnan(current)):
            raise ValueError("gate level outside the simulated channel points")
        return current

    def current(self, v):
        v = np.asarray(v, dtype=float)
        return self.p_current(v) + self.channel_current(v) - self.n_current(-v)

    def ratio(self, v):
        """n+ current at -v over the p+ junctions' and channels' at +v."""
        return float(self.n_current(v) / (self.p_current(v) + self.channel_current(v)))

    def junction_ratio(self, v):
        """n+ current at -v over the p+ junctions' at +v."""
        return float(self.n_current(v) / self.p_current(v))


def exponential_fit(low, low_current, high, high_current):
    """Is and slope (V) of Is (exp(v / slope) - 1) through two forward points."""
    if not 0 < low < high or not 0 < low_current < high_current:
        raise ValueError("forward points must be positive and rising")
    target = np.log(high_current / low_current)
    if target <= np.log(high / low):
        raise ValueError("forward points rise too slowly for an exponential")

    # The log ratio of the two points falls from above target at this slope
    # towards log(high / low) as the slope grows.
    shortest = (high - low) / target
    slope = brentq(
        lambda slope: np.log(np.expm1(high / slope) / np.expm1(low / slope)) - target,
        shortest, shortest * 1e9, xtol=1e-15, rtol=1e-12,
    )
    return low_current / np.expm1(low / slope), slope


def fit_leak(volts, network, channels, points=FIT_POINTS):
    """Leak from the I-V of the gate network and of its channels alone.

    The junctions are the difference of the two, fitted on each side from its
    forward points at +-points.
    """
    volts = np.asarray(volts, dtype=float)
    network = np.asarray(network, dtype=float)
    channels = np.asarray(channels, dtype=float)
    if not volts.shape == network.shape == channels.shape:
        raise ValueError("the I-V columns must pair up")
    order = np.argsort(volts)
    volts, network, channels = volts[order], network[order], channels[order]
    junctions = network - channels

    def at(v):
        found = np.nonzero(np.isclose(volts, v, atol=1e-6))[0]
        if len(found) != 1:
            raise ValueError(f"no single I-V point at {v * 1e3:.0f} mV")
        return junctions[found[0]]

    # Each side's forward points also carry the other side's reverse current,
    # which a few passes take out.
    low, high = points
    leak = Leak(0.0, 1.0, 0.0, 1.0)
    for _ in range(4):
        p = exponential_fit(low, at(low) + leak.n_current(-low), high, at(high) + leak.n_current(-high))
        n = exponential_fit(low, leak.p_current(-low) - at(-low), high, leak.p_current(-high) - at(-high))
        leak = Leak(*p, *n)
    return Leak(*p, *n, tuple(volts), tuple(channels))


def fit_error_pct(leak, volts, network, floor=LEAK_FLOOR):
    """Worst error of the fitted leak against the simulated points above the floor."""
    volts = np.asarray(volts, dtype=float)
    network = np.asarray(network, dtype=float)
    resolved = np.abs(network) > floor
    if not np.any(resolved):
        raise ValueError("no I-V point above the floor")
    error = leak.current(volts[resolved]) / network[resolved] - 1
    return float(np.max(np.abs(error)) * 100)


def mean_current(current, level, amplitude, phases=PHASES):
    """Period-mean of the gate current under a sine of this amplitude about level."""
    angle = 2 * np.pi * (np.arange(phases) + 0.5) / phases
    return float(np.mean(current(level + amplitude * np.cos(angle))))


def blocker_shift(current, amplitude):
    """Gate level against Vc (V) where the period-mean current under the blocker is zero.

    The blocker is fast against the leak, so the gate settles where the leak's
    rectified current averages out. For a rising I-V the zero lies within one
    amplitude of Vc.
    """
    if amplitude < 0:
        raise ValueError("the amplitude must not be negative")
    if amplitude == 0:
        return 0.0
    low = mean_current(current, -amplitude, amplitude)
    high = mean_current(current, amplitude, amplitude)
    if not low < 0 < high:
        raise ValueError("the gate current does not rise through zero")
    return brentq(lambda level: mean_current(current, level, amplitude), -amplitude, amplitude, xtol=1e-9)


def node_phasors(g1, g2, g3, g4, c1, c2, ota=None, freq=BLOCKER_FREQ):
    """Phasors of in, v1, out, sa and sc of one half for 1 V at its input.

    The nodes are those of biquad(): v1 = -A sa, out = -A sc, and R3 of this half
    hangs from the other half's output, -out.
    """
    s = 2j * np.pi * freq
    if ota is None:
        inverse = 0.0
    else:
        numerator, denominator = ota.inverse_gain()
        inverse = numerator(s) / denominator(s)
    # unknowns v1, out, sa, sc
    matrix = np.array([
        [g2 + s * c1, -g3, -(g1 + g2 + g3 + s * c1), 0],
        [inverse, 0, 1, 0],
        [g4, s * c2, 0, -(g4 + s * c2)],
        [0, inverse, 0, 1],
    ], dtype=complex)
    v1, out, sa, sc = np.linalg.solve(matrix, np.array([-g1, 0, 0, 0], dtype=complex))
    return np.array([1.0, v1, out, sa, sc])


def gate_amplitudes(coupling, phasors, blocker=BLOCKER):
    """Blocker amplitude (V) at each gate, from its coupling to each net (gates by nets)."""
    coupling = np.asarray(coupling, dtype=complex)
    phasors = np.asarray(phasors, dtype=complex)
    if coupling.ndim != 2 or coupling.shape[1] != len(phasors):
        raise ValueError("the coupling needs one column for each net")
    return np.abs(coupling @ phasors) * blocker


def gain_change_db(vc, shifts, bank, cap, ota=None, freq=PASSBAND_START):
    """Change of the response (dB) when the gates of R1 to R4 sit shifts (V) off Vc.

    A gate at Vc + shift gives its resistor the conductance that the bank has
    with every gate reset to Vc + shift. Both halves shift alike.
    """
    if len(shifts) != 4:
        raise ValueError("one shift for each of R1 to R4")
    base = bank.at(vc)
    moved = [bank.at(vc + shift)[index] for index, shift in enumerate(shifts)]
    before = response_db(*biquad(*base, cap, cap, ota), freq)
    after = response_db(*biquad(*moved, cap, cap, ota), freq)
    return after - before


def tuning_range(bank, cap, ota=None, low=40e3, high=80e3):
    """Vc (V) where the model's fc is low and high."""
    def reach(target):
        return brentq(lambda vc: fc(vc, bank, cap, ota) - target, bank.vc[0], bank.vc[-1], xtol=1e-6)
    return reach(low), reach(high)


@dataclass
class BlockerPoint:
    vc: float
    gain_db: float
    shifts: np.ndarray
    amplitudes: np.ndarray
    ratio: float
    junction_ratio: float


def blocker_point(vc, leak, coupling, bank, cap, ota=None, blocker=BLOCKER):
    """Passband gain change under a lasting blocker at one Vc, from 1 kHz to fc.

    Includes every resistor's shift through G(Vc) and the whole biquad with the
    OTA's gain and bandwidth, so both the DC gain R3/R1 and the moves of fc and Q.
    """
    conductances = bank.at(vc)
    phasors = node_phasors(*conductances, cap, cap, ota)
    amplitudes = gate_amplitudes(coupling, phasors, blocker)
    shifts = np.array([blocker_shift(leak.current, amplitude) for amplitude in amplitudes])
    freq = np.geomspace(PASSBAND_START, fc(vc, bank, cap, ota), PASSBAND_POINTS)
    change = gain_change_db(vc, shifts, bank, cap, ota, freq)
    return BlockerPoint(
        vc, float(np.max(np.abs(change))), shifts, amplitudes,
        leak.ratio(amplitudes[0]), leak.junction_ratio(amplitudes[0]),
    )


def worst_blocker(points):
    if not points:
        raise ValueError("no blocker point")
    return max(points, key=lambda point: point.gain_db)
