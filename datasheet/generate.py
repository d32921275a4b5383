"""Datasheet of cleqf from a CI run, the model and the curve runs: doc/datasheet.rst and its plots."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from string import Template

import matplotlib
import numpy as np
from scipy.optimize import brentq

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import cleqf_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SETTINGS_KHZ = (40, 60, 80)
THD_CORNERS = ("tt", "ff_cold")
DAC_BITS = 10
FIGURE_SIZE = (6, 3.5)
DPI = 100
EXTRACTED_BANK = "* qfg_bank, extracted by Magic"


class DatasheetError(RuntimeError):
    pass


# characteristics table layout
# Every row of the configuration is in one entry, as an entry's stretch limit,
# as a row joined to an entry (a sweep split by corner), or in MERGED as the tt
# copy of another row.

@dataclass
class Entry:
    label: str
    row: str
    stretch: str = ""
    joined: tuple = ()


TABLE = (
    Entry("fc, Vc = 0.8 V", "fc_reach_low"),
    Entry("fc, Vc = 0.8 V, input common mode 0.30 and 0.40 V", "fc_reach_low_cm"),
    Entry("fc, Vc = vdd", "fc_reach_high"),
    Entry("fc, Vc = vdd, input common mode 0.30 and 0.40 V", "fc_reach_high_cm"),
    Entry("Response error at 10, 60 and 240 kHz, fc = 60 kHz", "function"),
    Entry("The same, input common mode 0.30 and 0.40 V", "function_cm"),
    Entry("The same, 20 mismatch samples at tt", "function_mismatch"),
    Entry("THD, 400 mVppd at 10 kHz, fc = 80 kHz", "thd", stretch="thd_stretch"),
    Entry("THD, 400 mVppd at 10 kHz, fc = 40 kHz", "thd_40k"),
    Entry("THD, fc = 80 kHz, 10 mismatch samples at tt", "thd_mismatch"),
    Entry("THD after a wake-up under a full-scale 300 kHz blocker, 8 phases", "blocker_wake_thd",
          joined=("blocker_wake_thd_phases",)),
    Entry("HD2 of a full-scale 10 kHz tone present at the release, fc = 40 kHz", "tone_wake",
          joined=("tone_wake_phases",)),
    Entry("Output noise, 100 Hz to 500 kHz, fc = 60 kHz", "noise"),
    Entry("PSRR at 1, 10, 60 and 300 kHz, fc = 60 kHz, 10 mismatch samples at tt", "psrr"),
    Entry("CMRR at 1, 10, 60 and 300 kHz, fc = 60 kHz, 10 mismatch samples at tt", "cmrr"),
    Entry("IM3 at 10 kHz of 100 mVpk tones at 170 and 330 kHz, fc = 60 kHz", "im3_oob"),
    Entry("Active power", "active_power"),
    Entry("Supply current in power-down", "pd_current"),
    Entry("Input pin current in power-down", "pd_input_current"),
    Entry("Wake-up to 1%, 100 mV DC input, fc = 80 kHz", "wakeup", stretch="wakeup_stretch"),
    Entry("The same, 10 mismatch samples at tt", "wakeup_mismatch", stretch="wakeup_mismatch_stretch"),
    Entry("pd falling to the release of the gates", "release_time"),
    Entry("Release to R1 back on the pins", "pins_after_release"),
    Entry("Output offset, sigma of 50 samples at tt", "offset"),
    Entry("Each OTA's output common mode against the input's, sigma of 20 samples at tt", "ota_cm_accuracy"),
    Entry("Phase margin, differential loops", "stability_dm"),
    Entry("Phase margin, common-mode loops", "stability_cm"),
    Entry("Unity-gain frequency in place", "ugf"),
    Entry("OTA tail headroom, fc = 80 kHz", "tail_headroom"),
    Entry("10 kHz gain error after a supply ramp with pd low, 100 us and 1 ms", "ramp"),
    Entry("The same after a 1 ms ramp with Vc = 0.8 vdd, pd high until 50 us after it", "ramp_ratiometric"),
    Entry("fc error after a 1 us pd pulse retunes 80 to 40 kHz", "retune"),
    Entry("Model's fc against the transistors", "model_fc"),
    Entry("Model's fc, Vc = 0.8 V", "model_reach_low"),
    Entry("Model's fc, Vc = vdd", "model_reach_high"),
    Entry("Passband gain change under a lasting full-scale 300 kHz blocker", "blocker_gain_shift"),
)

MERGED = {"function_typical": "function"}
JOINED = {entry.row: entry.joined for entry in TABLE}

# figures of the model bench that are the model's alone; its others compare it
MODEL_FIGURES = {"model.fc_vc_min_khz", "model.fc_vc_max_khz", "model_figures.blocker_gain_shift_db"}


# configuration

def read_config(path):
    """Rows and corners of a sign-off configuration and the file it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows, corners = {}, []
    if "include" in data:
        rows, corners = read_config(ROOT / data["include"])
    for spec in data.get("spec", []):
        if spec["name"] in rows:
            raise DatasheetError(f"{path}: row {spec['name']} is given twice")
        rows[spec["name"]] = spec
    return rows, corners + data.get("corner", [])


def limit_text(spec, stretch=None):
    words = []
    if "min" in spec:
        words.append(f"≥ {number(spec['min'])}")
    if "max" in spec:
        words.append(f"≤ {number(spec['max'])}")
    if not words:
        raise DatasheetError(f"row {spec['name']} has no limit")
    text = ", ".join(words)
    if stretch is not None:
        text += f" (stretch {number(stretch.get('max', stretch.get('min')))})"
    return text


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


# run figures

def read_values(path):
    """spec/values.csv as {row: [(where, value, unit)]}, every line checked."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = {}
    for line_number, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{line_number}: garbled line {fields}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where or not unit:
            raise DatasheetError(f"{path}:{line_number}: garbled line {fields}")
        values.setdefault(row, []).append((where, value, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def corner_of(where):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    return corner


def worst(spec, entries):
    """The entry closest to the row's limit: the largest under a max, the smallest over a min."""
    if not entries:
        raise DatasheetError(f"row {spec['name']} has no values")
    if "max" in spec:
        return max(entries, key=lambda entry: entry[1])
    if "min" in spec:
        return min(entries, key=lambda entry: entry[1])
    raise DatasheetError(f"row {spec['name']} has no limit")


def joined_entries(values, names):
    """The values of an entry's rows together, every row present."""
    entries = []
    for name in names:
        if name not in values:
            raise DatasheetError(f"row {name} is not in the run's values")
        entries += values[name]
    return entries


def reported_worst(spec, report_figures, names):
    """The worst of the report's figures for an entry's rows."""
    figures = []
    for name in names:
        figure = report_figures.get(f"spec.{name}")
        if figure is None:
            raise DatasheetError(f"row {name} has no figure in the report")
        figures.append(figure)
    if "max" in spec:
        return max(figures)
    if "min" in spec:
        return min(figures)
    raise DatasheetError(f"row {spec['name']} has no limit")


def summary(spec, entries):
    """Least, typical and greatest value, and the worst entry.

    Typical is the worst value at tt, or the median sample of a mismatch row
    whose every sample is held.
    """
    typical = [entry for entry in entries if corner_of(entry[0]) == "tt"]
    if not typical:
        raise DatasheetError(f"row {spec['name']} has no value at tt")
    numbers = [entry[1] for entry in entries]
    if "samples" in spec and "statistic" not in spec:
        middle = float(np.median([entry[1] for entry in typical]))
    else:
        middle = worst(spec, typical)[1]
    return min(numbers), middle, max(numbers), worst(spec, entries)


def bank_kind(cells):
    """'extracted' or 'schematic': the bank in a run's cells.spice."""
    try:
        lines = Path(cells).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(str(error)) from None
    if EXTRACTED_BANK in lines:
        return "extracted"
    if "* qfg_bank" in lines:
        return "schematic"
    raise DatasheetError(f"{cells} holds no qfg_bank")


def bank_netlist(spec_folder, bench_name):
    """The bank that every run of a bench simulated."""
    runs = sorted(Path(spec_folder, bench_name).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"no cells.spice under {spec_folder}/{bench_name}")
    kinds = {bank_kind(path) for path in runs}
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of {bench_name} mix an extracted and a schematic bank")
    return kinds.pop()


def netlist_label(figure, spec_folder):
    bench_name = figure.split(".")[0]
    if figure in MODEL_FIGURES:
        return "model"
    if bench_name == "model":
        return f"model against {bank_netlist(spec_folder, bench_name)}"
    return bank_netlist(spec_folder, bench_name)


def number(value, digits=3):
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits - 1}e}"
    return text


def characteristics(rows, values, report_figures, spec_folder):
    """The table's lines, each row's worst checked against the run's report."""
    named = {entry.row for entry in TABLE} | {entry.stretch for entry in TABLE if entry.stretch}
    named |= {name for entry in TABLE for name in entry.joined}
    missing = set(rows) - named - set(MERGED)
    if missing:
        raise DatasheetError(f"rows not in the datasheet: {', '.join(sorted(missing))}")

    table = []
    for entry in TABLE:
        if entry.row not in rows:
            raise DatasheetError(f"row {entry.row} is not in the configuration")
        spec = rows[entry.row]
        names = (entry.row, *entry.joined)
        for name in entry.joined:
            if name not in rows:
                raise DatasheetError(f"row {name} is not in the configuration")
        entries = joined_entries(values, names)
        units = {unit for _, _, unit in entries}
        if units != {spec["unit"]}:
            raise DatasheetError(f"row {entry.row} has units {units} against {spec['unit']}")
        least, typical, greatest, (where, value, _) = summary(spec, entries)
        reported = reported_worst(spec, report_figures, names)
        if not math.isclose(reported, value, rel_tol=1e-9):
            raise DatasheetError(f"row {entry.row}: worst {value} against {reported} in the report")
        single = len(entries) == 1
        table.append([
            entry.label,
            "" if single else number(least),
            number(typical),
            "" if single else number(greatest),
            limit_text(spec, rows[entry.stretch] if entry.stretch else None),
            spec["unit"],
            "" if single else where,
            spec["figure"].split(".")[0],
            netlist_label(spec["figure"], spec_folder),
        ])
    return table


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            mark = "*" if index == 0 else " "
            text.append(f"   {mark} - {cell}".rstrip())
    return "\n".join(text)


def span(entries, unit):
    numbers = [value for _, value, _ in entries]
    return f"{number(min(numbers))} to {number(max(numbers))} {unit}"


def worst_text(spec, entries):
    where, value, unit = worst(spec, entries)
    space = "" if unit == "%" else " "
    return f"{number(value)}{space}{unit} at {where}"


def rule_figures(values, rows):
    """Figures that the rules of use quote, from the run's values."""
    def entries(name):
        if name not in values or name not in rows:
            raise DatasheetError(f"row {name} is not in the run's values or the configuration")
        return values[name]

    def worst_of(name):
        joined = [item for other in JOINED.get(name, ()) for item in entries(other)]
        return worst_text(rows[name], entries(name) + joined)

    return dict(
        release_span=span(entries("release_time"), "us"),
        pins_span=span(entries("pins_after_release"), "ns"),
        blocker_worst=worst_of("blocker_wake_thd"),
        tone_worst=worst_of("tone_wake"),
        retune_worst=worst_of("retune"),
        ramp_worst=worst_of("ramp"),
        ratiometric_worst=worst_of("ramp_ratiometric"),
        wake_worst=worst_of("wakeup"),
    )


# rejection and intermodulation

REJECTION_KHZ = (1, 10, 60, 300)
REJECTION_ROWS = ("psrr", "cmrr")


def rejection_by_frequency(texts, values, rows):
    """Worst sample of each rejection row at each frequency, from the samples' logs.

    texts holds the log of every sample. Each log prints psrr_<f> and cmrr_<f>
    (f in Hz, as 1e3), the row's own figure against the passband gain, and
    psrr_input_<f> and cmrr_input_<f> against the gain at f. The values that the
    logs give must be those of the run's values. Returns, for each row, the
    worst of each at each frequency, as {khz: (row figure, input-referred)}.
    """
    if not texts:
        raise DatasheetError("no sample of the rejection bench")
    found = {row: {khz: [] for khz in REJECTION_KHZ} for row in REJECTION_ROWS}
    referred = {row: {khz: [] for khz in REJECTION_KHZ} for row in REJECTION_ROWS}
    for text in texts:
        figures = figures_of(text)
        for row in REJECTION_ROWS:
            for khz in REJECTION_KHZ:
                for table, name in ((found, f"{row}_{khz:g}e3"), (referred, f"{row}_input_{khz:g}e3")):
                    if name not in figures:
                        raise DatasheetError(f"a rejection sample printed no {name}")
                    table[row][khz].append(figures[name])
    worst_of = {}
    for row in REJECTION_ROWS:
        logged = sorted(value for numbers in found[row].values() for value in numbers)
        run = sorted(value for _, value, _ in values.get(row, []))
        if len(logged) != len(run) or not all(math.isclose(a, b, rel_tol=1e-4) for a, b in zip(logged, run)):
            raise DatasheetError(f"the rejection samples' logs do not give the run's {row} values")
        pick = max if "max" in rows[row] else min
        worst_of[row] = {khz: (pick(found[row][khz]), pick(referred[row][khz])) for khz in REJECTION_KHZ}
    return worst_of


def intermodulation(texts, values):
    """(corner, IM3 dBc, IIP3 mVpk, IIP3 dBV) at each corner, from the im3_oob logs by corner."""
    lines = []
    for corner in CORNERS:
        if corner not in texts:
            raise DatasheetError(f"no im3_oob run at {corner}")
        figures = figures_of(texts[corner])
        try:
            im3, iip3_mvpk, iip3_dbv = (figures[name] for name in ("im3_oob_dbc", "iip3_mvpk", "iip3_dbv"))
        except KeyError as error:
            raise DatasheetError(f"the im3_oob run at {corner} printed no {error}") from None
        if not math.isclose(im3, ci_value(values, "im3_oob", corner), rel_tol=1e-4):
            raise DatasheetError(f"the im3_oob log at {corner} does not give the run's value")
        lines.append((corner, im3, iip3_mvpk, iip3_dbv))
    return lines


def read_logs(folders):
    texts = []
    for folder in folders:
        try:
            text = (folder / "run.log").read_text()
            bench.check_log(text)
        except OSError as error:
            raise DatasheetError(str(error)) from None
        except bench.SimulationError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        texts.append(text)
    return texts


def rejection_section(run_spec, values, rows):
    samples = sorted((run_spec / "rejection").glob("tt_sample_*"))
    worst_of = rejection_by_frequency(read_logs(samples), values, rows)
    lines = [[f"{khz:g}", *(number(figure) for row in REJECTION_ROWS for figure in worst_of[row][khz])]
             for khz in REJECTION_KHZ]
    rejection_table = list_table(["Frequency (kHz)", "PSRR (dB)", "PSRR input-referred (dB)",
                                  "CMRR (dB)", "CMRR input-referred (dB)"], lines)

    folders = [run_spec / "im3_oob" / corner for corner in CORNERS]
    texts = dict(zip(CORNERS, read_logs(folders)))
    lines = [[corner, number(im3), number(iip3_mvpk), number(iip3_dbv)]
             for corner, im3, iip3_mvpk, iip3_dbv in intermodulation(texts, values)]
    im3_table = list_table(["Corner", "IM3 (dBc)", "IIP3 (mVpk differential)", "IIP3 (dBV, peak)"], lines)
    return dict(rejection_samples=len(samples), rejection_table=rejection_table, im3_table=im3_table)


# model

def figures_of(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z]\w*)\s*=\s*(\S+)(\s+\S+)?\s*", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"garbled figure line {line.strip()!r}") from None
    return found


def spice_points(text):
    """Tuning voltages and the transistors' fc (kHz) that the model bench printed."""
    figures = figures_of(text)
    indices = sorted(int(name[5:-5]) for name in figures if re.fullmatch(r"point\d+_vc_v", name))
    if not indices or indices != list(range(1, len(indices) + 1)):
        raise DatasheetError(f"the model bench's points are not numbered 1 to N: {indices}")
    try:
        vc = [figures[f"point{index}_vc_v"] for index in indices]
        fc = [figures[f"point{index}_fc_spice_khz"] for index in indices]
    except KeyError as error:
        raise DatasheetError(f"the model bench's log lacks {error}") from None
    return np.array(vc), np.array(fc)


def model_corner(folder):
    """Bank, MIM and OTA of one corner, from the model bench's block logs."""
    folder = Path(folder)
    try:
        text = (folder / "model_bank.log").read_text()
        bench.check_log(text)
        table = bench.rows(text, "bank", 5)
        (cap,) = bench.rows(text, "mim_f", 1)[0]
        text = (folder / "model_ota.log").read_text()
        bench.check_log(text)
        gain, ugf, _ = bench.rows(text, "ota", 3)[0]
    except (OSError, bench.SimulationError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    return cleqf_model.Bank(*table.T), cap, cleqf_model.Ota(gain, ugf)


def model_fc(vc, bank, cap, ota):
    return cleqf_model.fc(vc, bank, cap, ota, reference=bench.REACH_REFERENCE)


def tuning_point(bank, cap, ota, target, step=1e-3):
    """Vc (V) that sets fc = target (Hz), and the slope there in kHz per mV."""
    low, high = bank.vc[0] + step, bank.vc[-1] - step
    miss = lambda vc: model_fc(vc, bank, cap, ota) - target  # noqa: E731
    if miss(low) > 0 or miss(high) < 0:
        raise DatasheetError(f"the model does not reach {target / 1e3:g} kHz")
    vc = brentq(miss, low, high, xtol=1e-7)
    rise = model_fc(vc + step, bank, cap, ota) - model_fc(vc - step, bank, cap, ota)
    return vc, rise / (2 * step) / 1e6


# curve runs

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0].split() != list(names):
        found = lines[0].split() if lines else []
        raise DatasheetError(f"{path}: columns {found} against {list(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DatasheetError(f"{path}: a line is not numeric") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: garbled data")
    return {name: data[:, index] for index, name in enumerate(names)}


def curve_run(curves, bench_name, corner):
    """Folder and printed figures of one curve run, its log checked."""
    folder = Path(curves, f"{bench_name}_{corner}", "spec", bench_name, corner)
    try:
        text = (folder / "run.log").read_text()
        bench.check_log(text)
    except OSError as error:
        raise DatasheetError(f"no curve run {bench_name} at {corner}: {error}") from None
    except bench.SimulationError as error:
        raise DatasheetError(f"curve run {bench_name} at {corner}: {error}") from None
    return folder, figures_of(text)


def subcircuits(text):
    """The .subckt blocks of a netlist by name, without comments and blank lines."""
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = []
        if name is not None:
            blocks[name].append(" ".join(words))
        if words[0].lower() == ".ends":
            name = None
    return blocks


def netlist_changes(curve_cells, run_cells):
    """Subcircuits that differ between a curve run and the CI run."""
    try:
        mine = subcircuits(Path(curve_cells).read_text())
        theirs = subcircuits(Path(run_cells).read_text())
    except OSError as error:
        raise DatasheetError(str(error)) from None
    if not mine or not theirs:
        raise DatasheetError(f"{curve_cells} or {run_cells} holds no subcircuit")
    return sorted(name for name in set(mine) | set(theirs) if mine.get(name) != theirs.get(name))


# area

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# A transistor or resistor counts as W + 0.6 um by L + 1.2 um, its diffusion or
# heads with their contacts, and a MIM as its plate with 1 um on every side.
CONTACTED_WIDTH = 0.6
CONTACTED_LENGTH = 1.2
MIM_MARGIN = 1.0
BLOCK_FACTOR = 2.0
ROUTING = 0.15


def instances(blocks, cell):
    """(kind, sizes) of every instance in a subcircuit, wire-load capacitors left out."""
    if cell not in blocks:
        raise DatasheetError(f"no subcircuit {cell}")
    found = []
    for line in blocks[cell][1:-1]:
        words = line.split()
        if words[0][0] in "cC":
            continue
        kind = [word for word in words[1:] if "=" not in word][-1]
        sizes = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    sizes[key.lower()] = float(value)
                except ValueError:
                    raise DatasheetError(f"{cell}: garbled parameter {word!r}") from None
        found.append((kind, sizes))
    return found


def footprint(kind, sizes):
    """(transistor and resistor footprint, MIM footprint) of one device, in um2."""
    try:
        if MOS.fullmatch(kind) or RESISTOR.fullmatch(kind):
            return (sizes["w"] + CONTACTED_WIDTH) * (sizes["l"] + CONTACTED_LENGTH), 0.0
        if kind == MIM:
            return 0.0, (sizes["w"] + 2 * MIM_MARGIN) * (sizes["l"] + 2 * MIM_MARGIN)
    except KeyError as error:
        raise DatasheetError(f"{kind} lacks {error}") from None
    raise DatasheetError(f"{kind} is not a device of the kit")


def device_areas(blocks, cell):
    """Footprint of the transistors and resistors, and of the MIMs, of a cell and its subcells."""
    active = mim = 0.0
    for kind, sizes in instances(blocks, cell):
        inner = device_areas(blocks, kind) if kind in blocks else footprint(kind, sizes)
        active, mim = active + inner[0], mim + inner[1]
    return active, mim


def macro_area(blocks, bank_area, top="cleqf_open"):
    """Estimated area of the macro as (part, um2) pairs, the bank as drawn."""
    parts, counts, plates = [], {}, 0.0
    for kind, sizes in instances(blocks, top):
        if kind in blocks:
            counts[kind] = counts.get(kind, 0) + 1
        else:
            active, mim = footprint(kind, sizes)
            if active:
                raise DatasheetError(f"{top} holds a transistor or resistor of its own")
            plates += mim
    if counts.get("qfg_bank") != 1:
        raise DatasheetError(f"{top} does not hold exactly one qfg_bank")
    parts.append(("qfg_bank, drawn", bank_area))
    for cell, count in counts.items():
        if cell == "qfg_bank":
            continue
        active, mim = device_areas(blocks, cell)
        name = f"{cell} ({count} instances)" if count > 1 else cell
        parts.append((name, count * (BLOCK_FACTOR * active + mim)))
    parts.append(("integrating and feedthrough MIMs", plates))
    parts.append(("routes between the blocks", ROUTING * sum(area for _, area in parts)))
    return parts


# plots

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_tuning(curves, path):
    """curves: {corner: (model Vc, model fc kHz, transistor Vc, transistor fc kHz)}"""
    figure, (whole, zoom) = new_figure(1, 2)
    for corner, (vc, fc, spice_vc, spice_fc) in curves.items():
        line, = whole.semilogy(vc, fc, label=corner, linewidth=1)
        zoom.plot(vc, fc, color=line.get_color(), linewidth=1)
        for axes in (whole, zoom):
            axes.plot(spice_vc, spice_fc, "o", color=line.get_color(), markersize=3)
    for axes in (whole, zoom):
        for target in (40, 80):
            axes.axhline(target, color="grey", linestyle=":", linewidth=0.8)
        axes.set_xlabel("Vc (V)")
    inside = np.concatenate([vc[(fc > 30) & (fc < 100)] for vc, fc, _, _ in curves.values()])
    zoom.set_xlim(inside.min() - 0.01, inside.max() + 0.01)
    zoom.set_ylim(30, 100)
    whole.set_ylabel("fc (kHz)")
    whole.legend(fontsize=7)
    whole.set_title("model (lines), transistors (points)")
    zoom.set_title("40 to 80 kHz")
    save(figure, path)


def plot_response(responses, path):
    """responses: {setting kHz: (frequency, gain dB)}"""
    figure, axes = new_figure()
    for setting, (frequency, gain) in responses.items():
        line, = axes.semilogx(frequency, gain, linewidth=1, label=f"fc = {setting} kHz")
        ideal = -10 * np.log10(1 + (frequency / (setting * 1e3)) ** 4)
        axes.semilogx(frequency, ideal, color=line.get_color(), linestyle="--", linewidth=0.7)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7, title="transistors, dashed: Butterworth", title_fontsize=7)
    save(figure, path)


def plot_thd(by_level, by_setting, limit, path):
    """Each panel a list of series (label, x, THD dBc, line style)."""
    figure, panels = new_figure(1, 2, sharey=True)
    for axes, series in zip(panels, (by_level, by_setting)):
        for label, x, y, style in series:
            axes.plot(x, y, style, label=label, linewidth=1, markersize=4)
        axes.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
        axes.legend(fontsize=7)
    panels[0].axvline(400, color="grey", linestyle="--", linewidth=0.6)
    panels[0].set_xlabel("input level at 10 kHz (mVppd)")
    panels[0].set_ylabel("THD (dBc)")
    panels[1].set_xlabel("fc setting (kHz), 400 mVppd")
    save(figure, path)


def plot_noise(densities, path):
    """densities: {setting kHz: (frequency, V per root Hz)}"""
    figure, axes = new_figure()
    for setting, (frequency, density) in densities.items():
        axes.loglog(frequency, density * 1e9, linewidth=1, label=f"fc = {setting} kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_wake(wave, settled_mv, wake_us, path):
    figure, (logic, output) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    supply = wave["pd_v"][0]
    falls = np.nonzero(wave["pd_v"] < supply / 2)[0]
    if len(falls) == 0:
        raise DatasheetError("pd never falls in the wake-up waveform")
    microseconds = (wave["time"] - wave["time"][falls[0]]) * 1e6
    for name, label, colour in (("pd_v", "pd", "C0"), ("rst_b_v", "rst_b", "C1"),
                                ("window_v", "R1 fed from the outputs", "C2")):
        logic.plot(microseconds, wave[name], linewidth=1, color=colour, label=label)
    logic.set_ylabel("V")
    logic.legend(fontsize=6, loc="center right")
    band = 0.01 * abs(settled_mv)
    output.plot(microseconds, wave["vout_mv"] - settled_mv, linewidth=1, color="C3",
                label="outp − outn, less its settled value")
    output.plot(microseconds, wave["gate1_mv"], linewidth=0.8, color="C4", label="gate of R1 (g1p) − Vc")
    output.axhspan(-band, band, color="green", alpha=0.2, label="1% band")
    output.axvline(wake_us, color="grey", linestyle=":", linewidth=0.8)
    output.set_ylim(-8 * band, 8 * band)
    output.set_xlim(microseconds[0], microseconds[-1])
    output.set_xlabel("time after pd falls (us)")
    output.set_ylabel("mV")
    output.legend(fontsize=6, loc="lower right")
    save(figure, path)


# sections

def tuning_section(run_spec, out):
    curves, points, bottom, top = {}, {}, math.inf, 0.0
    for corner in CORNERS:
        folder = run_spec / "model" / corner
        bank, cap, ota = model_corner(folder)
        try:
            spice_vc, spice_fc = spice_points((folder / "command.log").read_text())
        except OSError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        vc = np.arange(bank.vc[0], bank.vc[-1] + 1e-9, 0.0025)
        fc = np.array([model_fc(value, bank, cap, ota) for value in vc]) / 1e3
        curves[corner] = (vc, fc, spice_vc, spice_fc)
        bottom, top = min(bottom, bank.vc[0]), max(top, bank.vc[-1])
        points[corner] = [tuning_point(bank, cap, ota, setting * 1e3) for setting in SETTINGS_KHZ]
    plot_tuning(curves, out / "datasheet_tuning.png")

    header, lines, steps = ["Corner"], [], []
    for setting in SETTINGS_KHZ:
        header += [f"Vc for {setting} kHz (V)", "kHz/mV", "mV for 1%"]
    for corner, found in points.items():
        cells = [corner]
        for (vc, slope), setting in zip(found, SETTINGS_KHZ):
            step = setting * 0.01 / slope
            cells += [f"{vc:.3f}", f"{slope:.2f}", f"{step:.2f}"]
            steps.append((step, corner, setting))
        lines.append(cells)
    step, corner, setting = min(steps)
    dac_step = (top - bottom) / 2**DAC_BITS * 1e3
    return dict(
        tuning_table=list_table(header, lines),
        step_mv=f"{step:.2f}",
        step_corner=corner,
        step_setting=setting,
        step_widest=f"{max(steps)[0]:.2f}",
        dac_bottom=f"{bottom:g}",
        dac_top=f"{top:g}",
        dac_step_mv=f"{dac_step:.2f}",
        dac_step_pct=f"{dac_step / step:.2f}",
    )


def curve_section(curves, run_spec, values, out):
    """Plots of the curve runs, after checking that they simulated the CI run's netlist."""
    runs = {}
    for bench_name, corners in (("response", ["tt"]), ("noise_density", ["tt"]), ("wake_wave", ["tt"]),
                                ("thd_level", THD_CORNERS), ("thd_setting", THD_CORNERS)):
        for corner in corners:
            folder, figures = curve_run(curves, bench_name, corner)
            changed = netlist_changes(folder / "cells.spice", run_spec / "wake" / corner / "cells.spice")
            if changed:
                raise DatasheetError(f"curve run {bench_name} at {corner} simulated other "
                                     f"{', '.join(changed)} than the CI run")
            if bank_kind(folder / "cells.spice") != "extracted":
                raise DatasheetError(f"curve run {bench_name} at {corner} did not simulate the drawn bank")
            runs[bench_name, corner] = folder, figures

    folder, figures = runs["response", "tt"]
    responses = {}
    for setting in SETTINGS_KHZ:
        data = read_wrdata(folder / f"response_{setting}k.txt", ["frequency", "gain_db"])
        responses[setting] = data["frequency"], data["gain_db"]
    plot_response(responses, out / "datasheet_response.png")

    folder, figures = runs["noise_density", "tt"]
    densities = {}
    for setting in SETTINGS_KHZ:
        data = read_wrdata(folder / f"noise_{setting}k.txt", ["frequency", "density"])
        densities[setting] = data["frequency"], data["density"]
    plot_noise(densities, out / "datasheet_noise.png")
    noise_ci = ci_value(values, "noise", "tt")
    noise_curve = required(figures, "out_uvrms_60k", "noise_density")

    folder, figures = runs["wake_wave", "tt"]
    wave = read_wrdata(folder / "wake.txt", ["time", "pd_v", "rst_b_v", "window_v", "vout_mv", "gate1_mv"])
    wake_us = required(figures, "wake_us", "wake_wave")
    plot_wake(wave, required(figures, "settled_mv", "wake_wave"), wake_us, out / "datasheet_wake.png")
    wake_ci = ci_value(values, "wakeup", "tt")

    by_level, by_setting, differences = [], [], []
    for corner, style in zip(THD_CORNERS, ("-", "--")):
        folder, _ = runs["thd_level", corner]
        for setting, marker in ((40, "o"), (80, "s")):
            data = read_wrdata(folder / f"thd_level_{setting}k.txt",
                               ["level_mvppd", "thd_dbc", "hd2_dbc", "hd3_dbc"])
            by_level.append((f"{corner}, fc = {setting} kHz", data["level_mvppd"], data["thd_dbc"],
                             marker + style))
            ci_row = "thd_40k" if setting == 40 else "thd"
            differences.append(abs(at_level(data, 400) - ci_value(values, ci_row, corner)))
        folder, _ = runs["thd_setting", corner]
        data = read_wrdata(folder / "thd_setting.txt", ["fc_khz", "vc_v", "thd_dbc", "hd2_dbc", "hd3_dbc"])
        by_setting.append((corner, data["fc_khz"], data["thd_dbc"], "o" + style))

        parameters = model_parameters(run_spec, corner)
        for setting in (40, 80):
            thd = [model_thd(parameters, setting, level) for level in MODEL_LEVELS]
            by_level.append((f"model, {corner}, {setting} kHz", MODEL_LEVELS, thd, style))
        thd = [model_thd(parameters, setting, 400) for setting in MODEL_SETTINGS]
        by_setting.append((f"model, {corner}", MODEL_SETTINGS, thd, style))
    plot_thd(by_level, by_setting, -40, out / "datasheet_thd.png")

    return dict(
        noise_curve=f"{noise_curve:.1f}",
        noise_ci=f"{noise_ci:.1f}",
        wake_curve=f"{wake_us:.2f}",
        wake_ci=f"{wake_ci:.2f}",
        thd_agreement=("to the printed digits" if max(differences) < 1e-3
                       else f"to within {max(differences):.2f} dB"),
    )


# the model's distortion, noise and offset

MODEL_LEVELS = (100, 200, 300, 400, 500)
MODEL_SETTINGS = (40, 50, 60, 70, 80)
MODEL_ROWS = (
    ("THD, 400 mVppd at 10 kHz, fc = 80 kHz", "model_thd_dbc", "thd", "dBc"),
    ("THD, 400 mVppd at 10 kHz, fc = 40 kHz", "model_thd_40k_dbc", "thd_40k", "dBc"),
    ("Output noise, 100 Hz to 500 kHz, fc = 60 kHz", "model_noise_uvrms", "noise", "uVrms"),
    ("Output offset, sigma", "model_offset_mv", "offset", "mV"),
)


def model_parameters(run_spec, corner):
    try:
        return bench.rebuild(run_spec / "model_figures" / corner)
    except bench.SimulationError as error:
        raise DatasheetError(f"model at {corner}: {error}") from None


def model_thd(parameters, setting_khz, level_mvppd):
    """The model's THD (dBc), each input at a quarter of the differential peak-to-peak level."""
    try:
        _, thd = parameters.distortion(setting_khz * 1e3, level_mvppd / 4000)
    except ValueError as error:
        raise DatasheetError(f"model THD at {setting_khz} kHz, {level_mvppd} mVppd: {error}") from None
    return thd


def model_section(run_spec, values):
    """The model's figures at each corner beside the transistors' from the same run."""
    lines = []
    for label, name, row, unit in MODEL_ROWS:
        for corner in CORNERS:
            log = run_spec / "model_figures" / corner / "command.log"
            try:
                figures = figures_of(log.read_text())
            except OSError as error:
                raise DatasheetError(str(error)) from None
            if name not in figures:
                raise DatasheetError(f"the model bench at {corner} printed no {name}")
            found = [value for where, value, _ in values.get(row, []) if corner_of(where) == corner]
            if len(found) > 1:
                raise DatasheetError(f"row {row} has {len(found)} values at {corner}")
            transistors = number(found[0]) if found else "not run"
            lines.append([label, corner, number(figures[name]), transistors, unit])
    return dict(model_table=list_table(["Figure", "Corner", "Model", "Transistors", "Unit"], lines,
                                       widths=[40, 10, 10, 12, 8]))


def required(figures, name, bench_name):
    if name not in figures:
        raise DatasheetError(f"curve run {bench_name} printed no {name}")
    return figures[name]


def at_level(data, level):
    match = np.nonzero(np.isclose(data["level_mvppd"], level))[0]
    if len(match) != 1:
        raise DatasheetError(f"no single point at {level} mVppd")
    return data["thd_dbc"][match[0]]


def ci_value(values, row, corner):
    found = [value for where, value, _ in values.get(row, []) if corner_of(where) == corner]
    if len(found) != 1:
        raise DatasheetError(f"row {row} has {len(found)} values at {corner}")
    return found[0]


def area_section(run, bank_report):
    figures = bank_report.get("figures", {})
    if "qfg_bank.area_um2" not in figures or "qfg_bank.wiring_fF" not in figures:
        raise DatasheetError("the bank's report lacks qfg_bank.area_um2 or qfg_bank.wiring_fF")
    bank_area = figures["qfg_bank.area_um2"]
    spec = run / "cleqf" / "spec" / "wake" / "tt"
    try:
        blocks = subcircuits((spec / "cells.spice").read_text())
        blocks.update(subcircuits((spec / "run.sp").read_text()))
    except OSError as error:
        raise DatasheetError(str(error)) from None
    parts = macro_area(blocks, bank_area)
    bank_devices, _ = device_areas(blocks, "qfg_bank")
    total = sum(area for _, area in parts)
    lines = [[name, f"{area:.0f}"] for name, area in parts] + [["total", f"{total:.0f}"]]
    return dict(
        area_table=list_table(["Part", "Area (um2)"], lines),
        bank_area=f"{bank_area:.0f}",
        bank_wiring=f"{figures['qfg_bank.wiring_fF']:.0f}",
        macro_area=f"{total / 1e6:.3f}",
        block_factor=f"{BLOCK_FACTOR:g}",
        bank_ratio=f"{bank_area / bank_devices:.1f}",
        routing=f"{ROUTING * 100:.0f}",
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build folder of a finished CI run")
    parser.add_argument("name", help="the CI run's commit and date")
    parser.add_argument("--curves", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--curves-name", required=True, help="the curve runs' commit and date")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "cleqf.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(argv)

    run_spec = options.run / "cleqf" / "spec"
    rows, corners = read_config(options.config)
    values = read_values(run_spec / "values.csv")
    report = read_json(options.run / "cleqf" / "report.json")
    bank_report = read_json(options.run / "qfg_bank" / "report.json")
    for verdict in (report, bank_report):
        if verdict.get("verdict") not in ("PASS", "OPEN"):
            raise DatasheetError(f"the run's {verdict.get('name')} verdict is {verdict.get('verdict')}")

    fields = dict(
        run_name=options.name,
        verdicts=f"SIGNOFF {report['verdict']} for cleqf and SIGNOFF {bank_report['verdict']} for qfg_bank",
        curves_name=options.curves_name,
        characteristics=list_table(
            ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Worst at", "Bench", "Netlist"],
            characteristics(rows, values, report.get("figures", {}), run_spec),
            widths=[30, 8, 8, 8, 12, 6, 12, 8, 12]),
        corners=list_table(
            ["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and MIMs"],
            [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              corner.get("res", "typical")] for corner in corners]),
        **rule_figures(values, rows),
        **rejection_section(run_spec, values, rows),
        **tuning_section(run_spec, options.out),
        **curve_section(options.curves, run_spec, values, options.out),
        **model_section(run_spec, values),
        **area_section(options.run, bank_report),
    )
    template = Template((ROOT / "datasheet" / "template.rst").read_text())
    try:
        text = template.substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"template: {error}") from None
    (options.out / "datasheet.rst").write_text(text)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
