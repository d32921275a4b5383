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
