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


def main():
    corner = {
        "name": os.environ["SIGNOFF_CORNER"],
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }

    bank, cap, ota = blocks(corner)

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

    blocker(corner, bank, cap, ota)


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        print(f"model bench: {error} is not set", file=sys.stderr)
        sys.exit(1)
    except (SimulationError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
