#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characteristics.py  datasheet tables from sign-off and gain map runs
# ------------------------------------------------------------------------------
import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import runs  # noqa: E402
from crossings_datasheet import table  # noqa: E402

ROOT = runs.ROOT
TYPICAL = "tt"

CONFIGURATIONS = (
    ("channel", "signoff/caspar_tia.toml", "signoff/caspar_tia.limits.toml"),
    ("core", "signoff/caspar_tia_core.toml", "signoff/caspar_tia_core.limits.toml"),
)

# parameter and condition of each locked row, before the points that its `at` sets
ROWS = {
    "charge_gain":          ("Charge gain", "10 fC, 1.8 pF"),
    "charge_gain_mismatch": ("Charge gain with mismatch", "10 fC, 1.8 pF"),
    "peak_change":          ("Peak change", "10 fC, 0.5 to 3.8 pF"),
    "rise_time":            ("Rise time, 10-90%", "10 fC"),
    "jitter":               ("Jitter (estimate)", "10 fC, 1.8 pF, noise 1 MHz to 5 GHz"),
    "jitter_stretch":       ("Jitter, stretch goal", "10 fC, 1.8 pF, noise 1 MHz to 5 GHz"),
    "linearity":            ("Linearity error", "3, 10, 20 and 40 fC, 1.8 pF"),
    "linearity_sweep":      ("Linearity error, full sweep", "3 to 40 fC, 1.8 pF"),
    "overshoot":            ("Overshoot after the pulse", "10 fC"),
    "power":                ("Supply power", "no pulse"),
    "function_typical":     ("Pulse train repeat error", "10, 3, 40, 10 fC, 25 ns apart, 1.8 pF"),
    "function":             ("Pulse train repeat error", "10, 3, 40, 10 fC, 25 ns apart, 1.8 pF"),
    "stability":            ("Phase margin", "loop broken at the gate"),
    "startup":              ("Start-up settling", "1 us supply ramp, 1 mV band"),
    "model_agreement":      ("Model peak error", "10 fC at 0.5, 1.8 and 3.8 pF"),
}

AT_WORDS = {"cdet": ("pF", 1e12), "qin": ("fC", 1e15), "gain_code": ("code", None)}

GAIN_CODES = (
    (1, "001", "5 kohm", 5.0),
    (2, "010", "15 kohm", 15.0),
    (4, "100", "30 kohm", 30.0),
    (7, "111", "all three", 1 / (1 / 5.0 + 1 / 15.0 + 1 / 30.0)),
)
GAIN_CDET = "1.8p"

# printed figures of the model bench: label, unit, name
MODEL_AGREEMENT = (
    ("Transistor peak, 0.5 pF", "mV", "reference_peak0_mv"),
    ("Model peak, 0.5 pF", "mV", "model_peak0_mv"),
    ("Transistor peak, 1.8 pF", "mV", "reference_peak1_mv"),
    ("Model peak, 1.8 pF", "mV", "model_peak1_mv"),
    ("Transistor peak, 3.8 pF", "mV", "reference_peak2_mv"),
    ("Model peak, 3.8 pF", "mV", "model_peak2_mv"),
    ("Largest peak error", "%", "peak_error_pct"),
    ("Largest 30% crossing difference", "ps", "crossing_error_ps"),
    ("Largest 10-90% rise difference", "%", "rise_error_pct"),
    ("Linearity error, 3 to 40 fC", "%", "linearity_pct"),
    ("Time walk, 30% CFD", "ps", "walk_ps"),
    ("Jitter, 30% CFD", "ps rms", "cfd_jitter_ps"),
    ("Events of the charge set", "", "events"),
)
MODEL_PARAMETERS = (
    ("Transimpedance at DC", "ohm", "rf_ohm"),
    ("Loop pole pair at 1.8 pF, f0", "MHz", "loop_f0_mhz"),
    ("Loop pole pair at 1.8 pF, Q", "", "loop_q"),
    ("Loop fit, largest misfit", "%", "loop_misfit_pct"),
    ("Follower gain", "V/V", "follower_gain"),
    ("Follower pole", "MHz", "follower_pole_mhz"),
    ("Follower curvature", "1/V", "follower_curvature_per_v"),
    ("Follower curvature, largest misfit", "%", "follower_curvature_misfit_pct"),
    ("Follower fit, largest misfit", "%", "follower_misfit_pct"),
    ("Gain stage gain", "V/V", "gain_stage_gain"),
    ("Gain stage pole", "MHz", "gain_stage_pole_mhz"),
    ("Gain stage curvature", "1/V", "gain_stage_curvature_per_v"),
    ("Gain stage curvature, largest misfit", "%", "gain_stage_curvature_misfit_pct"),
    ("Gain stage fit, largest misfit", "%", "gain_stage_misfit_pct"),
    ("Gain stage input swing at 40 fC", "mV", "gate_swing_40fc_mv"),
    ("Output noise, 1 MHz to 5 GHz", "mV rms", "noise_mv"),
    ("Noise source corner", "MHz", "noise_corner_mhz"),
)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_limits(path):
    """Corners and rows of a locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise runs.RunError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise runs.RunError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    specs = data.get("spec", [])
    if not corners or not specs:
        raise runs.RunError(f"{path}: no corners or no rows")
    return data.get("kind", ""), corners, specs


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def at_text(at):
    """The points that a row's `at` sets, in words: '0.5 and 3.8 pF, codes 1 and 4'."""
    parts = []
    for name, values in at.items():
        values = values if isinstance(values, list) else [values]
        unit, scale = AT_WORDS.get(name, (name, None))
        if scale is None:
            words = [f"{value:g}" if isinstance(value, (int, float)) else str(value) for value in values]
            parts.append(f"{unit}{'s' if len(words) > 1 else ''} {join_words(words)}")
        else:
            words = [f"{runs.spice_number(str(value)) * scale:g}" for value in values]
            parts.append(f"{join_words(words)} {unit}")
    return ", ".join(parts)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def number(value):
    """Three significant digits, trailing zeros kept."""
    text = f"{value:#.3g}"
    if "e" in text:
        return f"{value:.3g}"
    return text.rstrip(".")


def summarize(spec, entries, corners, path):
    """Least, typical and greatest value of a row, with the number of points at the typical corner.

    The typical value is the worst of the row's points at tt. Only the row's own
    corners count, since a signoff sim run with --corner measures every row at
    every corner given.
    """
    judged = spec.get("corners", corners)
    unknown = sorted({entry["corner"] for entry in entries} - set(corners))
    if unknown:
        raise runs.RunError(f"{path}: row {spec['name']} has values at {', '.join(unknown)}, which are not corners of its limits")
    entries = [entry for entry in entries if entry["corner"] in judged]
    if not entries:
        return None
    numbers = [entry["value"] for entry in entries]
    typical = [entry["value"] for entry in entries if entry["corner"] == TYPICAL]
    return {
        "least": min(numbers),
        "typical": runs.worst(typical, spec) if typical else None,
        "greatest": max(numbers),
        "typical_points": len(typical),
        "corners": [corner for corner in judged if any(entry["corner"] == corner for entry in entries)],
        "netlists": sorted({entry["netlist"] for entry in entries}),
    }


def condition_text(spec, summary, corners):
    base = ROWS.get(spec["name"], (spec["name"], spec.get("about", "")))[1]
    parts = [part for part in (base, at_text(spec.get("at", {}))) if part]
    if set(spec.get("corners", corners)) != set(corners):
        parts.append(f"{join_words(spec['corners'])} only")
    if summary and summary["typical_points"] > 1:
        worst = "lowest" if "min" in spec else "highest"
        what = "samples" if spec.get("samples") else "points"
        parts.append(f"Typ is the {worst} of {summary['typical_points']} {what}")
    return ", ".join(parts)


def source_text(spec, kind, summary, run_source):
    """Where a row's figures come from: model, extracted, schematic or both."""
    if spec["figure"].startswith("model."):
        return "model"
    if kind == "models":
        return run_source
    netlists = summary["netlists"] if summary else ["layout"]
    return " and ".join("extracted" if netlist == "layout" else netlist for netlist in netlists)


def characteristic_lines(limits_path, run):
    """Table lines of one configuration, the rows not measured and the rows outside the limits."""
    kind, corners, specs = load_limits(ROOT / limits_path)
    values_path = Path(run, "spec", "values.csv")
    values = runs.read_values(values_path)
    run_source = runs.source_label(runs.netlist_sources(run)) if kind == "models" else None

    lines, missing = [], []
    for spec in specs:
        summary = summarize(spec, [entry for entry in values if entry["row"] == spec["name"]], corners, values_path)
        parameter = ROWS.get(spec["name"], (spec["name"],))[0]
        source = source_text(spec, kind, summary, run_source)
        if summary is None:
            missing.append(spec["name"])
            cells = ["-", "not measured", "-"]
        else:
            cells = [number(summary["least"]),
                     "-" if summary["typical"] is None else number(summary["typical"]),
                     number(summary["greatest"])]
        lines.append([parameter, condition_text(spec, summary, corners), *cells, spec.get("unit", ""), limit_text(spec), source])
    extra = sorted({entry["row"] for entry in values} - {spec["name"] for spec in specs})
    return lines, missing, extra


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def paragraph(text):
    return textwrap.fill(text, 80, break_long_words=False, break_on_hyphens=False)


def banner(name, description, command, sources):
    lines = [".. " + "-" * 78, f".. {name}  {description}", ".. " + "-" * 78,
             f".. Generated by {command} through `make plots`, from"]
    lines += [f"..   {source}" for source in sources]
    lines += [".. Do not edit by hand.", ""]
    return lines


HEADER = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source"]


def write_characteristics(channel_run, core_run, output):
    runs_by_name = {"channel": channel_run, "core": core_run}
    sources = [str(Path(runs_by_name[name], "spec", "values.csv")) for name, _, _ in CONFIGURATIONS]
    out = banner("characteristics.rst", "electrical characteristics table",
                 "doc/characteristics.py", sources)

    introductions = {
        "channel": "The rows of the channel configuration ({config}) are listed below. Their values come "
                   "from {values}, where {blocks}, and the model rows from the model bench.",
        "core": "The rows that the specification asks on the extracted layout ({config}) are listed below, "
                "from {values}.",
    }
    not_measured = []
    for name, config, limits in CONFIGURATIONS:
        values = Path(runs_by_name[name], "spec", "values.csv")
        lines, missing, extra = characteristic_lines(limits, runs_by_name[name])
        blocks = None
        if "{blocks}" in introductions[name]:
            blocks = runs.netlist_words(runs.netlist_sources(runs_by_name[name])) + " are simulated"
        out.append(paragraph(introductions[name].format(config=config, values=values, blocks=blocks)))
        out.append("")
        out.append(table(HEADER, lines))
        out.append("")
        not_measured += [f"{Path(config).stem}:{row}" for row in missing]
        if extra:
            out.append(paragraph(f"The run also holds values of {join_words(extra)}, which are not rows of "
                                 f"{limits} and are left out of this table."))
            out.append("")

    out.append(paragraph(
        "Every figure is on gain code 1 (the 5 kohm setting) unless the condition gives codes. Min and Max "
        "are taken over the sign-off corners and the row's points, and Typ is the value at tt, or the worst of "
        "the row's points there where the condition says so."))
    out.append("")
    if not_measured:
        out.append(paragraph(f"These runs hold no value of {join_words(not_measured)}."))
    else:
        out.append("These runs hold a value of every row.")
    out.append("")
    Path(output).write_text("\n".join(out))
    return not_measured


def write_gain_codes(gain_map, output):
    corners = list(runs.MODEL_CORNERS)
    codes = [code for code, _, _, _ in GAIN_CODES]
    gains = runs.read_gain_map(gain_map, corners, [GAIN_CDET], codes)
    source = runs.netlist_words(runs.netlist_sources(gain_map))
    out = banner("gain_codes.rst", "charge gain of each gain code",
                 "doc/characteristics.py", [str(Path(gain_map, "spec", "values.csv"))])
    out.append(paragraph(
        f"The charge gain of each code at 10 fC on 1.8 pF is given below, from the gain map run in "
        f"{gain_map}, with {source}."))
    out.append("")
    rows = [[bits, legs, number(resistance)] + [number(gains[corner, GAIN_CDET, code]) for corner in corners]
            for code, bits, legs, resistance in GAIN_CODES]
    out.append(table(["Code (g2 g1 g0)", "Legs enabled", "Nominal Rf (kohm)"]
                     + [f"{corner} (mV/fC)" for corner in corners], rows))
    out.append("")
    Path(output).write_text("\n".join(out))


def printed_over_points(out, bench, corners, points, name):
    """One printed figure of a bench run at each corner and point, with the
    post.log files that hold it."""
    folders = {(corner, key): runs.run_folder(out, bench, corner, point)
               for corner in corners for key, point in points.items()}
    values = {key: runs.read_printed(folder, [name], "post.log")[name] for key, folder in folders.items()}
    return values, [str(Path(folder, "post.log")) for folder in folders.values()]


def sweep_charges_fc(folder):
    """Charges of a charge sweep run, from the files its deck echoes beside each pulse."""
    charges, index = [], 0
    while Path(folder, f"sweep_charge{index}.dat").is_file():
        try:
            charges.append(runs.measure.read_number(folder, f"sweep_charge{index}", "qin") * 1e15)
        except runs.measure.MeasureError as error:
            raise runs.RunError(str(error)) from None
        index += 1
    if not charges:
        raise runs.RunError(f"{folder}: no sweep_charge0.dat")
    return charges


def write_linear_ranges(code_ranges, output):
    corners = list(runs.MODEL_CORNERS)
    points = {code: {"gain_code": code} for code, _, _, _ in GAIN_CODES}
    reach, sources = printed_over_points(code_ranges, "charge_sweep", corners, points, "linear_range_fc")
    first = runs.run_folder(code_ranges, "charge_sweep", corners[0], points[GAIN_CODES[0][0]])
    charges = join_words([f"{charge:g}" for charge in sweep_charges_fc(first)])
    out = banner("linear_ranges.rst", "linear charge range of each gain code", "doc/characteristics.py", sources)
    out.append(paragraph(
        f"The linear charge range of each code on 1.8 pF is given below, from the charge sweep run in "
        f"{code_ranges}, with {runs.netlist_words(runs.netlist_sources(code_ranges))}. It is the largest charge "
        f"up to which the peaks from 3 fC lie within {runs.measure.LINEAR_BOUND_PCT:g}% of their least-squares "
        f"line, with the sweep at {charges} fC."))
    out.append("")
    rows = [[bits, legs] + [number(reach[corner, code]) for corner in corners]
            for code, bits, legs, _ in GAIN_CODES]
    out.append(table(["Code (g2 g1 g0)", "Legs enabled"] + [f"{corner} (fC)" for corner in corners], rows))
    out.append("")
    Path(output).write_text("\n".join(out))


def write_package_crosstalk(package_sweep, inductances, output):
    corners = list(runs.MODEL_CORNERS)
    points = {inductance: {"bond_inductance": inductance} for inductance in inductances}
    crosstalk, sources = printed_over_points(package_sweep, "package_pair", corners, points, "crosstalk_pct")
    out = banner("package_crosstalk.rst", "crosstalk against bond-wire inductance", "doc/characteristics.py",
                 sources)
    out.append(paragraph(
        f"The crosstalk between two channels on one pair of bond wires is given below against the inductance "
        f"of each wire, from the package run in {package_sweep}, with "
        f"{runs.netlist_words(runs.netlist_sources(package_sweep))}. It is the largest excursion of the quiet "
        f"channel's out against the peak of 40 fC on 1.8 pF in the other, with 0.2 ohm in each wire."))
    out.append("")
    rows = [[number(runs.spice_number(inductance) * 1e9)] + [number(crosstalk[corner, inductance]) for corner in corners]
            for inductance in inductances]
    out.append(table(["Bond wire (nH)"] + [f"{corner} (%)" for corner in corners], rows))
    out.append("")
    Path(output).write_text("\n".join(out))


def whole_or_number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else number(value)


def write_model_figures(channel_run, output):
    corners = list(runs.MODEL_CORNERS)
    folders = [Path(channel_run, "spec", "model", corner) for corner in corners]
    names = [name for _, _, name in MODEL_AGREEMENT + MODEL_PARAMETERS]
    printed = [runs.read_printed(folder, names) for folder in folders]
    out = banner("model_figures.rst", "figures of the behavioural model",
                 "doc/characteristics.py", [str(Path(folder, "command.log")) for folder in folders])
    header = ["Figure", "Unit"] + corners
    for introduction, rows in (
            (f"The model's agreement with the transistors and its timing run are given below, from the model "
             f"bench of the run in {channel_run}, with "
             f"{runs.netlist_words(runs.netlist_sources(channel_run))}.", MODEL_AGREEMENT),
            ("The parameters that the same runs fitted from the block runs are given below.", MODEL_PARAMETERS)):
        out.append(paragraph(introduction))
        out.append("")
        out.append(table(header, [[label, unit] + [whole_or_number(figures[name]) for figures in printed]
                                  for label, unit, name in rows]))
        out.append("")
    Path(output).write_text("\n".join(out))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from recorded runs.")
    parser.add_argument("--channel-run", default="build/signoff/caspar_tia")
    parser.add_argument("--core-run", default="build/signoff/caspar_tia_core")
    parser.add_argument("--gain-map", default="build/gain_map")
    parser.add_argument("--code-ranges", default="build/code_ranges")
    parser.add_argument("--package-sweep", default="build/package_sweep")
    parser.add_argument("--bond-inductances", default="0.5n,1n,2n,3n",
                        help="the inductances of the package sweep, as its run set them")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)

    def characteristics(path):
        for row in write_characteristics(arguments.channel_run, arguments.core_run, path):
            print(f"characteristics: not measured: {row}")

    jobs = (
        ("characteristics.rst", characteristics),
        ("model_figures.rst", lambda path: write_model_figures(arguments.channel_run, path)),
        ("gain_codes.rst", lambda path: write_gain_codes(arguments.gain_map, path)),
        ("linear_ranges.rst", lambda path: write_linear_ranges(arguments.code_ranges, path)),
        ("package_crosstalk.rst", lambda path: write_package_crosstalk(arguments.package_sweep,
                                                                         arguments.bond_inductances.split(","), path)),
    )
    return runs.write_all(jobs, output, "characteristics")


if __name__ == "__main__":
    sys.exit(main())
