import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "datasheet"))
import generate  # noqa: E402
import cleqf_model  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


# values

def test_values_are_read_by_row(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "thd,tt,-66.3,dBc,schematic\n"
                 "thd,ff_cold,-55.1,dBc,schematic\noffset,\"tt, sigma of 50 samples\",3.38,mV,schematic\n")
    values = generate.read_values(path)
    assert values["thd"] == [("tt", -66.3, "dBc"), ("ff_cold", -55.1, "dBc")]
    assert values["offset"] == [("tt, sigma of 50 samples", 3.38, "mV")]


@pytest.mark.parametrize("body", [
    "thd,tt,-66.3,dBc\n",
    "thd,tt,nan,dBc,schematic\n",
    "thd,tt,low,dBc,schematic\n",
    "thd,,-66.3,dBc,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, body):
    with pytest.raises(generate.DatasheetError):
        generate.read_values(write(tmp_path / "values.csv", HEADER + body))


def test_missing_values_fail(tmp_path):
    with pytest.raises(generate.DatasheetError):
        generate.read_values(tmp_path / "values.csv")


def test_corner_of_where():
    assert generate.corner_of("ss_hot vcm=0.4") == "ss_hot"
    assert generate.corner_of("tt sample 9") == "tt"
    assert generate.corner_of("tt, sigma of 50 samples") == "tt"
    with pytest.raises(generate.DatasheetError):
        generate.corner_of("fs_cold")


# worst and typical

MAX_ROW = {"name": "thd", "max": -40}
MIN_ROW = {"name": "ugf", "min": 4}


@pytest.mark.parametrize("entries", [
    [("tt", -66.0, "dBc"), ("ff_cold", -55.0, "dBc")],
    [("ff_cold", -55.0, "dBc"), ("tt", -66.0, "dBc")],
])
def test_worst_under_a_max_is_the_largest(entries):
    assert generate.worst(MAX_ROW, entries)[0] == "ff_cold"


@pytest.mark.parametrize("entries", [
    [("tt", 5.0, "MHz"), ("ss_hot", 4.3, "MHz")],
    [("ss_hot", 4.3, "MHz"), ("tt", 5.0, "MHz")],
])
def test_worst_over_a_min_is_the_smallest(entries):
    assert generate.worst(MIN_ROW, entries)[0] == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_worse_of_two_at_tt(order):
    entries = [("tt", 5.5, "MHz"), ("tt", 5.0, "MHz"), ("ss_hot", 4.3, "MHz"), ("ff_cold", 6.3, "MHz")][::order]
    least, typical, greatest, (where, value, _) = generate.summary(MIN_ROW, entries)
    assert (least, typical, greatest, where, value) == (4.3, 5.0, 6.3, "ss_hot", 4.3)
    least, typical, greatest, (where, value, _) = generate.summary({"name": "x", "max": 9}, entries)
    assert (typical, where) == (5.5, "ff_cold")


def test_typical_of_a_mismatch_row_is_the_median_sample():
    spec = {"name": "function_mismatch", "max": 1.0, "samples": 3}
    entries = [("tt sample 1", 0.06, "dB"), ("tt sample 2", 0.53, "dB"), ("tt sample 3", 0.20, "dB")]
    least, typical, greatest, (where, _, _) = generate.summary(spec, entries)
    assert (least, typical, greatest, where) == (0.06, 0.20, 0.53, "tt sample 2")


def test_summary_needs_tt_and_a_limit():
    with pytest.raises(generate.DatasheetError):
        generate.summary(MIN_ROW, [("ss_hot", 4.3, "MHz")])
    with pytest.raises(generate.DatasheetError):
        generate.worst({"name": "x"}, [("tt", 1.0, "V")])


@pytest.mark.parametrize("order", [1, -1])
def test_joined_rows_give_one_worst(order):
    values = {
        "tone_wake": [("ff_cold phase=90.0", -41.1, "dBc"), ("ff_cold phase=0.0", -50.6, "dBc")],
        "tone_wake_phases": [("tt phase=90.0", -47.1, "dBc"), ("tt phase=45.0", -47.8, "dBc")],
    }
    names = ("tone_wake", "tone_wake_phases")[::order]
    entries = generate.joined_entries(values, names)
    least, typical, greatest, (where, value, _) = generate.summary(MAX_ROW, entries)
    assert (least, typical, greatest, where) == (-50.6, -47.1, -41.1, "ff_cold phase=90.0")
    report = {"spec.tone_wake": -41.1, "spec.tone_wake_phases": -47.1}
    assert generate.reported_worst(MAX_ROW, report, names) == -41.1
    assert generate.reported_worst(MIN_ROW, report, names) == -47.1


def test_joined_rows_must_all_be_there():
    values = {"tone_wake": [("ff_cold phase=90.0", -41.1, "dBc")]}
    with pytest.raises(generate.DatasheetError):
        generate.joined_entries(values, ("tone_wake", "tone_wake_phases"))
    with pytest.raises(generate.DatasheetError):
        generate.reported_worst(MAX_ROW, {"spec.tone_wake": -41.1}, ("tone_wake", "tone_wake_phases"))


def test_limit_text():
    assert generate.limit_text({"name": "thd", "max": -40}, {"max": -50}) == "≤ -40 (stretch -50)"
    assert generate.limit_text({"name": "ugf", "min": 4}) == "≥ 4"


# netlists

def test_bank_netlist(tmp_path):
    for corner, text in (("tt", generate.EXTRACTED_BANK), ("ff_cold", generate.EXTRACTED_BANK)):
        (tmp_path / "thd" / corner).mkdir(parents=True)
        write(tmp_path / "thd" / corner / "cells.spice", f"* The cells of bench thd\n{text}\n.subckt qfg_bank a\n")
    assert generate.bank_netlist(tmp_path, "thd") == "extracted"

    write(tmp_path / "thd" / "ff_cold" / "cells.spice", "* qfg_bank\n.subckt qfg_bank a\n")
    with pytest.raises(generate.DatasheetError):
        generate.bank_netlist(tmp_path, "thd")
    (tmp_path / "thd" / "tt" / "cells.spice").unlink()
    assert generate.bank_netlist(tmp_path, "thd") == "schematic"
    with pytest.raises(generate.DatasheetError):
        generate.bank_netlist(tmp_path, "noise")


def test_netlist_changes_ignore_comments_and_order(tmp_path):
    ours = write(tmp_path / "a.spice", "* a\n.subckt ota a b\nm1 a b c d n\n.ends ota\n.subckt bias x\nr1 x 0 1\n.ends\n")
    theirs = write(tmp_path / "b.spice", ".subckt bias x\n* note\nr1  x 0 1\n.ends\n.subckt ota a b\nm1 a b c d n\n.ends ota\n")
    assert generate.netlist_changes(ours, theirs) == []
    write(theirs, ".subckt bias x\nr1 x 0 2\n.ends\n.subckt ota a b\nm1 a b c d n\n.ends ota\n")
    assert generate.netlist_changes(ours, theirs) == ["bias"]
    with pytest.raises(generate.DatasheetError):
        generate.netlist_changes(ours, tmp_path / "missing.spice")


# model bench logs

def test_spice_points():
    text = "fc_error_pct = 0.675\npoint2_vc_v = 1.1\npoint2_fc_spice_khz = 41.1\npoint1_vc_v = 1.0\npoint1_fc_spice_khz = 32.3\n"
    vc, fc = generate.spice_points(text)
    assert list(vc) == [1.0, 1.1]
    assert list(fc) == [32.3, 41.1]


@pytest.mark.parametrize("text", [
    "point1_vc_v = 1.0\npoint1_fc_spice_khz = 32.3\npoint3_vc_v = 1.2\npoint3_fc_spice_khz = 50\n",
    "point1_vc_v = 1.0\n",
    "point1_vc_v = 1.0\npoint1_fc_spice_khz = fast\n",
    "",
])
def test_bad_points_fail(text):
    with pytest.raises(generate.DatasheetError):
        generate.spice_points(text)


def test_tuning_slope_of_a_linear_bank():
    # G = k (Vc - 0.7) and an ideal OTA: fc is proportional to G, so the slope
    # is fc / (Vc - 0.7).
    vc = np.linspace(0.8, 1.6, 161)
    conductance = 4e-6 * (vc - 0.7) / 0.5
    bank = cleqf_model.Bank(vc, conductance, conductance / 0.7, conductance, conductance)
    ota = cleqf_model.Ota(gain=1e12, ugf=1e15)
    at_one = generate.model_fc(1.0, bank, 8e-12, ota)
    tuned, slope = generate.tuning_point(bank, 8e-12, ota, at_one)
    assert tuned == pytest.approx(1.0, abs=1e-5)
    assert slope == pytest.approx(at_one / 0.3 / 1e6, rel=2e-3)
    assert slope > 0
    with pytest.raises(generate.DatasheetError):
        generate.tuning_point(bank, 8e-12, ota, 10 * at_one)


def test_figures_of_a_log():
    text = "g0 = -0.05\nvc_40k_v = 1.0944\nnote: the gates\nfc_40k_khz = 39.999\nhd2 = -89.49 dBc\n"
    assert generate.figures_of(text) == {"g0": -0.05, "vc_40k_v": 1.0944, "fc_40k_khz": 39.999, "hd2": -89.49}
    with pytest.raises(generate.DatasheetError):
        generate.figures_of("wake_us = soon\n")


# curve files

def test_wrdata_columns(tmp_path):
    path = write(tmp_path / "r.txt", " frequency  gain_db \n 1.0e+03 -5.0e-02 \n 2.0e+03 -6.0e-02 \n")
    data = generate.read_wrdata(path, ["frequency", "gain_db"])
    assert list(data["gain_db"]) == [-0.05, -0.06]


@pytest.mark.parametrize("text", [
    " frequency  density \n 1.0e+03 -5.0e-02 \n 2.0e+03 -6.0e-02 \n",
    " frequency  gain_db \n 1.0e+03 -5.0e-02 \n",
    " frequency  gain_db \n 1.0e+03 -5.0e-02 \n 2.0e+03 \n",
    " frequency  gain_db \n 1.0e+03 -5.0e-02 \n 2.0e+03 nan \n",
    "",
])
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(generate.DatasheetError):
        generate.read_wrdata(write(tmp_path / "r.txt", text), ["frequency", "gain_db"])


# area

NETLIST = """
.subckt unit a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.8
xc a b sky130_fd_pr__cap_mim_m3_1 w=8 l=3
.ends unit
.subckt top a b vss
xu1 a b vss unit
xu2 a b vss unit
xr a b vss sky130_fd_pr__res_high_po w=0.4 l=1.8
cw a vss 30f
.ends top
"""


def test_device_areas():
    blocks = generate.subcircuits(NETLIST)
    active, mim = generate.device_areas(blocks, "top")
    # nfet 2.0 x 2.0 twice, resistor 1.0 x 3.0, MIM 10 x 5 twice
    assert active == pytest.approx(2 * 4.0 + 3.0)
    assert mim == pytest.approx(2 * 50.0)


def test_macro_area_counts_the_bank_as_drawn():
    netlist = NETLIST + """
.subckt qfg_bank a
xq a a a a sky130_fd_pr__nfet_01v8 w=0.5 l=15
.ends qfg_bank
.subckt cleqf_open a b vss
xbank a qfg_bank
xu a b vss unit
xc a b sky130_fd_pr__cap_mim_m3_1 w=18 l=18
.ends cleqf_open
"""
    parts = dict(generate.macro_area(generate.subcircuits(netlist), 1000.0))
    assert parts["qfg_bank, drawn"] == 1000.0
    assert parts["unit"] == pytest.approx(generate.BLOCK_FACTOR * 4.0 + 50.0)
    assert parts["integrating and feedthrough MIMs"] == pytest.approx(400.0)
    assert parts["routes between the blocks"] == pytest.approx(
        generate.ROUTING * (1000.0 + generate.BLOCK_FACTOR * 4.0 + 50.0 + 400.0))


def test_unknown_device_fails():
    blocks = generate.subcircuits(".subckt top a\nxd a a ideal_opamp\n.ends\n")
    with pytest.raises(generate.DatasheetError):
        generate.device_areas(blocks, "top")
    blocks = generate.subcircuits(".subckt top a\nxd a a sky130_fd_pr__nfet_01v8 l=1\n.ends\n")
    with pytest.raises(generate.DatasheetError):
        generate.device_areas(blocks, "top")


# model figures

class FakeModel:
    def distortion(self, target, amplitude):
        return None, 1000 * amplitude + target / 1e3


def test_model_thd_takes_a_quarter_of_the_level_for_each_input():
    assert generate.model_thd(FakeModel(), 40, 400) == pytest.approx(100 + 40)
    assert generate.model_thd(FakeModel(), 80, 100) == pytest.approx(25 + 80)


def model_run(tmp_path, text):
    for corner in generate.CORNERS:
        folder = tmp_path / "model_figures" / corner
        folder.mkdir(parents=True)
        write(folder / "command.log", text)
    return tmp_path


MODEL_LOG = "model_thd_dbc = -60\nmodel_thd_40k_dbc = -50\nmodel_noise_uvrms = 80\nmodel_offset_mv = 3\n"


def test_model_table_sets_the_model_beside_the_rows(tmp_path):
    values = {"thd": [("tt", -66.3, "dBc"), ("ff_cold", -55.1, "dBc")],
              "offset": [("tt, sigma of 50 samples", 3.38, "mV")]}
    table = generate.model_section(model_run(tmp_path, MODEL_LOG), values)["model_table"]
    lines = table.splitlines()
    first = lines.index("   * - THD, 400 mVppd at 10 kHz, fc = 80 kHz")
    assert lines[first + 1:first + 4] == ["     - tt", "     - -60", "     - -66.3"]
    assert "     - not run" in lines


def test_model_table_needs_every_figure(tmp_path):
    with pytest.raises(generate.DatasheetError):
        generate.model_section(model_run(tmp_path, MODEL_LOG.replace("model_noise_uvrms", "noise")), {})


# rejection and intermodulation

REJECTION_ROWS = {"psrr": {"name": "psrr", "min": 50}, "cmrr": {"name": "cmrr", "min": 50}}


# gain at each frequency against the passband, so the input-referred figure is lower by it
GAIN_DB = {1: 0.0, 10: -0.02, 60: -3.0, 300: -28.0}


def rejection_log(psrr, cmrr):
    lines = []
    for khz, high, low in zip(generate.REJECTION_KHZ, psrr, cmrr):
        gain = GAIN_DB[khz]
        lines += [f"gain_{khz}e3 = {gain} dB", f"psrr_{khz}e3 = {high} dB", f"cmrr_{khz}e3 = {low} dB",
                  f"psrr_input_{khz}e3 = {high + gain} dB", f"cmrr_input_{khz}e3 = {low + gain} dB",
                  f"psrr_db = {high}", f"cmrr_db = {low}"]
    return "\n".join(lines) + "\n"


def rejection_values(*samples):
    values = {"psrr": [], "cmrr": []}
    for index, (psrr, cmrr) in enumerate(samples, 1):
        values["psrr"] += [(f"tt sample {index}", value, "dB") for value in psrr]
        values["cmrr"] += [(f"tt sample {index}", value, "dB") for value in cmrr]
    return values


FIRST = ([58.3, 58.3, 60.6, 48.1], [59.2, 59.3, 66.0, 41.2])
SECOND = ([53.5, 63.4, 50.6, 35.3], [54.4, 54.1, 49.8, 49.6])


@pytest.mark.parametrize("samples", [(FIRST, SECOND), (SECOND, FIRST)])
def test_rejection_takes_the_worst_sample_at_each_frequency(samples):
    texts = [rejection_log(*sample) for sample in samples]
    worst = generate.rejection_by_frequency(texts, rejection_values(*samples), REJECTION_ROWS)
    expected = {"psrr": {1: 53.5, 10: 58.3, 60: 50.6, 300: 35.3}, "cmrr": {1: 54.4, 10: 54.1, 60: 49.8, 300: 41.2}}
    for row, by_khz in expected.items():
        for khz, figure in by_khz.items():
            assert worst[row][khz] == pytest.approx((figure, figure + GAIN_DB[khz]))


def test_rejection_logs_must_give_the_run_values():
    texts = [rejection_log(*FIRST), rejection_log(*SECOND)]
    values = rejection_values(FIRST, SECOND)
    values["cmrr"][3] = ("tt sample 1", 61.2, "dB")
    with pytest.raises(generate.DatasheetError):
        generate.rejection_by_frequency(texts, values, REJECTION_ROWS)
    with pytest.raises(generate.DatasheetError):
        generate.rejection_by_frequency(texts[:1], rejection_values(FIRST, SECOND), REJECTION_ROWS)


def test_rejection_needs_every_frequency():
    text = rejection_log(*FIRST).replace("psrr_60e3", "psrr_61e3")
    with pytest.raises(generate.DatasheetError):
        generate.rejection_by_frequency([text], rejection_values(FIRST), REJECTION_ROWS)
    text = rejection_log(*FIRST).replace("cmrr_input_300e3", "cmrr_input_30e3")
    with pytest.raises(generate.DatasheetError):
        generate.rejection_by_frequency([text], rejection_values(FIRST), REJECTION_ROWS)
    with pytest.raises(generate.DatasheetError):
        generate.rejection_by_frequency([], {}, REJECTION_ROWS)


def im3_log(im3, iip3_mvpk):
    return (f"tone_mvpk = 99.69\nproduct_uvpk = 43.8\nim3_oob_dbc = {im3}\n"
            f"iip3_mvpk = {iip3_mvpk}\niip3_dbv = {20 * np.log10(iip3_mvpk / 1000)}\n")


def test_intermodulation_by_corner():
    texts = {corner: im3_log(-67.1 + index, 4755.0 - 100 * index)
             for index, corner in enumerate(generate.CORNERS)}
    values = {"im3_oob": [(corner, -67.1 + index, "dBc") for index, corner in enumerate(generate.CORNERS)]}
    lines = generate.intermodulation(texts, values)
    assert [line[0] for line in lines] == list(generate.CORNERS)
    corner, im3, iip3_mvpk, iip3_dbv = lines[0]
    assert (corner, im3, iip3_mvpk) == ("tt", -67.1, 4755.0)
    assert iip3_dbv == pytest.approx(13.54, abs=0.01)

    values["im3_oob"][1] = ("ss_cold", -60.0, "dBc")
    with pytest.raises(generate.DatasheetError):
        generate.intermodulation(texts, values)


def test_intermodulation_needs_every_corner_and_figure():
    texts = {corner: im3_log(-67.1, 4755.0) for corner in generate.CORNERS}
    values = {"im3_oob": [(corner, -67.1, "dBc") for corner in generate.CORNERS]}
    texts["ff_hot"] = texts["ff_hot"].replace("iip3_mvpk", "iip3")
    with pytest.raises(generate.DatasheetError):
        generate.intermodulation(texts, values)
    del texts["ff_hot"]
    with pytest.raises(generate.DatasheetError):
        generate.intermodulation(texts, values)


def test_every_row_of_the_configuration_is_in_the_table():
    rows, corners = generate.read_config(generate.ROOT / "signoff" / "cleqf.toml")
    named = {entry.row for entry in generate.TABLE} | {entry.stretch for entry in generate.TABLE if entry.stretch}
    named |= {row for entry in generate.TABLE for row in entry.joined}
    assert set(rows) == named | set(generate.MERGED)
    assert [corner["name"] for corner in corners] == list(generate.CORNERS)
