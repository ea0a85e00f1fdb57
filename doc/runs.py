# ------------------------------------------------------------------------------
# runs.py  readers of run folders for the datasheet
# ------------------------------------------------------------------------------
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")
REFERENCE_CHARGE_FC = 10.0


class RunError(Exception):
    """A run record from which no plot or table can be made."""


def named(error, path):
    """A RunError from a measure error, with the file named once."""
    text = str(error)
    return RunError(text if str(path) in text else f"{path}: {text}")


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def parse_where(where, path="values.csv"):
    """Corner and point of a where field: 'tt cdet=0.5p gain_code=1', 'tt sample 3'
    or, for a row over samples, 'tt, sigma of 10 samples'."""
    where, _, statistic = where.partition(", ")
    words = where.split()
    if not words or "=" in words[0]:
        raise RunError(f"{path}: no corner in where field '{where}'")
    corner, point, index = words[0], {}, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            point["sample"] = words[index + 1]
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise RunError(f"{path}: unreadable where field '{where}'")
        point[name] = value
        index += 1
    if statistic:
        point["statistic"] = statistic
    return corner, point


def read_values(path):
    """Rows of a values.csv as dicts with the corner, point and value parsed."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != VALUE_COLUMNS:
            raise RunError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
        values = []
        for line in reader:
            if not line:
                continue
            if len(line) != len(VALUE_COLUMNS):
                raise RunError(f"{path}, line {reader.line_num}: {len(line)} fields, expected {len(VALUE_COLUMNS)}")
            entry = dict(zip(VALUE_COLUMNS, line))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise RunError(f"{path}, line {reader.line_num}: value '{entry['value']}' is not a number") from None
            if not math.isfinite(entry["value"]):
                raise RunError(f"{path}, line {reader.line_num}: value is not finite")
            if not entry["row"]:
                raise RunError(f"{path}, line {reader.line_num}: no row name")
            entry["corner"], entry["point"] = parse_where(entry["where"], f"{path}, line {reader.line_num}")
            values.append(entry)
    return values


def netlist_sources(out):
    """Each cell of a run as 'extracted' or 'schematic', from the netlists that
    signoff kept for it: CELL.spice for an extracted layout, CELL.schematic.spice
    for a schematic."""
    folder = Path(out, "netlists")
    if not folder.is_dir():
        raise RunError(f"{folder}: no netlists folder")
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            cells[name.removesuffix(".schematic")] = "schematic"
        else:
            cells[name] = "extracted"
    if not cells:
        raise RunError(f"{folder}: no netlist")
    return cells


def netlist_words(cells):
    """A sentence part naming the cells simulated as extracted layouts and as schematics."""
    parts = []
    words = {"extracted": ("extracted from its layout", "extracted from their layouts"),
             "schematic": ("as a schematic", "as schematics")}
    for kind, (one, several) in words.items():
        names = [cell for cell, found in sorted(cells.items()) if found == kind]
        if names:
            listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
            parts.append(f"{listed} {several if len(names) > 1 else one}")
    return " and ".join(parts)


def source_label(cells):
    """Short source of a run's figures for a table: extracted, schematic or mixed."""
    kinds = set(cells.values())
    return kinds.pop() if len(kinds) == 1 else "extracted and schematic"


# ------------------------------------------------------------------------------
# Run folders and waveforms
# ------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


def spice_number(text):
    """A SPICE number with its scale suffix, such as 1.8p or 1.0."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise RunError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def same_point(found, wanted):
    """Whether two points name the same parameter values, compared as numbers."""
    if set(found) != set(wanted):
        return False
    try:
        return all(math.isclose(spice_number(found[key]), spice_number(str(wanted[key])), rel_tol=1e-9)
                   for key in wanted)
    except RunError:
        return False


def run_folder(out, bench, corner, point):
    """Run folder of one bench run at a corner and point such as {'cdet': '1.8p', 'gain_code': 1}.

    signoff names the folder after the where field, and writes a parameter as
    it parsed it (gain_code 1 becomes 1.0), so the values are matched as numbers.
    """
    folder = Path(out, "spec", bench)
    pattern = re.compile("^" + re.escape(corner) + "".join(f"_{re.escape(key)}_(.+?)" for key in point) + "$")
    for candidate in sorted(folder.glob(f"{corner}_*")) if point else [folder / corner]:
        match = pattern.match(candidate.name)
        if candidate.is_dir() and match and same_point(dict(zip(point, match.groups())), point):
            return candidate
    where = " ".join([corner] + [f"{key}={value}" for key, value in point.items()])
    raise RunError(f"{folder}: no run folder for {where}")


def pulse_trace(folder, stem="pulse"):
    """Time from the sensor start (ns) and change from the baseline (mV) of a single-pulse run."""
    try:
        time, value = measure.waveform(folder, stem)
        base, _, _ = measure.pulse(time, value, measure.PULSE_START, measure.QUIET, measure.NEGATIVE)
    except measure.MeasureError as error:
        raise named(error, Path(folder, stem + ".dat")) from None
    return (time - measure.PULSE_START) * 1e9, (value - base) * 1e3


def pulse_charge_fc(folder):
    try:
        return measure.read_number(folder, "pulse_charge", "qin") * 1e15
    except measure.MeasureError as error:
        raise named(error, Path(folder, "pulse_charge.dat")) from None


def line_deviation_pct(charges, peaks, source="peaks"):
    """Signed deviation of each peak from a least-squares line with offset, relative to the line."""
    try:
        return measure.line_deviation_pct(charges, peaks)
    except measure.MeasureError as error:
        raise named(error, source) from None


def linearity_points(folder, count=4):
    """Charges (fC) and peaks (mV) of the linearity bench's runs."""
    charges, peaks = [], []
    try:
        for index in range(count):
            charges.append(measure.read_number(folder, f"linearity_charge{index}", "qin") * 1e15)
            peaks.append(measure.single_pulse(folder, f"linearity{index}")[3] * 1e3)
    except measure.MeasureError as error:
        raise named(error, folder) from None
    return np.array(charges), np.array(peaks)


# ------------------------------------------------------------------------------
# Model run folders
# ------------------------------------------------------------------------------

MODEL_PULSES = ("time_ns", "out0_mv", "out1_mv", "out2_mv")
MODEL_SWEEP = ("charge_fc", "peak_mv", "crossing_ps")
MODEL_EVENTS = ("charge_fc", "clean_ps", "noisy_ps")
SMALLEST_EVENT_SET = 1000


def read_columns(path, names):
    """Columns of a whitespace table whose header must be exactly `names`."""
    try:
        return measure.named_columns(path, names)
    except measure.MeasureError as error:
        raise RunError(str(error)) from None


def read_model_pulses(folder):
    """Time (ns) and the three pulses (mV) at 0.5, 1.8 and 3.8 pF."""
    path = Path(folder, "model_pulses.dat")
    time, *pulses = read_columns(path, MODEL_PULSES)
    if np.any(np.diff(time) <= 0):
        raise RunError(f"{path}: time does not rise")
    return time, pulses


def read_model_sweep(folder):
    path = Path(folder, "model_sweep.dat")
    charge, peak, crossing = read_columns(path, MODEL_SWEEP)
    if np.any(np.diff(charge) <= 0):
        raise RunError(f"{path}: charge does not rise")
    if np.any(peak <= 0):
        raise RunError(f"{path}: a peak is not positive")
    if not charge[0] <= REFERENCE_CHARGE_FC <= charge[-1]:
        raise RunError(f"{path}: the sweep does not reach {REFERENCE_CHARGE_FC:g} fC")
    return charge, peak, crossing


def read_model_events(folder):
    path = Path(folder, "model_events.dat")
    charge, clean, noisy = read_columns(path, MODEL_EVENTS)
    if len(charge) < SMALLEST_EVENT_SET:
        raise RunError(f"{path}: {len(charge)} events, fewer than {SMALLEST_EVENT_SET}")
    return charge, clean, noisy


def read_printed(folder, names, log="command.log"):
    """Figures that a bench printed as `name = value`: a command bench into
    command.log, a deck's post script into post.log."""
    path = Path(folder, log)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    try:
        printed = measure.parse_figures(path.read_text(), path)
    except measure.MeasureError as error:
        raise RunError(str(error)) from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return printed


def time_walk_ps(charge, crossing):
    """Noise-free crossing time relative to its value at 10 fC."""
    return crossing - np.interp(REFERENCE_CHARGE_FC, charge, crossing)


def jitter_bins(charge, clean, noisy, count=10):
    """Mean charge and jitter in bins of equal event count.

    The jitter of a bin is the standard deviation of the noise's shift of each
    crossing about its mean, as in the model bench's cfd_jitter_ps.
    """
    order = np.argsort(charge)
    centres, jitter = [], []
    for chunk in np.array_split(order, count):
        if len(chunk) < 2:
            raise RunError(f"{len(charge)} events are too few for {count} charge bins")
        centres.append(float(np.mean(charge[chunk])))
        jitter.append(float(np.std(noisy[chunk] - clean[chunk])))
    return np.array(centres), np.array(jitter)


# ------------------------------------------------------------------------------
# Worst of a row
# ------------------------------------------------------------------------------

def worst(numbers, spec):
    """Worst value against a row's limit: the lowest under a min, the highest under a max.

    A row with both limits takes the value with the least margin to either.
    """
    numbers = list(numbers)
    if not numbers:
        raise RunError(f"row {spec.get('name', '?')}: no value")
    if "min" in spec and "max" in spec:
        return min(numbers, key=lambda value: min(value - spec["min"], spec["max"] - value))
    if "min" in spec:
        return min(numbers)
    if "max" in spec:
        return max(numbers)
    raise RunError(f"row {spec.get('name', '?')}: no limit")


# ------------------------------------------------------------------------------
# Gain map
# ------------------------------------------------------------------------------

def read_gain_map(out, corners, cdets, codes):
    """Charge gain (mV/fC) of every corner, detector capacitance and code of a gain map run."""
    path = Path(out, "spec", "values.csv")
    entries = [entry for entry in read_values(path) if entry["row"] == "charge_gain"]
    gains = {}
    for corner in corners:
        for cdet in cdets:
            for code in codes:
                point = {"cdet": cdet, "gain_code": code}
                found = [entry["value"] for entry in entries
                         if entry["corner"] == corner and same_point(entry["point"], point)]
                if len(found) != 1:
                    words = "no value" if not found else f"{len(found)} values"
                    raise RunError(f"{path}: {words} of charge_gain at {corner} cdet={cdet} gain_code={code}")
                gains[corner, cdet, code] = found[0]
    return gains


def check_gain_map(out, corners, cdets, codes):
    """Every run folder of a gain map with its 10 fC pulse, and every gain in values.csv."""
    read_gain_map(out, corners, cdets, codes)
    count = 0
    for corner in corners:
        for cdet in cdets:
            for code in codes:
                folder = run_folder(out, "pulse", corner, {"cdet": cdet, "gain_code": code})
                pulse_trace(folder)
                charge = pulse_charge_fc(folder)
                if not math.isclose(charge, REFERENCE_CHARGE_FC, rel_tol=1e-6):
                    raise RunError(f"{folder}: the pulse carries {charge:g} fC, not {REFERENCE_CHARGE_FC:g} fC")
                count += 1
    return count


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write_all(jobs, output, program):
    """Run every (file name, writer) job into `output`; 1 if any failed.

    Every job is tried, so that one missing run names all that is missing.
    """
    failed = 0
    for name, write in jobs:
        try:
            write(Path(output, name))
            print(f"{program}: wrote {Path(output, name)}")
        except RunError as error:
            print(f"{program}: {name} not written: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
