# ------------------------------------------------------------------------------
# test_plots.py  readers of the datasheet plots and tables
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "model"))
import characteristics  # noqa: E402
import fit  # noqa: E402
import runs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

MIN_ROW = {"name": "charge_gain", "min": 6}
MAX_ROW = {"name": "overshoot", "max": 15}
CORNERS = ["tt", "ss_cold", "ff_hot"]


def entry(corner, value, **point):
    return {"row": "r", "corner": corner, "point": point, "value": value, "netlist": "schematic"}


def case_in(folder, case, name):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / name)
    return folder


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def test_values_parse_corner_and_point():
    values = runs.read_values(CASES / "values_channel.csv")
    assert len(values) == 17
    sample = [value for value in values if value["row"] == "charge_gain_mismatch"][1]
    assert sample["corner"] == "tt" and sample["point"] == {"sample": "2"}
    assert sample["value"] == pytest.approx(7.93025)
    overshoot = [value for value in values if value["row"] == "overshoot"][1]
    assert overshoot["corner"] == "tt" and overshoot["point"] == {"cdet": "3.8p", "gain_code": "1"}


def test_statistic_of_samples_is_kept_apart():
    assert runs.parse_where("ss_cold, sigma of 10 samples") == ("ss_cold", {"statistic": "sigma of 10 samples"})
    assert runs.parse_where("tt cdet=0.5p, sigma of 10 samples")[1] == {"cdet": "0.5p",
                                                                        "statistic": "sigma of 10 samples"}


def test_missing_values_fail(tmp_path):
    with pytest.raises(runs.RunError, match="values.csv: no such file"):
        runs.read_values(tmp_path / "values.csv")


def test_garbled_value_fails():
    with pytest.raises(runs.RunError, match=r"values_garbled.csv, line 3"):
        runs.read_values(CASES / "values_garbled.csv")


def test_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncharge_gain,tt,8.08\n")
    with pytest.raises(runs.RunError, match="line 2"):
        runs.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\ncharge_gain,tt,8.08,mV/fC\n")
    with pytest.raises(runs.RunError, match="header"):
        runs.read_values(path)


def test_spice_numbers_compare_with_suffix():
    assert runs.spice_number("1.8p") == pytest.approx(1.8e-12)
    assert runs.spice_number("1.0") == 1.0
    assert runs.same_point({"cdet": "1.8p", "gain_code": "1.0"}, {"cdet": "1.8p", "gain_code": 1})
    assert not runs.same_point({"cdet": "1.8p", "gain_code": "2.0"}, {"cdet": "1.8p", "gain_code": 1})


# ------------------------------------------------------------------------------
# Worst over corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("numbers", [[7.3, 8.9], [8.9, 7.3]])
def test_worst_under_a_minimum_is_lowest(numbers):
    assert runs.worst(numbers, MIN_ROW) == 7.3


@pytest.mark.parametrize("numbers", [[0.5, 4.9], [4.9, 0.5]])
def test_worst_under_a_maximum_is_highest(numbers):
    assert runs.worst(numbers, MAX_ROW) == 4.9


def test_worst_without_values_fails():
    with pytest.raises(runs.RunError):
        runs.worst([], MIN_ROW)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_over_corners_and_points(order):
    entries = [entry("tt", 0.5, cdet="0.5p"), entry("tt", 3.6, cdet="3.8p"),
               entry("ss_cold", 2.4, cdet="0.5p"), entry("ss_cold", 0.3, cdet="3.8p"),
               entry("ff_hot", 1.5, cdet="0.5p"), entry("ff_hot", 5.0, cdet="3.8p")][::order]
    summary = characteristics.summarize(MAX_ROW, entries, CORNERS, "values.csv")
    assert summary["least"] == 0.3
    assert summary["greatest"] == 5.0
    assert summary["typical"] == 3.6
    assert summary["typical_points"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_typical_of_a_minimum_row_is_lowest_at_tt(order):
    entries = [entry("tt", 8.2, sample="1"), entry("tt", 7.9, sample="2"), entry("ff_hot", 7.2, sample="1")][::order]
    summary = characteristics.summarize(MIN_ROW, entries, CORNERS, "values.csv")
    assert summary["typical"] == 7.9
    assert summary["least"] == 7.2


def test_summary_keeps_to_the_row_corners():
    row = {"name": "power", "max": 5.5, "corners": ["tt"]}
    summary = characteristics.summarize(row, [entry("tt", 5.05), entry("ff_hot", 5.41)], CORNERS, "values.csv")
    assert summary["greatest"] == 5.05


def test_summary_at_an_unknown_corner_fails():
    with pytest.raises(runs.RunError, match="ff_hot_1v7"):
        characteristics.summarize(MIN_ROW, [entry("ff_hot_1v7", 7.5)], CORNERS, "values.csv")


# ------------------------------------------------------------------------------
# Characteristics table
# ------------------------------------------------------------------------------

def channel_run(folder, core="tia_core.spice"):
    case_in(folder / "spec", "values_channel.csv", "values.csv")
    (folder / "netlists").mkdir()
    (folder / "netlists" / core).write_text("* tia_core\n")
    return folder


def test_rows_without_values_are_not_measured(tmp_path):
    lines, missing, extra = characteristics.characteristic_lines("signoff/caspar_tia.limits.toml", channel_run(tmp_path))
    assert len(lines) == 15
    assert "peak_change" in missing and "model_agreement" in missing and "charge_gain" not in missing
    assert extra == []
    by_parameter = {line[0]: line for line in lines}
    assert by_parameter["Peak change"][3] == "not measured"
    assert by_parameter["Model peak error"][-1] == "model"
    gain = by_parameter["Charge gain"]
    assert gain[2:5] == ["7.32", "8.08", "8.88"]
    assert gain[-1] == "extracted"
    overshoot = by_parameter["Overshoot after the pulse"]
    assert overshoot[2:5] == ["0.277", "3.56", "4.96"]
    assert "highest of 2 points" in overshoot[1]
    assert by_parameter["Supply power"][4] == "5.05"


def test_schematic_core_is_named(tmp_path):
    lines, _, _ = characteristics.characteristic_lines("signoff/caspar_tia.limits.toml",
                                                       channel_run(tmp_path, "tia_core.schematic.spice"))
    assert lines[0][-1] == "schematic"


def test_mixed_run_is_named_with_each_cell(tmp_path):
    folder = channel_run(tmp_path, "tia_core.spice")
    for name in ("tia_bias.spice", "tia_follower.spice", "tia_gain.schematic.spice"):
        (folder / "netlists" / name).write_text("* cell\n")
    cells = runs.netlist_sources(folder)
    assert runs.source_label(cells) == "extracted and schematic"
    assert runs.netlist_words(cells) == ("tia_bias, tia_core and tia_follower extracted from their layouts "
                                         "and tia_gain as a schematic")
    lines, _, _ = characteristics.characteristic_lines("signoff/caspar_tia.limits.toml", folder)
    assert lines[0][-1] == "extracted and schematic"


def test_run_without_netlists_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no netlists folder"):
        runs.netlist_sources(tmp_path)
    (tmp_path / "netlists").mkdir()
    with pytest.raises(runs.RunError, match="no netlist"):
        runs.netlist_sources(tmp_path)


def test_characteristics_name_the_run(tmp_path):
    channel = channel_run(tmp_path / "channel")
    core = case_in(tmp_path / "core" / "spec", "values_channel.csv", "values.csv").parent
    output = tmp_path / "characteristics.rst"
    missing = characteristics.write_characteristics(channel, core, output)
    text = output.read_text()
    assert "Generated by doc/characteristics.py" in text.splitlines()[3]
    assert str(channel / "spec" / "values.csv") in text.splitlines()[4]
    assert "caspar_tia:peak_change" in missing and "caspar_tia_core:jitter" in missing
    assert "caspar_tia_core:jitter" in " ".join(text.split())


def test_characteristics_without_values_fail(tmp_path):
    assert characteristics.main(["--channel-run", str(tmp_path / "none"), "--core-run", str(tmp_path / "none"),
                                 "--gain-map", str(tmp_path / "none"), "--output", str(tmp_path)]) == 1
    assert not (tmp_path / "characteristics.rst").exists()


# ------------------------------------------------------------------------------
# Gain map
# ------------------------------------------------------------------------------

def test_run_folder_matches_a_code_written_as_float(tmp_path):
    folder = tmp_path / "spec" / "pulse" / "ss_cold_cdet_1.8p_gain_code_1.0"
    folder.mkdir(parents=True)
    (tmp_path / "spec" / "pulse" / "ss_cold_cdet_1.8p_gain_code_7.0").mkdir()
    assert runs.run_folder(tmp_path, "pulse", "ss_cold", {"cdet": "1.8p", "gain_code": 1}) == folder
    with pytest.raises(runs.RunError, match="no run folder for ss_cold cdet=3.8p gain_code=1"):
        runs.run_folder(tmp_path, "pulse", "ss_cold", {"cdet": "3.8p", "gain_code": 1})


def test_gain_map_without_a_point_fails(tmp_path):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n"
                    "charge_gain,tt cdet=1.8p gain_code=1.0,8.08,mV/fC,schematic\n"
                    "charge_gain,tt cdet=1.8p gain_code=2.0,12.1,mV/fC,schematic\n")
    gains = runs.read_gain_map(tmp_path, ["tt"], ["1.8p"], [1, 2])
    assert gains["tt", "1.8p", 2] == pytest.approx(12.1)
    with pytest.raises(runs.RunError, match="no value of charge_gain at tt cdet=1.8p gain_code=4"):
        runs.read_gain_map(tmp_path, ["tt"], ["1.8p"], [1, 4])


def test_gain_map_without_waveform_fails(tmp_path):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\ncharge_gain,tt cdet=1.8p gain_code=1.0,8.08,mV/fC,schematic\n")
    (tmp_path / "spec" / "pulse" / "tt_cdet_1.8p_gain_code_1.0").mkdir(parents=True)
    with pytest.raises(runs.RunError, match="pulse.dat"):
        runs.check_gain_map(tmp_path, ["tt"], ["1.8p"], [1])


# ------------------------------------------------------------------------------
# Printed figures over points
# ------------------------------------------------------------------------------

def sweep_run(folder, reach):
    """Charge sweep folders whose post.log prints each code's linear range."""
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "tia_gain.spice").write_text("* tia_gain\n")
    for corner in CORNERS:
        for code, _, _, _ in characteristics.GAIN_CODES:
            run = folder / "spec" / "charge_sweep" / f"{corner}_gain_code_{code}.0"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"error_pct = 1.2\nlinear_range_fc = {reach[corner, code]}\n")
            for index, charge in enumerate((3, 5, 7.5, 10, 15, 20, 25, 30, 35, 40)):
                (run / f"sweep_charge{index}.dat").write_text(f"qin {charge}e-15\n")
    return folder


def test_linear_ranges_by_corner_and_code(tmp_path):
    reach = {(corner, code): 40 - 5 * index - code for index, corner in enumerate(CORNERS)
             for code, _, _, _ in characteristics.GAIN_CODES}
    folder = sweep_run(tmp_path / "run", reach)
    output = tmp_path / "linear_ranges.rst"
    characteristics.write_linear_ranges(folder, output)
    rows = {line.split()[0]: line.split()[-3:] for line in output.read_text().splitlines()
            if line[:3] in ("001", "010", "100", "111")}
    assert rows["100"] == ["36.0", "31.0", "26.0"]
    assert rows["001"] == ["39.0", "34.0", "29.0"]
    assert "tia_gain extracted from its layout" in " ".join(output.read_text().split())
    assert "sweep at 3, 5, 7.5, 10, 15, 20, 25, 30, 35 and 40 fC" in " ".join(output.read_text().split())


def test_linear_ranges_without_the_sweep_charges_fail(tmp_path):
    reach = {(corner, code): 40 for corner in CORNERS for code, _, _, _ in characteristics.GAIN_CODES}
    folder = sweep_run(tmp_path / "run", reach)
    for path in (folder / "spec" / "charge_sweep" / "tt_gain_code_1.0").glob("sweep_charge*.dat"):
        path.unlink()
    with pytest.raises(runs.RunError, match="sweep_charge0"):
        characteristics.write_linear_ranges(folder, tmp_path / "linear_ranges.rst")


def test_linear_ranges_without_a_figure_fail(tmp_path):
    reach = {(corner, code): 40 for corner in CORNERS for code, _, _, _ in characteristics.GAIN_CODES}
    folder = sweep_run(tmp_path / "run", reach)
    (folder / "spec" / "charge_sweep" / "ss_cold_gain_code_4.0" / "post.log").write_text("error_pct = 1.2\n")
    with pytest.raises(runs.RunError, match="no linear_range_fc"):
        characteristics.write_linear_ranges(folder, tmp_path / "linear_ranges.rst")


# ------------------------------------------------------------------------------
# Model and linearity
# ------------------------------------------------------------------------------

def test_model_sweep_and_walk():
    charge, peak, crossing = runs.read_model_sweep(CASES)
    assert charge[0] == 3 and peak[-1] == pytest.approx(323.5)
    walk = runs.time_walk_ps(charge, crossing)
    assert walk[list(charge).index(10)] == 0
    assert walk[0] == pytest.approx(703.9 - 656.9)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(runs.RunError, match="model_sweep.dat: no such file"):
        runs.read_model_sweep(tmp_path)


@pytest.mark.parametrize("case", ["model_sweep_garbled.dat", "model_sweep_renamed.dat"])
def test_damaged_model_sweep_fails(tmp_path, case):
    case_in(tmp_path, case, "model_sweep.dat")
    with pytest.raises(runs.RunError, match="model_sweep.dat"):
        runs.read_model_sweep(tmp_path)


def test_model_pulses_read():
    time, pulses = runs.read_model_pulses(CASES)
    assert len(pulses) == 3
    assert min(pulses[0]) == pytest.approx(-86.1)


def test_too_few_events_fail(tmp_path):
    case_in(tmp_path, "model_events_short.dat", "model_events.dat")
    with pytest.raises(runs.RunError, match="4 events"):
        runs.read_model_events(tmp_path)


def test_jitter_of_known_spread():
    charge = np.repeat(np.arange(1.0, 11.0), 100)
    clean = np.full(charge.size, 600.0)
    spread = np.where(np.arange(charge.size) % 2, 1.0, -1.0) * 30.0 / charge
    centres, jitter = runs.jitter_bins(charge, clean, clean + spread, count=10)
    assert centres == pytest.approx(np.arange(1.0, 11.0))
    assert jitter == pytest.approx(30.0 / np.arange(1.0, 11.0))


def test_jitter_bins_leave_out_a_mean_shift_as_cfd_jitter_does():
    charge = np.repeat(np.arange(1.0, 11.0), 100)
    clean = np.full(charge.size, 600.0)
    spread = np.where(np.arange(charge.size) % 2, 1.0, -1.0) * 30.0 / charge
    noisy = clean + 7.0 + spread
    centres, jitter = runs.jitter_bins(charge, clean, noisy, count=10)
    assert jitter == pytest.approx(30.0 / np.arange(1.0, 11.0))
    one_bin = runs.jitter_bins(charge[:100], clean[:100], noisy[:100], count=1)[1][0]
    assert one_bin == pytest.approx(fit.walk_and_jitter(clean[:100], noisy[:100])[1])


def test_line_deviation_sign_and_size():
    charges = np.array([3.0, 10.0, 20.0, 40.0])
    peaks = 8.0 * charges
    peaks[-1] *= 0.97
    deviation = runs.line_deviation_pct(charges, peaks)
    assert deviation[-1] < 0 < deviation[-2]
    assert np.max(np.abs(deviation)) == pytest.approx(runs.measure.line_error_pct(charges, peaks))


def test_printed_figures_read_by_name(tmp_path):
    Path(tmp_path, "command.log").write_text("peak_error_pct = 0.89\nwalk_ps = 1.2\n")
    assert runs.read_printed(tmp_path, ["walk_ps"])["peak_error_pct"] == pytest.approx(0.89)


def test_printed_figures_missing_or_garbled_fail(tmp_path):
    with pytest.raises(runs.RunError):
        runs.read_printed(tmp_path, ["walk_ps"])
    Path(tmp_path, "command.log").write_text("peak_error_pct = 0.89\n")
    with pytest.raises(runs.RunError):
        runs.read_printed(tmp_path, ["walk_ps"])
    Path(tmp_path, "command.log").write_text("walk_ps = fast\n")
    with pytest.raises(runs.RunError):
        runs.read_printed(tmp_path, ["walk_ps"])
