"""Model testbench: block simulations, the model's fc(Vc), and the macro's AC."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cleqf_model  # noqa: E402

DECKS = Path("benches/blocks")
POINTS = 7
SCAN = 40
REACH_REFERENCE = 1e-3
FC_LOW = 32e3
FC_HIGH = 95e3
BLOCKER_POINTS = 6


class SimulationError(RuntimeError):
    pass


# ngspice logs

def check_log(text):
    for line in text.splitlines():
        if line.startswith("Error") or line.rstrip().endswith("failed!"):
            raise SimulationError(line.strip())


def rows(text, tag, width):
    """Numbers of every line that begins with tag, width of them a line."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SimulationError(f"garbled {tag} line: {line.strip()!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SimulationError(f"garbled {tag} line: {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise SimulationError(f"non-finite {tag} line: {line.strip()!r}")
        found.append(values)
    if not found:
        raise SimulationError(f"no {tag} line in the log")
    return np.array(found)


# decks

def deck(template, corner, replace=None):
    """The template with the corner's header and netlist, and project paths made absolute."""
    root = Path.cwd()
    lines = (DECKS / template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {root / words[1]}"
        for key, value in (replace or {}).items():
            line = line.replace(key, value)
        body.append(line)
    head = [
        f"{lines[0]} ({corner['name']})",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
    ]
    return "\n".join(head + body) + "\n"


def run(name, text, corner):
    folder = Path(corner["dir"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice {name} exited with {result.returncode}")
    check_log(log)
    return log


# block parameters

def blocks(corner):
    log = run("model_bank", deck("model_bank.sp", corner), corner)
    table = rows(log, "bank", 5)
    if np.any(table[:, 1:] <= 0):
        raise SimulationError("a bank conductance is not positive")
    bank = cleqf_model.Bank(*table.T)
    (cap,) = rows(log, "mim_f", 1)[0]

    log = run("model_ota", deck("model_ota.sp", corner), corner)
    gain, ugf, _ = rows(log, "ota", 3)[0]
    return bank, cap, cleqf_model.Ota(gain, ugf)


def tuning_points(grid, reference):
    """Vc values spread over the range where the transistors' fc is FC_LOW to FC_HIGH."""
    # The points come from the macro, not the model, so that a model that has
    # gone wrong still gets compared where the filter is used.
    grid = np.asarray(grid, dtype=float)
    reference = np.asarray(reference, dtype=float)
    inside = grid[(reference >= FC_LOW) & (reference <= FC_HIGH)]
    if len(inside) < 2:
        raise SimulationError("the filter's fc never reaches the range for the comparison")
    return np.round(np.linspace(inside[0], inside[-1], POINTS), 4)


def transistor_fc(points, corner):
    replace = {"VC_LIST": " ".join(f"{vc:.4f}" for vc in points)}
    log = run("model_filter", deck("model_filter.sp", corner, replace), corner)
    table = rows(log, "filter", 3)
    if len(table) != len(points) or not np.allclose(table[:, 0], points, atol=1e-6):
        raise SimulationError("the filter deck did not report every tuning voltage")
    return table[:, 2]


def blocker(corner, bank, cap, ota):
    """Lasting-blocker gain shift over the Vc range of 40 to 80 kHz, from the R1 gate's leak."""
    # Every device with a diffusion on the gate, from the drawn bank or the
    # schematic's qfg_gate, renamed onto the ports of the deck's network.
    text = Path(corner["netlist"]).read_text().lower()
    if ".subckt qfg_gate " in text:
        body, gate = text.split(".subckt qfg_gate ", 1)[1].split(".ends", 1)[0], "gate"
    else:
        body, gate = text.split(".subckt qfg_bank ", 1)[1].split(".ends", 1)[0], "g1p"
    ports = {gate: "gate", "vc": "vc", "rst_b": "rst_b", "rst": "rst", "vdd": "vdd", "vss": "vss"}
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or "fet" not in fields[5]:
            continue
        if gate not in (fields[1], fields[3]):
            continue
        if any(net not in ports for net in fields[1:5]):
            raise SimulationError(f"gate device on a net the leak deck does not drive: {line.strip()!r}")
        devices.append([fields[0]] + [ports[net] for net in fields[1:5]] + fields[5:])
    if not devices:
        raise SimulationError("no device on the R1 gate in the netlist")
    shrunk = [
        [field.split("=")[0] + "=1e-9" if field.split("=")[0] in ("ad", "as", "pd", "ps") else field for field in device]
        for device in devices
    ]
    network = []
    for name, lines in (("leak_network", devices), ("leak_channels", shrunk)):
        network += [f".subckt {name} gate vc rst_b rst vdd vss"] + [" ".join(line) for line in lines] + [".ends"]

    low, high = cleqf_model.tuning_range(bank, cap, ota)
    points = np.round(np.linspace(low, high, BLOCKER_POINTS), 4)
    replace = {"VC_LIST": " ".join(f"{vc:.4f}" for vc in points), "GATE_NETWORK": "\n".join(network)}
    leak_table = rows(run("model_leak", deck("model_leak.sp", corner, replace), corner), "leak", 4)
    couple_table = rows(run("model_couple", deck("model_couple.sp", corner, replace), corner), "couple", 10)

    results = []
    fit_error = 0.0
    for vc in points:
        iv = leak_table[np.isclose(leak_table[:, 0], vc, atol=1e-6)]
        nets = couple_table[np.isclose(couple_table[:, 0], vc, atol=1e-6)]
        if len(iv) < 5 or sorted(nets[:, 1]) != [1, 2, 3, 4, 5]:
            raise SimulationError(f"the leak decks did not report every point at Vc {vc:.4f}")
        leak = cleqf_model.fit_leak(iv[:, 1], iv[:, 2], iv[:, 3])
        fit_error = max(fit_error, cleqf_model.fit_error_pct(leak, iv[:, 1], iv[:, 2]))
        nets = nets[np.argsort(nets[:, 1])]
        coupling = (nets[:, 2::2] + 1j * nets[:, 3::2]).T
        results.append(cleqf_model.blocker_point(vc, leak, coupling, bank, cap, ota))

    for index, point in enumerate(results, 1):
        print(f"blocker{index}_vc_v = {point.vc:.4f}")
        print(f"blocker{index}_gain_db = {point.gain_db:.4f}")
        print(f"blocker{index}_r1_shift_mv = {point.shifts[0] * 1e3:.3f}")
        print(f"blocker{index}_ratio = {point.ratio:.3f}")
    worst = cleqf_model.worst_blocker(results)
    print(f"blocker_vc_v = {worst.vc:.4f}")
    print(f"blocker_r1_amplitude_mv = {worst.amplitudes[0] * 1e3:.2f}")
    for resistor, shift in enumerate(worst.shifts, 1):
        print(f"blocker_r{resistor}_shift_mv = {shift * 1e3:.3f}")
    print(f"blocker_ratio = {worst.ratio:.3f}")
    print(f"blocker_junction_ratio = {worst.junction_ratio:.3f}")
    print(f"blocker_fit_error_pct = {fit_error:.2f}")
    print(f"blocker_gain_shift_db = {worst.gain_db:.4f}")


def main(part):
    corner = {
        "name": os.environ["SIGNOFF_CORNER"],
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }

    bank, cap, ota = blocks(corner)
    if part == "figures":
        simulate_extensions(corner, bank, cap, ota)
        report(rebuild(corner["dir"]))
        blocker(corner, bank, cap, ota)
        return

    # tuning range as the model sees it, at both ends of the Vc sweep
    reach = [cleqf_model.fc(vc, bank, cap, ota, reference=REACH_REFERENCE) for vc in (bank.vc[0], bank.vc[-1])]
    print(f"fc_vc_min_khz = {reach[0] / 1e3:.4g}")
    print(f"fc_vc_max_khz = {reach[1] / 1e3:.4g}")

    grid = np.round(np.linspace(bank.vc[0], bank.vc[-1], SCAN), 4)
    scan = transistor_fc(grid, corner)
    try:
        points = tuning_points(grid, scan)
    except SimulationError as error:
        # A macro that never tunes into the range fails the tune rows, so the
        # model is then compared wherever the macro's fc could be measured.
        print(f"model bench: {error}, comparing over the whole scan", file=sys.stderr)
        points = grid[scan > 0]
        if len(points) == 0:
            raise
    model = np.array([cleqf_model.fc(vc, bank, cap, ota) for vc in points])
    reference = transistor_fc(points, corner)

    print(f"model_mim_pf = {cap * 1e12:.4f}")
    print(f"model_ota_gain_db = {20 * np.log10(ota.gain):.2f}")
    print(f"model_ota_ugf_mhz = {ota.ugf / 1e6:.3f}")
    for index, (vc, fc_model, fc_spice) in enumerate(zip(points, model, reference), 1):
        print(f"point{index}_vc_v = {vc:.4f}")
        print(f"point{index}_fc_model_khz = {fc_model / 1e3:.3f}")
        print(f"point{index}_fc_spice_khz = {fc_spice / 1e3:.3f}")
    print(f"fc_error_pct = {cleqf_model.worst_error_pct(model, reference):.3f}")


# distortion, noise and offset

SAMPLES = 20
SETTINGS = 8
MARGIN = 0.03
GATE_REACH = 0.15
GATE_DRIFT = 1e-3
AMPLITUDE = 0.1
TONE = 10e3
NOISE_FC = 60e3
NOISE_BAND = (100.0, 500e3)


def vector(text, tag):
    """The numbers of the one line that begins with tag, however many."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(found) != 1 or len(found[0]) < 2:
        raise SimulationError(f"expected one {tag} line with numbers in the log")
    try:
        values = np.array([float(field) for field in found[0][1:]])
    except ValueError:
        raise SimulationError(f"garbled {tag} line") from None
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"non-finite {tag} line")
    return values


def body_parameters(text):
    table = rows(text, "channel", 6)
    commons = np.unique(table[:, 0])
    if len(commons) != 3:
        raise SimulationError("the channel lines need three common modes")
    parts = [table[table[:, 0] == common] for common in commons]
    if len({len(part) for part in parts}) != 1 or not all(np.allclose(part[:, 1], parts[1][:, 1]) for part in parts):
        raise SimulationError("the channel sweeps do not share their Vc points")
    return cleqf_model.Body(
        parts[1][:, 1], (commons[2] - commons[0]) / 2, parts[0][:, 2:], parts[1][:, 2:], parts[2][:, 2:]
    )


def triode_parameters(text):
    swing = vector(text, "leak_swing")
    leaks = [vector(text, f"leak_r{number}") for number in range(1, 5)]
    vc = vector(text, "triode_vc")
    table_swing = vector(text, "triode_swing")
    currents = [vector(text, f"triode_r{number}") for number in range(1, 5)]
    count = len(vc) // len(swing)
    if any(len(leak) != len(swing) for leak in leaks) or count * len(swing) != len(vc) or count < 4:
        raise SimulationError("the triode table does not fill its grid")
    if any(len(current) != len(vc) for current in currents) or len(table_swing) != len(vc):
        raise SimulationError("the triode table does not fill its grid")
    grid = vc.reshape(count, len(swing))
    if not np.allclose(table_swing, np.tile(swing, count)) or not np.allclose(grid, grid[:, :1]):
        raise SimulationError("the triode table is not ordered as a grid")
    current = np.array([
        (current - np.tile(leak, count)).reshape(count, len(swing)) for current, leak in zip(currents, leaks)
    ])
    return cleqf_model.Triode(grid[:, 0], swing, current)


def coupling_parameters(text):
    gates = rows(text, "gates", 2)
    if np.any(gates[:, 1] > GATE_DRIFT):
        raise SimulationError(f"a floating gate sits {np.max(gates[:, 1]) * 1e3:.2f} mV from Vc")
    settings = gates[:, 0]
    matrix = np.zeros((len(settings), len(cleqf_model.GATES), len(cleqf_model.NETS)))
    for index, net in enumerate(cleqf_model.NETS):
        table = rows(text, f"coupling_{net}", 9)
        if len(table) != len(settings) or not np.allclose(table[:, 0], settings):
            raise SimulationError(f"the coupling of {net} misses a Vc setting")
        matrix[:, :, index] = table[:, 1:]
    swing = rows(text, "swing", 10)
    offsets = np.unique(swing[:, 1])
    if len(swing) != len(settings) * len(offsets) or len(offsets) < 3:
        raise SimulationError("the coupling against the swing misses a point")
    own = swing[:, 2:].reshape(len(settings), len(offsets), len(cleqf_model.GATES))
    if not np.allclose(swing[:, 0].reshape(len(settings), -1), settings[:, None]):
        raise SimulationError("the coupling against the swing misses a point")
    if not np.allclose(swing[:, 1].reshape(len(settings), -1), offsets[None, :]):
        raise SimulationError("the coupling against the swing misses a point")
    return cleqf_model.Coupling(settings, matrix, offsets, own)


def noise_parameters(text):
    table = rows(text, "ota_noise", 2)
    if len(table) < 10 or np.any(table[:, 1] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError("the OTA noise table is short or not positive")
    return cleqf_model.OtaNoise(table[:, 0], table[:, 1])


def temperature(text):
    found = {line.split("=")[1].split()[0] for line in text.splitlines() if line.startswith("Doing analysis at TEMP")}
    if len(found) != 1:
        raise SimulationError("the log does not state one temperature")
    return float(found.pop())


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch on and its own seed."""
    lines = text.splitlines()
    switch = [index for index, line in enumerate(lines) if line.replace(" ", "").lower() == ".parammc_mm_switch=0"]
    seeds = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".option"] and "seed=" in line.lower()]
    if len(switch) != 1 or len(seeds) != 1:
        raise SimulationError("the corner header has no single mismatch switch and seed line")
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={seed}"
    return "\n".join(lines) + "\n"


def model_vc(target, bank, cap, ota):
    """The model's Vc for fc = target, or the end of the Vc range that comes closest."""
    grid = np.linspace(bank.vc[0], bank.vc[-1], 60)
    corners = np.array([cleqf_model.fc(vc, bank, cap, ota, reference=REACH_REFERENCE) for vc in grid])
    return float(np.interp(target, corners, grid))


def simulate_extensions(corner, bank, cap, ota):
    """The bank's channels and gates over the Vc range of fc FC_LOW to FC_HIGH, and
    one OTA at the fixed seeds 1 to SAMPLES with the kit's mismatch."""
    low, high = (model_vc(target, bank, cap, ota) for target in (FC_LOW, FC_HIGH))
    settings = np.linspace(max(low - MARGIN, bank.vc[0]), min(high + MARGIN, bank.vc[-1]), SETTINGS)
    replace = {
        "VC_LIST": " ".join(f"{vc:.4f}" for vc in settings),
        "TABLE_LOW": f"{settings[0] - GATE_REACH:.3f}",
        "TABLE_HIGH": f"{settings[-1] + GATE_REACH:.3f}",
    }
    run("model_qfg", deck("model_qfg.sp", corner, replace), corner)

    header = Path(corner["header"]).read_text()
    for seed in range(1, SAMPLES + 1):
        path = Path(corner["dir"]) / f"model_offset_{seed}.header.spice"
        path.write_text(mismatch_header(header, seed))
        run(f"model_offset_{seed}", deck("model_offset.sp", {**corner, "header": str(path)}), corner)


def rebuild(folder):
    """Every model parameter from the model_*.log files of a finished run folder."""
    folder = Path(folder)

    def read(name):
        path = folder / f"{name}.log"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        text = path.read_text()
        check_log(text)
        return text

    bank_log = read("model_bank")
    table = rows(bank_log, "bank", 5)
    if np.any(table[:, 1:] <= 0):
        raise SimulationError("a bank conductance is not positive")
    (cap,) = rows(bank_log, "mim_f", 1)[0]
    ota_log = read("model_ota")
    gain, ugf, _ = rows(ota_log, "ota", 3)[0]
    qfg_log = read("model_qfg")
    samples = np.array([rows(read(f"model_offset_{seed}"), "offset", 2)[0] for seed in range(1, SAMPLES + 1)])
    return cleqf_model.Parameters(
        bank=cleqf_model.Bank(*table.T),
        cap=cap,
        ota=cleqf_model.Ota(gain, ugf),
        body=body_parameters(qfg_log),
        triode=triode_parameters(qfg_log),
        coupling=coupling_parameters(qfg_log),
        ota_noise=noise_parameters(ota_log),
        offsets=samples[:, 0],
        common_errors=samples[:, 1],
        celsius=temperature(ota_log),
    )


def report(parameters):
    # distortion at both fc settings
    for target, suffix in ((80e3, ""), (40e3, "_40k")):
        vc = parameters.tuning(target)
        hd, thd = parameters.distortion(target, AMPLITUDE, TONE)
        print(f"model_vc{suffix or '_80k'}_v = {vc:.4f}")
        print(f"model_hd2{suffix}_dbc = {hd[0]:.2f}")
        print(f"model_hd3{suffix}_dbc = {hd[1]:.2f}")
        print(f"model_hd5{suffix}_dbc = {hd[3]:.2f}")
        print(f"model_thd{suffix}_dbc = {thd:.2f}")
        print(f"model_body_factor{suffix or '_80k'} = {parameters.body.factor(vc)[0]:.4f}")
        resistors = parameters.resistors(vc)
        slopes = parameters.body.slope(vc)
        for number in range(1, 5):
            pair = resistors[2 * number - 2: 2 * number]
            coupling = np.mean([resistor.coupling[resistor.a] for resistor in pair])
            bend = np.mean([resistor.bend[0] for resistor in pair])
            terms = np.mean([cleqf_model.residual_terms(resistor, AMPLITUDE) for resistor in pair], axis=0)
            quadratic = cleqf_model.quadratic_term(slopes[number - 1], coupling, pair[0].body)
            label = f"r{number}{suffix or '_80k'}"
            print(f"model_coupling_{label} = {coupling:.4f}")
            print(f"model_coupling_bend_{label}_per_v = {bend:.4f}")
            print(f"model_quadratic_{label}_per_v = {terms[0]:.4f}")
            print(f"model_quadratic_from_body_{label}_per_v = {quadratic:.4f}")
            print(f"model_cubic_{label}_per_v2 = {terms[1]:.4f}")

    # HD2 left by a p to n mismatch of the coupling to the signal ends
    hd, _ = parameters.distortion(80e3, AMPLITUDE, TONE, mismatch=0.01)
    print(f"model_hd2_coupling_mismatch_1pct_dbc = {hd[0]:.2f}")

    # noise over the band with fc at 60 kHz
    freq = np.geomspace(*NOISE_BAND, 400)
    resistors, otas = parameters.noise(NOISE_FC, freq)
    print(f"model_vc_60k_v = {parameters.tuning(NOISE_FC):.4f}")
    print(f"model_ota_noise_nv = {parameters.ota_noise.at(TONE) * 1e9:.2f}")
    print(f"model_noise_resistors_uvrms = {cleqf_model.integrated_rms(freq, resistors) * 1e6:.2f}")
    print(f"model_noise_otas_uvrms = {cleqf_model.integrated_rms(freq, otas) * 1e6:.2f}")
    print(f"model_noise_uvrms = {cleqf_model.integrated_rms(freq, resistors + otas) * 1e6:.2f}")

    # offset and common mode at DC
    offset, common = parameters.offset(NOISE_FC)
    print(f"model_ota_offset_mv = {np.std(parameters.offsets, ddof=1) * 1e3:.3f}")
    print(f"model_ota_cm_error_mv = {np.std(parameters.common_errors, ddof=1) * 1e3:.3f}")
    print(f"model_offset_mv = {offset * 1e3:.3f}")
    print(f"model_out_cm_mv = {common * 1e3:.3f}")


if __name__ == "__main__":
    # fc: the tuning curve against the transistors; figures: distortion, noise,
    # offset and the lasting blocker. They run as two testbenches, so that a
    # circuit whose gates no longer sit at Vc still gets its fc judged.
    if len(sys.argv) != 2 or sys.argv[1] not in ("fc", "figures"):
        print("usage: bench.py fc|figures", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except KeyError as error:
        print(f"model bench: {error} is not set", file=sys.stderr)
        sys.exit(1)
    except (SimulationError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
