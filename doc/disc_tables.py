# ------------------------------------------------------------------------------
# disc_tables.py  discriminator tables for the datasheet
# ------------------------------------------------------------------------------
"""Writes the discriminator's datasheet tables from recorded runs.

Usage: python3 doc/disc_tables.py --disc-run build/disc --model-run build/disc_model
       --threshold-codes build/threshold_codes --output doc
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import runs
from characteristics import banner, limit_text, number

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIG = "signoff/caspar_tia.toml"
COMMAND = "doc/disc_tables.py"
CODES = range(16)
HIT_CHARGES = (3, 10, 20, 40)
RATE_THRESHOLDS_FC = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0)

# parameter and condition of each discriminator row
ROWS = {
    "disc_jitter":               ("Leading-edge jitter (estimate)", "10 fC, 1.8 pF, code 4"),
    "disc_jitter_stretch":       ("Leading-edge jitter, stretch goal", "10 fC, 1.8 pF, code 4"),
    "threshold_spread":          ("Threshold spread, sigma", "30 mismatch samples, code 4"),
    "min_threshold":             ("Lowest threshold at 100 Hz of noise hits", "Rice's estimate"),
    "tot_rising":                ("Smallest ToT ratio of neighbouring charges", "3, 10, 20, 40 fC, 1.8 pF"),
    "single_hit":                ("Wrong hit counts", "3 and 40 fC, and 0 fC"),
    "disc_input_cap":            ("Input capacitance at out", "300 MHz"),
    "disc_power":                ("Supply power with the bias leg", "no pulse"),
    "package_single_hit":        ("Wrong hit counts in the package", "3, 40, 200 fC and 0 fC, 1 nH"),
    "walk_corrected":            ("Walk after the ToT correction (model)", "Landau set, 1.8 pF, rms"),
    "walk_transistor_corrected": ("Model correction on transistor hits", "3, 10, 20, 40 fC, 1.8 pF"),
}


def config_rows(path=CONFIG):
    data = tomllib.loads(Path(path).read_text())
    return {spec["name"]: spec for spec in data.get("spec", [])}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def figure_text(value):
    """Whole numbers from 100 up, else three significant digits."""
    return f"{value:.0f}" if abs(value) >= 100 else number(value)


def printed(out, bench, corner, point=None, log="post.log"):
    folder = runs.run_folder(out, bench, corner, point or {})
    return runs.read_printed(folder, [], log)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

MODEL_ROWS = ("walk_corrected", "walk_transistor_corrected")


def write_rows(disc_run, model_run, output):
    """The discriminator's rows at each corner, from the runs' values.csv:
    the model's rows from the model run, the others from the bench run."""
    path = Path(disc_run, "spec", "values.csv")
    model_path = Path(model_run, "spec", "values.csv")
    values = [entry for entry in runs.read_values(path) if entry["row"] not in MODEL_ROWS]
    values += [entry for entry in runs.read_values(model_path) if entry["row"] in MODEL_ROWS]
    specs = config_rows()
    lines = banner("disc_rows.rst", "discriminator rows at each corner", COMMAND, [path, model_path])
    rows, missing = [], []
    for name, (label, condition) in ROWS.items():
        spec = specs.get(name)
        if spec is None:
            raise runs.RunError(f"{CONFIG}: no row {name}")
        cells = []
        for corner in CORNERS:
            found = [entry for entry in values if entry["row"] == name and entry["corner"] == corner]
            if found:
                value = found[0]["value"]
                cells.append(f"{value:.0f}" if value == int(value) else f"{value:.4g}")
            elif corner in spec.get("corners", CORNERS):
                missing.append(f"{name} at {corner}")
                cells.append("not run")
            else:
                cells.append("")
        limit = limit_text(spec)
        if len(spec.get("corners", CORNERS)) == 1:
            limit += f" at {spec['corners'][0]}"
        rows.append([label, condition] + cells + [spec.get("unit", ""), limit])
    if missing:
        raise runs.RunError(f"{path} and {model_path}: no value for {', '.join(missing)}")
    lines += table(["Parameter", "Condition", "tt", "ss_cold", "ff_hot", "Unit", "Limit"], rows)
    lines.append(f"The bench run simulates {runs.netlist_words(runs.netlist_sources(disc_run))}.")
    Path(output).write_text("\n".join(lines) + "\n")


def write_threshold_codes(codes_run, output):
    """Threshold in mV and fC against the threshold code at each corner."""
    lines = banner("threshold_codes.rst", "threshold against the threshold code", COMMAND,
                   [Path(codes_run, "spec", "disc_threshold")])
    rows = []
    for code in CODES:
        millivolts, charges = [], []
        for corner in CORNERS:
            figures = printed(codes_run, "disc_threshold", corner, {"threshold_code": code})
            millivolts.append(number(figures["threshold_mv"]))
            charges.append(number(figures["threshold_fc"]))
        rows.append([f"{code:2d}", f"{(code + 1) * 2.5:g}"] + millivolts + charges)
    header = ["Code", "Nominal mV"] + [f"{corner} mV" for corner in CORNERS] + [f"{corner} fC" for corner in CORNERS]
    lines += table(header, rows)
    Path(output).write_text("\n".join(lines) + "\n")


def write_hit_timing(disc_run, output):
    """Leading edge after the sensor's start and ToT against charge."""
    lines = banner("hit_timing.rst", "hit timing and ToT against charge", COMMAND,
                   [Path(disc_run, "spec", "disc_hits")])
    figures = {corner: printed(disc_run, "disc_hits", corner) for corner in CORNERS}
    rows = []
    for charge in HIT_CHARGES:
        row = [f"{charge}"]
        for name in (f"leading_{charge}fc_ns", f"tot_{charge}fc_ns"):
            for corner in CORNERS:
                if name not in figures[corner]:
                    raise runs.RunError(f"{disc_run}: disc_hits at {corner} printed no {name}")
                row.append(number(figures[corner][name]))
        rows.append(row)
    rows.append(["3 to 40, walk"] + [number(figures[corner]["walk_raw_ps"] * 1e-3) for corner in CORNERS] + [""] * 3)
    header = (["Charge, fC"] + [f"Leading {corner}, ns" for corner in CORNERS]
              + [f"ToT {corner}, ns" for corner in CORNERS])
    lines += table(header, rows)
    Path(output).write_text("\n".join(lines) + "\n")


def write_noise_hits(disc_run, output):
    """Rice's estimate of the noise-hit rate against threshold."""
    lines = banner("noise_hits.rst", "noise-hit rate against threshold (estimate)", COMMAND,
                   [Path(disc_run, "spec", "disc_jitter")])
    figures = {corner: printed(disc_run, "disc_jitter", corner) for corner in CORNERS}
    rows = []
    for threshold in RATE_THRESHOLDS_FC:
        row = [f"{threshold:g}"]
        for corner in CORNERS:
            found = figures[corner]
            sigma = found["noise_mv"] / found["gain_mv_per_fc"]
            rate = found["noise_rate0_mhz"] * 1e6 * math.exp(-threshold ** 2 / (2 * sigma ** 2))
            row.append(f"{rate:.2g}")
        rows.append(row)
    rows.append(["sigma, fC"] + [number(figures[corner]["noise_mv"] / figures[corner]["gain_mv_per_fc"])
                                for corner in CORNERS])
    rows.append(["nu0, MHz"] + [number(figures[corner]["noise_rate0_mhz"]) for corner in CORNERS])
    lines += table(["Threshold, fC"] + [f"{corner}, Hz" for corner in CORNERS], rows)
    Path(output).write_text("\n".join(lines) + "\n")


# printed figures of the model bench: label, unit, name
MODEL_FIGURES = (
    ("Comparator threshold, block run", "mV", "disc_threshold_mv"),
    ("Comparator hysteresis, block run", "mV", "disc_hysteresis_mv"),
    ("Walk of the leading edge, Landau set, rms", "ps", "walk_raw_ps"),
    ("Walk after the correction, judging seed, rms", "ps", "walk_corrected_ps"),
    ("Correction offset a", "ps", "correction_offset_ps"),
    ("Correction scale b", "", "correction_scale"),
    ("Correction on the transistor hits, largest departure", "ps", "walk_transistor_corrected_ps"),
    ("Same with a quadratic in ln ToT, for comparison", "ps", "walk_transistor_corrected_log_ps"),
)


def write_disc_model(model_run, output):
    """The model's comparator, its correction and the transistor hits corrected."""
    lines = banner("disc_model.rst", "model comparator and ToT correction", COMMAND,
                   [Path(model_run, "spec", "model")])
    figures = {corner: printed(model_run, "model", corner, log="command.log") for corner in CORNERS}
    rows = []
    for label, unit, name in MODEL_FIGURES:
        for corner in CORNERS:
            if name not in figures[corner]:
                raise runs.RunError(f"{model_run}: the model printed no {name} at {corner}")
        rows.append([label, unit] + [figure_text(figures[corner][name]) for corner in CORNERS])
    for charge in HIT_CHARGES:
        for kind, text in (("transistor_leading", "Transistor leading edge"), ("transistor_tot", "Transistor ToT"),
                           ("model_tot", "Model ToT"), ("transistor_corrected", "Transistor, corrected")):
            name = f"{kind}{charge}fc_ps"
            for corner in CORNERS:
                if name not in figures[corner]:
                    raise runs.RunError(f"{model_run}: the model printed no {name} at {corner}")
            rows.append([f"{text}, {charge} fC", "ps"] + [figure_text(figures[corner][name]) for corner in CORNERS])
    lines += table(["Figure", "Unit"] + list(CORNERS), rows)
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Discriminator tables from recorded runs.")
    parser.add_argument("--disc-run", default="build/disc")
    parser.add_argument("--model-run", default="build/disc_model")
    parser.add_argument("--threshold-codes", default="build/threshold_codes")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    jobs = (
        ("disc_rows.rst", lambda path: write_rows(arguments.disc_run, arguments.model_run, path)),
        ("threshold_codes.rst", lambda path: write_threshold_codes(arguments.threshold_codes, path)),
        ("hit_timing.rst", lambda path: write_hit_timing(arguments.disc_run, path)),
        ("noise_hits.rst", lambda path: write_noise_hits(arguments.disc_run, path)),
        ("disc_model.rst", lambda path: write_disc_model(arguments.model_run, path)),
    )
    return runs.write_all(jobs, output, "disc_tables")


if __name__ == "__main__":
    sys.exit(main())
