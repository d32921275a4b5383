import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import cleqf_model  # noqa: E402

R = 250e3
C = 8e-12


def butterworth_factor(q):
    # |H|^2 = 1 / ((1 - x^2)^2 + x^2 / q^2) = 1/2, solved for x = f / f0
    b = 1 / q**2 - 2
    return math.sqrt((-b + math.sqrt(b * b + 4)) / 2)


def flat_bank(g, ratio=0.7):
    vc = np.linspace(0.8, 1.6, 9)
    ones = np.ones_like(vc)
    return cleqf_model.Bank(vc, g * ones, g / ratio * ones, g * ones, g * ones)


# known answer

def test_ideal_biquad_corner():
    num, den = cleqf_model.biquad(1 / R, 1 / (0.7 * R), 1 / R, 1 / R, C, C)
    expected = butterworth_factor(0.7) / (2 * math.pi * R * C)
    assert cleqf_model.cutoff(num, den, reference=1.0) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(78.77e3, rel=1e-3)


def test_ideal_biquad_dc_gain_is_r3_over_r1():
    num, den = cleqf_model.biquad(1 / R, 1 / (0.7 * R), 2 / R, 1 / R, C, C)
    assert cleqf_model.response_db(num, den, 1.0) == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_bank_path_matches_biquad():
    bank = flat_bank(1 / R)
    expected = butterworth_factor(0.7) / (2 * math.pi * R * C)
    assert cleqf_model.fc(1.2, bank, C, reference=1.0) == pytest.approx(expected, rel=1e-4)


# finite OTA

def test_matches_nodal_solution():
    g1, g2, g3, g4 = 1 / R, 1 / (0.7 * R), 1 / (1.1 * R), 1 / (0.9 * R)
    ota = cleqf_model.Ota(gain=3e3, ugf=4e6)
    num, den = cleqf_model.biquad(g1, g2, g3, g4, C, 1.05 * C, ota)
    for freq in (1e3, 50e3, 80e3, 300e3):
        s = 2j * math.pi * freq
        gain = 2 * math.pi * ota.ugf / (s + 2 * math.pi * ota.ugf / ota.gain)
        # sa, v1, sc, out with 1 V in
        matrix = np.array([
            [-(g1 + g2 + g3 + s * C), g2 + s * C, 0, -g3],
            [gain, 1, 0, 0],
            [0, g4, -(g4 + s * 1.05 * C), s * 1.05 * C],
            [0, 0, gain, 1],
        ])
        out = np.linalg.solve(matrix, np.array([-g1, 0, 0, 0], dtype=complex))[3]
        assert num(s) / den(s) == pytest.approx(out, rel=1e-9)


def test_finite_bandwidth_raises_fc():
    # The integrators' excess phase lifts Q, and that outweighs the drop in f0.
    bank = flat_bank(1 / R)
    ideal = cleqf_model.fc(1.2, bank, C)
    slow = cleqf_model.fc(1.2, bank, C, cleqf_model.Ota(gain=1e9, ugf=2e6))
    fast = cleqf_model.fc(1.2, bank, C, cleqf_model.Ota(gain=1e9, ugf=20e6))
    assert ideal < fast < slow
    assert slow / ideal - 1 < 0.02


def test_finite_gain_lowers_fc():
    bank = flat_bank(1 / R)
    ideal = cleqf_model.fc(1.2, bank, C)
    low = cleqf_model.fc(1.2, bank, C, cleqf_model.Ota(gain=100, ugf=1e12))
    high = cleqf_model.fc(1.2, bank, C, cleqf_model.Ota(gain=1000, ugf=1e12))
    assert low < high < ideal


def test_huge_ota_is_ideal():
    bank = flat_bank(1 / R)
    ideal = cleqf_model.fc(1.2, bank, C)
    assert cleqf_model.fc(1.2, bank, C, cleqf_model.Ota(1e9, 1e12)) == pytest.approx(ideal, rel=1e-5)


# worst error

@pytest.mark.parametrize(
    "model, reference, worst",
    [
        ([102.0, 97.0], [100.0, 100.0], 3.0),
        ([97.0, 102.0], [100.0, 100.0], 3.0),
        ([101.0, 96.0], [100.0, 100.0], 4.0),
        ([96.0, 101.0], [100.0, 100.0], 4.0),
        ([50.0, 80.0], [50.0, 100.0], 20.0),
    ],
)
def test_worst_error_pick(model, reference, worst):
    assert cleqf_model.worst_error_pct(model, reference) == pytest.approx(worst)


def test_worst_error_needs_pairs():
    with pytest.raises(ValueError):
        cleqf_model.worst_error_pct([1.0, 2.0], [1.0])


# ngspice logs

GOOD_LOG = """\
No. of Data Rows : 301
g0                  =  -1.529007e-01
filter 1.1000 -0.152901 42075.2
filter 1.2000 -0.130434 76012.9
Note: Simulation executed from .control section
"""


def test_rows_reads_numbers():
    table = bench.rows(GOOD_LOG, "filter", 3)
    assert table.shape == (2, 3)
    assert table[1, 2] == pytest.approx(76012.9)


@pytest.mark.parametrize(
    "text",
    [
        GOOD_LOG.replace("filter 1.2000 -0.130434 76012.9", "filter 1.2000 -0.130434 "),
        GOOD_LOG.replace("76012.9", "76012.9x"),
        GOOD_LOG.replace("76012.9", "nan"),
        "Note: Simulation executed from .control section\n",
    ],
)
def test_rows_rejects_garbled_or_missing(text):
    with pytest.raises(bench.SimulationError):
        bench.rows(text, "filter", 3)


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  fc  when(WHEN) : out of interval",
        " meas ac fc when response=-3.1 fall=1 failed!",
    ],
)
def test_log_errors_raise(line):
    with pytest.raises(bench.SimulationError):
        bench.check_log(GOOD_LOG + line + "\n")


def test_gmin_warning_is_not_an_error():
    bench.check_log(GOOD_LOG + "Warning: Dynamic gmin stepping failed\n")


def test_missing_tuning_point_raises(monkeypatch):
    monkeypatch.setattr(bench, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench, "run", lambda *args: GOOD_LOG)
    with pytest.raises(bench.SimulationError):
        bench.transistor_fc(np.array([1.1, 1.2, 1.3]), {})
    assert list(bench.transistor_fc(np.array([1.1, 1.2]), {})) == [42075.2, 76012.9]


def test_tuning_points_span_the_usable_range():
    grid = np.linspace(1.0, 1.5, 11)
    reference = np.array([1e3, 10e3, 25e3, 35e3, 50e3, 70e3, 90e3, 120e3, 200e3, 300e3, 400e3])
    points = bench.tuning_points(grid, reference)
    assert len(points) == bench.POINTS
    assert points[0] == pytest.approx(1.15)
    assert points[-1] == pytest.approx(1.3)


def test_tuning_points_without_usable_fc_raise():
    grid = np.linspace(1.0, 1.5, 5)
    with pytest.raises(bench.SimulationError):
        bench.tuning_points(grid, np.full(5, 500e3))
    with pytest.raises(bench.SimulationError):
        bench.tuning_points(grid, np.zeros(5))


def test_cutoff_far_below_the_usual_reference():
    g = 1e-9
    num, den = cleqf_model.biquad(g, g / 0.7, g, g, 8e-12, 8e-12)
    corner = cleqf_model.cutoff(num, den, reference=1e-3)
    assert corner == pytest.approx(cleqf_model.ideal_fc(g, 8e-12), rel=0.05)


# distortion, noise and offset

G = 4e-6
FAST = cleqf_model.Ota(gain=1e9, ugf=1e12)


def square_law(threshold=0.6, beta=4e-5):
    """b at the common mode: I = beta [(Vg - Vt) u - n u^2 / 2] with n = 1.2."""
    return lambda gate, swing: beta * ((gate - threshold) * swing - 1.2 * swing**2 / 2)


def single(triode, coupling, vc=1.2, body=1.2, gate="g1p"):
    row = np.zeros(len(cleqf_model.NETS))
    row[cleqf_model.NODE[cleqf_model.ENDS[gate][0]]] = coupling
    swing = np.zeros((len(cleqf_model.NETS), 1))
    swing[cleqf_model.NODE[cleqf_model.ENDS[gate][0]]] = 1e-6
    resistor = cleqf_model.Resistor(gate, vc, 0.0, body, row, np.zeros(2), triode)
    conductance = float(resistor.current(swing)[0] / 1e-6)
    return cleqf_model.Resistor(gate, vc, conductance, body, row, np.zeros(2), triode)


def test_gate_at_half_the_body_factor_leaves_no_quadratic():
    quadratic, cubic = cleqf_model.residual_terms(single(square_law(), 0.6), 0.1)
    assert abs(quadratic) < 1e-9
    assert abs(cubic) < 1e-9


def test_quadratic_term_from_coupling_and_body():
    # G = beta (Vc - Vt), so (dG/dVc) / G = 1 / 0.6 V and c2 / G = (0.5 - 0.6) / 0.6
    quadratic, _ = cleqf_model.residual_terms(single(square_law(), 0.5), 0.1)
    assert quadratic == pytest.approx(-1 / 6, rel=1e-3)
    assert cleqf_model.quadratic_term(1 / 0.6, 0.5, 1.2) == pytest.approx(-1 / 6)


def test_cubic_term_of_a_quadratic_gate_law():
    # I = gamma Vg^2 u with Vg = Vc + k a: c3 / G = k^2 / Vc^2
    resistor = single(lambda gate, swing: 1e-6 * gate**2 * swing, 0.5, vc=1.0)
    _, cubic = cleqf_model.residual_terms(resistor, 0.1)
    assert cubic == pytest.approx(0.25, rel=1e-3)


def linear_network(ratio=0.7):
    conductance = np.array([G, G, G / ratio, G / ratio, G, G, G, G])
    return cleqf_model.Network(conductance, C, FAST, source=1e-3)


def test_network_matches_biquad():
    g1, g2, g3, g4 = 1 / R, 1 / (0.7 * R), 1 / (1.1 * R), 1 / (0.9 * R)
    ota = cleqf_model.Ota(gain=3e3, ugf=4e6)
    network = cleqf_model.Network(np.repeat([g1, g2, g3, g4], 2), C, ota, source=1e-3)
    num, den = cleqf_model.biquad(g1, g2, g3, g4, C, C, ota)
    for freq in (1e3, 50e3, 300e3):
        swing = np.linalg.solve(network.matrix(freq), network.drive(0.5, -0.5))
        s = 2j * math.pi * freq
        assert cleqf_model.differential(swing) == pytest.approx(num(s) / den(s), rel=1e-6)


def bank_of(triode, coupling, vc=1.2):
    return [single(triode, coupling, vc, gate=gate) for gate in cleqf_model.GATES]


def test_linear_resistors_give_no_harmonics():
    resistors = bank_of(lambda gate, swing: G * swing, 0.0)
    phasors = cleqf_model.harmonics(linear_network(), resistors, 0.1, 10e3)
    output = np.abs(cleqf_model.differential(phasors))
    assert output[1] == pytest.approx(0.2, rel=1e-2)
    assert np.max(output[2:]) < 1e-12


def test_matched_halves_cancel_hd2_and_mismatch_brings_it_back():
    resistors = bank_of(square_law(beta=G / 0.6), 0.5)
    network = linear_network()
    network.conductance = np.array([resistor.conductance for resistor in resistors])
    hd, _ = cleqf_model.distortion_dbc(cleqf_model.harmonics(network, resistors, 0.1, 10e3))
    assert hd[0] < -150

    small = cleqf_model.split_halves(resistors, 0.01)
    large = cleqf_model.split_halves(resistors, 0.02)
    opposite = cleqf_model.split_halves(resistors, -0.02)
    hd_small, _ = cleqf_model.distortion_dbc(cleqf_model.harmonics(network, small, 0.1, 10e3))
    hd_large, _ = cleqf_model.distortion_dbc(cleqf_model.harmonics(network, large, 0.1, 10e3))
    hd_opposite, _ = cleqf_model.distortion_dbc(cleqf_model.harmonics(network, opposite, 0.1, 10e3))
    assert hd_large[0] - hd_small[0] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert hd_opposite[0] == pytest.approx(hd_large[0], abs=0.1)


def test_split_halves_moves_p_up_and_n_down():
    resistors = bank_of(square_law(), 0.5)
    split = cleqf_model.split_halves(resistors, 0.02)
    for before, after in zip(resistors, split):
        expected = 0.505 if before.gate_name.endswith("p") else 0.495
        assert after.coupling[after.a] == pytest.approx(expected)
        assert before.coupling[before.a] == pytest.approx(0.5)


def test_coupling_keeps_totals_and_shares_the_split():
    vc = np.array([1.0, 1.1, 1.2, 1.3])
    matrix = np.zeros((len(vc), 8, 10))
    for gate, (a, b) in enumerate(cleqf_model.ENDS.values()):
        share = 0.56 if gate % 2 == 0 else 0.54
        matrix[:, gate, cleqf_model.NODE[a]] = share * 0.96
        matrix[:, gate, cleqf_model.NODE[b]] = (1 - share) * 0.96
    matrix[:, 1, cleqf_model.NODE["inp"]] = 0.004
    own = np.zeros((len(vc), 2, 8))
    coupling = cleqf_model.Coupling(vc, matrix, np.array([-0.1, 0.1]), own)
    result = coupling.at(1.15)
    assert result[0, cleqf_model.NODE["inp"]] == pytest.approx(0.55 * 0.96)
    assert result[1, cleqf_model.NODE["inn"]] == pytest.approx(0.55 * 0.96)
    assert result[1, cleqf_model.NODE["sb"]] == pytest.approx(0.45 * 0.96)
    assert result[1, cleqf_model.NODE["inp"]] == pytest.approx(0.004)
    with pytest.raises(ValueError):
        coupling.at(1.4)


def test_noise_gain_of_two_gives_four_times_the_power():
    gains = {"a": np.array([2.0]), "b": np.array([1.0])}
    assert cleqf_model.output_density(gains, {"a": 1e-16}) == pytest.approx(4e-16)
    assert cleqf_model.output_density(gains, {"a": 1e-16, "b": 3e-16}) == pytest.approx(7e-16)


def test_thermal_density_and_band_integral():
    assert cleqf_model.thermal_density(1e-6, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 1e-6)
    assert cleqf_model.integrated_rms([100.0, 1100.0], 1e-12) == pytest.approx(math.sqrt(1e-9))


def test_ota_noise_table_interpolates_and_refuses_to_extrapolate():
    table = cleqf_model.OtaNoise(np.array([100.0, 1e4]), np.array([1e-6, 1e-8]))
    assert table.at(1e3) == pytest.approx(1e-7)
    with pytest.raises(ValueError):
        table.at(2e4)


def test_dc_gains_of_offsets_and_common_modes():
    g1, g2, g3 = G, G / 0.7, 1.1 * G
    network = cleqf_model.Network(np.repeat([g1, g2, g3, G], 2), C, FAST, source=1e-3)
    gains = cleqf_model.dc_gains(network)
    assert gains["ota1"] == pytest.approx(-(g1 + g2 + g3) / g3, rel=1e-4)
    assert gains["ota2"] == pytest.approx(g2 / g3, rel=1e-4)
    assert gains["cm1"] == pytest.approx(0.0, abs=1e-6)
    assert gains["cm2"] == pytest.approx(1.0, rel=1e-6)
    noise = cleqf_model.noise_gains(network, [1e-3])
    assert noise["ota1"][0].real == pytest.approx(gains["ota1"], rel=1e-4)


@pytest.mark.parametrize("sigmas, expected", [([1.0, 2.0], math.sqrt(13)), ([2.0, 1.0], math.sqrt(37))])
def test_offsets_in_both_orders(sigmas, expected):
    assert cleqf_model.combined_sigma([3.0, 1.0], sigmas) == pytest.approx(expected)


def test_combined_sigma_needs_pairs():
    with pytest.raises(ValueError):
        cleqf_model.combined_sigma([3.0, 1.0], [1.0])


# logs of the distortion, noise and offset decks

HEADER = """\
* tt
.param MC_MM_SWITCH=0
.include /opt/pdk/models.spice
.option seed=1
.temp 27
"""


def test_mismatch_header_switches_on_and_seeds():
    text = bench.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


@pytest.mark.parametrize("text", [HEADER.replace(".option seed=1\n", ""), HEADER.replace("=0", "=1")])
def test_mismatch_header_without_its_lines_fails(text):
    with pytest.raises(bench.SimulationError):
        bench.mismatch_header(text, 3)


def test_vector_reads_one_line():
    assert list(bench.vector("x\nleak_r1 1 2 3\n", "leak_r1")) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize(
    "text",
    ["leak_r1 1 2x 3\n", "leak_r1 1 nan\n", "leak_r1\n", "other 1 2\n", "leak_r1 1\nleak_r1 2\n"],
)
def test_vector_rejects_garbled_missing_or_repeated(text):
    with pytest.raises(bench.SimulationError):
        bench.vector(text, "leak_r1")


def test_temperature_from_the_log():
    assert bench.temperature("Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n") == -20.0
    with pytest.raises(bench.SimulationError):
        bench.temperature("No. of Data Rows : 1\n")


def qfg_log(drift=1e-6, drop=None):
    lines = []
    for common in (0.33, 0.35, 0.37):
        for vc in (1.0, 1.1, 1.2, 1.3):
            g = 1e-6 * (vc - 0.6 - 1.2 * common)
            lines.append(f"channel {common} {vc} {g} {g / 0.7} {g} {g}")
    swing = np.array([-0.1, 0.0, 0.1])
    lines.append("leak_swing " + " ".join(map(str, swing)))
    for number in range(1, 5):
        lines.append(f"leak_r{number} 1e-12 1e-12 1e-12")
    grid = np.repeat([0.9, 1.0, 1.1, 1.2, 1.3], 3)
    lines.append("triode_vc " + " ".join(map(str, grid)))
    lines.append("triode_swing " + " ".join(map(str, np.tile(swing, 5))))
    for number in range(1, 5):
        lines.append(f"triode_r{number} " + " ".join(f"{1e-6 * s + 1e-12}" for s in np.tile(swing, 5)))
    settings = (1.0, 1.1, 1.2, 1.3)
    for vc in settings:
        lines.append(f"gates {vc} {drift}")
        for net in cleqf_model.NETS:
            lines.append(f"coupling_{net} {vc} " + " ".join(["0.5"] * 8))
        for offset in (-0.1, -0.05, 0.05, 0.1):
            lines.append(f"swing {vc} {offset} " + " ".join([f"{0.5 - 0.6 * offset}"] * 8))
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def test_qfg_log_parses():
    text = qfg_log()
    body = bench.body_parameters(text)
    assert body.factor(1.15) == pytest.approx(np.full(4, 1.2), rel=1e-6)
    triode = bench.triode_parameters(text)
    assert triode.current.shape == (4, 5, 3)
    assert triode.current[0, 2, 2] == pytest.approx(1e-7)
    coupling = bench.coupling_parameters(text)
    assert coupling.matrix.shape == (4, 8, 10)
    assert coupling.bend(1.15)[0] == pytest.approx([-0.6, 0.0], abs=1e-9)


@pytest.mark.parametrize(
    "drop, parse",
    [
        ("channel 0.37 1.3", bench.body_parameters),
        ("triode_r3", bench.triode_parameters),
        ("leak_swing", bench.triode_parameters),
        ("coupling_sd 1.2", bench.coupling_parameters),
        ("swing 1.1 0.05", bench.coupling_parameters),
        ("gates 1.3", bench.coupling_parameters),
    ],
)
def test_qfg_log_with_a_missing_line_fails(drop, parse):
    with pytest.raises(bench.SimulationError):
        parse(qfg_log(drop=drop))


def test_qfg_log_with_a_drifting_gate_fails():
    with pytest.raises(bench.SimulationError):
        bench.coupling_parameters(qfg_log(drift=2e-3))


def test_rebuild_without_logs_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.rebuild(tmp_path)
