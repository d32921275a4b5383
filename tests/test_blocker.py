import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import cleqf_model  # noqa: E402

SLOPE = 0.03
C = 8e-12


def exponential(saturation, slope):
    return lambda v: saturation * np.expm1(np.asarray(v) / slope)


# equilibrium under the blocker

def test_odd_iv_gives_no_shift():
    assert cleqf_model.blocker_shift(lambda v: 1e-15 * np.sinh(v / SLOPE), 0.045) == pytest.approx(0, abs=1e-9)
    leak = cleqf_model.Leak(1e-18, SLOPE, 1e-18, SLOPE)
    assert cleqf_model.blocker_shift(leak.current, 0.045) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.01, 0.045, 0.1])
def test_single_junction_matches_bessel(amplitude):
    expected = -SLOPE * math.log(i0(amplitude / SLOPE))
    shift = cleqf_model.blocker_shift(exponential(3e-18, SLOPE), amplitude)
    assert shift == pytest.approx(expected, rel=1e-6)
    leak = cleqf_model.Leak(3e-18, SLOPE, 0.0, 1.0)
    assert cleqf_model.blocker_shift(leak.current, amplitude) == pytest.approx(expected, rel=1e-6)


def test_single_junction_at_45_mv_cold():
    # 1.36 UT at -20 C, the p+ junction of the kit
    slope = 1.3632 * 1.380649e-23 * 253.15 / 1.602176634e-19
    shift = cleqf_model.blocker_shift(exponential(1e-18, slope), 0.045)
    assert shift == pytest.approx(-slope * math.log(i0(0.045 / slope)), rel=1e-6)
    assert -0.018 < shift < -0.014


def test_zero_amplitude_gives_zero():
    leak = cleqf_model.Leak(2e-18, SLOPE, 1e-18, 0.028)
    assert cleqf_model.blocker_shift(leak.current, 0.0) == 0.0


@pytest.mark.parametrize("stronger", ["p", "n"])
def test_unequal_junctions_shift_opposite_ways(stronger):
    big, small = 2e-18, 1e-18
    if stronger == "p":
        leak = cleqf_model.Leak(big, SLOPE, small, SLOPE)
    else:
        leak = cleqf_model.Leak(small, SLOPE, big, SLOPE)
    shift = cleqf_model.blocker_shift(leak.current, 0.045)
    mirror = cleqf_model.blocker_shift(cleqf_model.Leak(leak.n_saturation, SLOPE, leak.p_saturation, SLOPE).current, 0.045)
    assert shift == pytest.approx(-mirror, rel=1e-6)
    if stronger == "p":
        assert shift < -1e-4
    else:
        assert shift > 1e-4


def test_shift_needs_a_rising_iv():
    with pytest.raises(ValueError):
        cleqf_model.blocker_shift(lambda v: np.full_like(np.asarray(v, dtype=float), 1e-18), 0.045)
    with pytest.raises(ValueError):
        cleqf_model.blocker_shift(exponential(1e-18, SLOPE), -0.01)


# fits of the leak

def test_exponential_fit_recovers_both_parameters():
    saturation, slope = 1.5e-18, 0.0297
    current = exponential(saturation, slope)
    fitted = cleqf_model.exponential_fit(0.15, float(current(0.15)), 0.25, float(current(0.25)))
    assert fitted == pytest.approx((saturation, slope), rel=1e-9)


def test_exponential_fit_keeps_the_minus_one():
    # at 85 C a 42 mV slope leaves the -1 worth 3% at 150 mV
    fitted = cleqf_model.exponential_fit(0.15, float(exponential(1e-15, 0.042)(0.15)), 0.25, float(exponential(1e-15, 0.042)(0.25)))
    assert fitted == pytest.approx((1e-15, 0.042), rel=1e-9)


@pytest.mark.parametrize("points", [(0.15, 1e-16, 0.25, 1e-16), (0.15, -1e-17, 0.25, 1e-15), (0.15, 1e-16, 0.25, 1.5e-16)])
def test_exponential_fit_rejects_flat_or_negative(points):
    with pytest.raises(ValueError):
        cleqf_model.exponential_fit(*points)


def synthetic_iv(p=(1.5e-18, 0.0297), n=(1.1e-18, 0.0282), channel=(3e-19, 0.022)):
    volts = np.round(np.arange(-0.25, 0.2501, 0.01), 4)
    channels = exponential(*channel)(volts)
    network = exponential(*p)(volts) - exponential(*n)(-volts) + channels
    return volts, network, channels


def test_fit_leak_recovers_junctions_and_channels():
    volts, network, channels = synthetic_iv()
    leak = cleqf_model.fit_leak(volts, network, channels)
    assert (leak.p_saturation, leak.p_slope) == pytest.approx((1.5e-18, 0.0297), rel=1e-6)
    assert (leak.n_saturation, leak.n_slope) == pytest.approx((1.1e-18, 0.0282), rel=1e-6)
    assert leak.channel_current(0.045) == pytest.approx(float(exponential(3e-19, 0.022)(0.045)), rel=1e-3)
    assert cleqf_model.fit_error_pct(leak, volts, network) < 0.1


def test_fit_leak_in_any_order():
    volts, network, channels = synthetic_iv()
    leak = cleqf_model.fit_leak(volts[::-1], network[::-1], channels[::-1])
    assert leak.p_slope == pytest.approx(0.0297, rel=1e-6)


def test_fit_leak_needs_its_forward_points():
    volts, network, channels = synthetic_iv()
    keep = ~np.isclose(volts, -0.15)
    with pytest.raises(ValueError):
        cleqf_model.fit_leak(volts[keep], network[keep], channels[keep])
    with pytest.raises(ValueError):
        cleqf_model.fit_leak(volts, network[:-1], channels)


def test_fit_error_catches_a_wrong_fit():
    volts, network, channels = synthetic_iv()
    leak = cleqf_model.fit_leak(volts, network, channels)
    doubled = cleqf_model.Leak(2 * leak.p_saturation, leak.p_slope, leak.n_saturation, leak.n_slope, tuple(volts), tuple(channels))
    assert cleqf_model.fit_error_pct(doubled, volts, network) > 50
    with pytest.raises(ValueError):
        cleqf_model.fit_error_pct(leak, volts, network * 1e-6)


def test_channel_outside_its_points_fails():
    volts, network, channels = synthetic_iv()
    leak = cleqf_model.fit_leak(volts, network, channels)
    with pytest.raises(ValueError):
        leak.current(0.3)


def test_ratios():
    leak = cleqf_model.Leak(2e-18, SLOPE, 1e-18, SLOPE)
    assert leak.ratio(0.045) == pytest.approx(0.5)
    assert leak.junction_ratio(0.045) == pytest.approx(0.5)


# amplitudes at the gates

def test_node_phasors_match_biquad():
    g1, g2, g3, g4 = 1 / 250e3, 1 / 175e3, 1 / 260e3, 1 / 240e3
    ota = cleqf_model.Ota(gain=3e3, ugf=5e6)
    phasors = cleqf_model.node_phasors(g1, g2, g3, g4, C, 1.05 * C, ota, 300e3)
    num, den = cleqf_model.biquad(g1, g2, g3, g4, C, 1.05 * C, ota)
    s = 2j * math.pi * 300e3
    assert phasors[0] == 1
    assert phasors[2] == pytest.approx(num(s) / den(s), rel=1e-9)
    gain = 2 * math.pi * ota.ugf / (s + 2 * math.pi * ota.ugf / ota.gain)
    assert phasors[1] == pytest.approx(-gain * phasors[3], rel=1e-9)


def test_node_phasors_ideal_integrators():
    g = 1 / 250e3
    phasors = cleqf_model.node_phasors(g, g / 0.7, g, g, C, C, None, 300e3)
    assert abs(phasors[3]) == 0 and abs(phasors[4]) == 0
    # KCL at the virtual ground sa, with R3 from -out
    s = 2j * math.pi * 300e3
    assert phasors[1] == pytest.approx((g * phasors[2] - g) / (g / 0.7 + s * C), rel=1e-9)
    assert phasors[2] == pytest.approx(g / (g + s * C * (g / 0.7) / g + s**2 * C * C / g), rel=1e-9)


def test_gate_amplitudes():
    coupling = np.zeros((4, 5), dtype=complex)
    coupling[0, 0] = 0.5
    coupling[0, 3] = 0.4
    coupling[3, 1] = 0.45 - 0.01j
    phasors = np.array([1, -0.2j, 0.01, 0.05, 0.001])
    amplitudes = cleqf_model.gate_amplitudes(coupling, phasors, 0.1)
    assert amplitudes[0] == pytest.approx(0.1 * (0.5 + 0.4 * 0.05))
    assert amplitudes[3] == pytest.approx(0.1 * abs((0.45 - 0.01j) * -0.2j))
    assert amplitudes[1] == 0
    with pytest.raises(ValueError):
        cleqf_model.gate_amplitudes(coupling[:, :4], phasors)


# gain change

def exponential_bank(scale=0.1):
    vc = np.linspace(0.8, 1.6, 17)
    g = 4e-6 * np.exp((vc - 1.2) / scale)
    return cleqf_model.Bank(vc, g, g / 0.7, g, g)


def test_gain_change_of_r1_alone():
    bank = exponential_bank()
    change = cleqf_model.gain_change_db(1.2, [-0.01, 0, 0, 0], bank, C, None, [1e3, 20e3])
    assert change == pytest.approx(20 * -0.01 / 0.1 / math.log(10) * np.ones(2), rel=1e-4)


def test_gain_change_of_r3_has_the_other_sign():
    bank = exponential_bank()
    change = cleqf_model.gain_change_db(1.2, [0, 0, -0.01, 0], bank, C, None, 10.0)
    assert change == pytest.approx(-20 * -0.01 / 0.1 / math.log(10), rel=1e-3)


def test_gain_change_needs_four_shifts():
    with pytest.raises(ValueError):
        cleqf_model.gain_change_db(1.2, [0.0, 0.0], exponential_bank(), C)


def test_blocker_point_known_answer():
    # R1's gate follows half of the input and nothing else, so only G1 moves
    bank = exponential_bank()
    coupling = np.zeros((4, 5))
    coupling[0, 0] = 0.45
    leak = cleqf_model.Leak(1e-18, SLOPE, 0.0, 1.0)
    point = cleqf_model.blocker_point(1.2, leak, coupling, bank, C)
    shift = -SLOPE * math.log(i0(0.045 / SLOPE))
    assert point.amplitudes[0] == pytest.approx(0.045)
    assert point.shifts == pytest.approx([shift, 0, 0, 0], abs=1e-9)
    assert point.gain_db == pytest.approx(-20 * shift / 0.1 / math.log(10), rel=1e-3)


def test_tuning_range():
    bank = exponential_bank()
    low, high = cleqf_model.tuning_range(bank, C)
    assert cleqf_model.fc(low, bank, C) == pytest.approx(40e3, rel=1e-4)
    assert cleqf_model.fc(high, bank, C) == pytest.approx(80e3, rel=1e-4)
    assert high - low == pytest.approx(0.1 * math.log(2), rel=1e-3)


def point(vc, gain):
    return cleqf_model.BlockerPoint(vc, gain, np.zeros(4), np.zeros(4), 0.8, 0.8)


@pytest.mark.parametrize("gains, worst_vc", [((0.2, 0.7), 1.2), ((0.7, 0.2), 1.1)])
def test_worst_blocker_pick(gains, worst_vc):
    points = [point(1.1, gains[0]), point(1.2, gains[1])]
    assert cleqf_model.worst_blocker(points).vc == worst_vc


def test_worst_blocker_needs_points():
    with pytest.raises(ValueError):
        cleqf_model.worst_blocker([])


# leak deck log

LEAK_LOG = """\
No. of Data Rows : 1
leak 1.1000 -0.15 -2.22072E-16 -2.71051E-20
leak 1.1000 0.15 3.21141E-16 7.91197E-17
Note: Simulation executed from .control section
"""


def test_leak_rows():
    table = bench.rows(LEAK_LOG, "leak", 4)
    assert table.shape == (2, 4)
    assert table[1, 3] == pytest.approx(7.91197e-17)


@pytest.mark.parametrize(
    "text",
    [
        LEAK_LOG.replace("leak 1.1000 0.15 3.21141E-16 7.91197E-17", "leak 1.1000 0.15 3.21141E-16"),
        LEAK_LOG.replace("3.21141E-16", "3.21141E-16x"),
        LEAK_LOG.replace("3.21141E-16", "nan"),
        "Note: Simulation executed from .control section\n",
    ],
)
def test_leak_rows_reject_garbled_or_missing(text):
    with pytest.raises(bench.SimulationError):
        bench.rows(text, "leak", 4)
