# ------------------------------------------------------------------------------
# crossings_datasheet.py  crossing-corner datasheet from a signoff sim run
# ------------------------------------------------------------------------------
"""Write doc/crossings.rst from the out folder and printed log of `make crossings`.

Row values come from spec/values.csv, every other figure from the post.log of
its run, and each row's verdict from the log's `row` lines, as signoff printed
them. A run that printed no figure is listed with the reason signoff gave.
"""

import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from runs import RunError, netlist_sources, netlist_words  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")

UNITS = (
    ("_mv_per_fc", "mV/fC"),
    ("_ma", "mA"),
    ("_mv", "mV"),
    ("_v", "V"),
    ("_ns", "ns"),
    ("_us", "us"),
    ("_ps", "ps"),
    ("_pct", "%"),
    ("_deg", "deg"),
    ("_db", "dB"),
)

BENCH_TITLES = {
    "pulse": "Pulse response",
    "cdet_sweep": "Peak against detector capacitance",
    "stability": "Loop stability",
    "disc_hits": "Discriminator hits, leading edge and ToT",
    "disc_jitter": "Discriminator jitter and noise hits",
    "disc_threshold": "Discriminator threshold",
    "package_hits": "Discriminator hits in the package",
}


class RecordError(Exception):
    """A run record from which the datasheet cannot be written."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_configuration(path, root):
    """Corners and specification rows of a configuration and its includes."""
    data = tomllib.loads(Path(root, path).read_text())
    corners, specs = [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_configuration(included, root)
        corners += more_corners
        specs += more_specs
    return corners + data.get("corner", []), specs + data.get("spec", [])


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def read_log(path, benches):
    """Printed lines of the run: (bench, where, text) for each run, and row verdicts."""
    runs, verdicts = [], {}
    for line in Path(path).read_text().splitlines():
        line = line.rstrip()
        if not line:
            continue
        row = ROW.match(line)
        if row:
            verdicts[row.group(1)] = (row.group(2), row.group(3))
            continue
        head, colon, text = line.partition(": ")
        words = head.split(" ", 1)
        if colon and words[0] in benches and len(words) == 2:
            runs.append((words[0], words[1], text))
    return runs, verdicts


def run_folder(out, bench, where):
    return Path(out, "spec", bench, where.replace(" ", "_").replace("=", "_"))


def read_figures(folder):
    """Figures that a run printed, from its post.log (or run.log without a post)."""
    for name in ("post.log", "run.log"):
        path = Path(folder, name)
        if path.is_file():
            figures = {}
            for line in path.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
            return figures
    return {}


def read_values(out):
    path = Path(out, "spec", "values.csv")
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def unit_of(figure):
    for suffix, unit in UNITS:
        if figure.endswith(suffix):
            return unit
    return ""


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def table(header, rows):
    """A simple reStructuredText table with its columns aligned."""
    rows = [[cell if cell else "-" for cell in row] for row in rows]
    widths = [max(len(str(line[index])) for line in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def condition_of(where):
    corner, _, condition = where.partition(" ")
    return corner, condition.replace(" ", ", ") or "default"


# ------------------------------------------------------------------------------
# Netlists of the run
# ------------------------------------------------------------------------------

def read_netlists(out):
    """Each cell of the run as 'extracted' or 'schematic', from the run's netlists folder."""
    try:
        return netlist_sources(out)
    except RunError as error:
        raise RecordError(str(error)) from None


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def write(arguments):
    root = Path(arguments.root)
    corners, specs = load_configuration(arguments.config, root)
    by_name = {corner["name"]: corner for corner in corners}
    crossings = arguments.corners.split(",")
    missing = [name for name in crossings if name not in by_name]
    if missing:
        raise RecordError(f"{arguments.config}: no corner {', '.join(missing)}")
    benches = arguments.benches.split()

    runs, verdicts = read_log(arguments.log, benches)
    values = read_values(arguments.out)
    netlists = read_netlists(arguments.out)
    source = "; ".join(f"{cell} {kind}" for cell, kind in sorted(netlists.items()))

    figures, failures = {}, []
    for bench, where, text in runs:
        found = read_figures(run_folder(arguments.out, bench, where))
        if found:
            figures[bench, where] = found
        else:
            failures.append((bench, where, text))
    for bench in benches:
        for corner in crossings:
            if not any(b == bench and condition_of(w)[0] == corner for b, w, _ in runs):
                failures.append((bench, corner, "no run was reported"))

    out = []
    out.append(".. " + "-" * 78)
    out.append(".. crossings.rst  channel figures at the crossing corners")
    out.append(".. " + "-" * 78)
    out.append(".. Generated by crossings/crossings_datasheet.py through `make crossings`,")
    out.append(f".. from the signoff sim run in {arguments.out}. Do not edit by hand.")
    out.append("")
    title = "Caspar-TIA figures at crossing corners"
    out += ["=" * len(title), title, "=" * len(title), ""]

    # conditions
    out.append(heading("1 Conditions", "="))
    out.append("")
    out.append(
        "The sign-off corners tt, ss_cold and ff_hot tie process, supply, temperature and "
        "passives together. The corners below cross them within the specification's supply "
        "range of 1.7 to 1.9 V and temperature range of -30 to 85 C, and set the resistors "
        "and capacitors against the transistors. Each bench of this record ran once at each "
        "crossing, with no mismatch sample.")
    out.append("")
    out.append("The crossings are defined as follows.")
    out.append("")
    out.append(table(
        ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
        [[name, by_name[name]["process"], f"{by_name[name]['vdd']:g}", f"{by_name[name]['temp']:g}",
          by_name[name].get("res", "nominal"), by_name[name].get("cap", "nominal")] for name in crossings]))
    out.append("")
    out.append(
        "The record was made by ``make crossings``, which ran the command below and then wrote this "
        "file from its output.")
    out.append("")
    out.append("::")
    out.append("")
    command = textwrap.wrap(arguments.command, 72, break_long_words=False, break_on_hyphens=False)
    out += ["    " + line + " \\" for line in command[:-1]] + ["    " + command[-1]]
    out.append("")
    out.append("The run is identified below.")
    out.append("")
    out.append(table(["Item", "Value"], [
        ["Configuration", arguments.config],
        ["Benches", ", ".join(benches)],
        ["Netlists", source],
    ]))
    out.append("")
    out.append(
        "A condition lists the parameters that a run sets. Under default, a run has 10 fC on "
        "1.8 pF at gain code 1, which is the 5 kohm setting.")
    out.append("")

    # specification rows
    out.append(heading("2 Specification rows", "="))
    out.append("")
    rows = [spec for spec in specs if any(value["row"] == spec["name"] for value in values)]
    out.append(
        "The rows of the specification that these benches measure are listed below with "
        "the verdict that signoff printed over all crossings. The figures come from runs "
        f"with {netlist_words(netlists)}.")
    out.append("")
    summary = []
    for spec in rows:
        status, detail = verdicts.get(spec["name"], ("no verdict printed", ""))
        worst = detail.split(" at ", 1)[1].split(";")[0] if " at " in detail else ""
        summary.append([spec["name"], limit_text(spec), detail.split(" (")[0], worst, status])
    out.append(table(["Row", "Limit", "Worst", "Where", "Status"], summary))
    out.append("")
    out.append("The value of each row at each crossing and condition is given below.")
    out.append("")
    grid = {}
    for value in values:
        corner, condition = condition_of(value["where"])
        grid.setdefault((value["row"], condition), {})[corner] = float(value["value"])
    lines = []
    for spec in rows:
        for (name, condition), cells in grid.items():
            if name == spec["name"]:
                lines.append([name, condition, limit_text(spec)] + [number(cells.get(c)) for c in crossings])
    out.append(table(["Row", "Condition", "Limit"] + crossings, lines))
    out.append("")

    # blocks
    out.append(heading("3 Blocks at rest", "="))
    out.append("")
    out.append(
        "The quiescent bench joins the four blocks as the channel does and feeds each through "
        "its own supply lead, so each current is the block's own. The bias current leaves out "
        "the 20 uA reference. Every figure is the mean of the last 200 ns of a 400 ns "
        "transient, which fails if a figure still moves by more than 1 mV or 1 uA there. "
        "Headroom is the drain-source voltage of each stacked device (source-drain for a "
        "pfet_01v8), and the specification sets no limit on these figures.")
    out.append("")
    groups = (
        ("3.1 Supply currents", "The supply currents at rest are listed below.",
         lambda name: name.endswith("_ma")),
        ("3.2 Bias outputs and signal levels", "The bias outputs and signal nodes rest at these levels.",
         lambda name: name.endswith("_v") and not re.search(r"_(vds|vsd|vgs|drop)_v$", name)),
        ("3.3 Headroom", "The headroom of each stacked device at rest is listed below.",
         lambda name: re.search(r"_(vds|vsd|vgs|drop)_v$", name)),
    )
    quiescent = {condition_of(w)[0]: f for (b, w), f in figures.items() if b == "quiescent"}
    names = list(dict.fromkeys(name for found in quiescent.values() for name in found))
    for title, sentence, belongs in groups:
        out.append(heading(title, "-"))
        out.append("")
        out.append(sentence)
        out.append("")
        out.append(table(["Figure", "Unit"] + crossings,
                         [[name, unit_of(name)] + [number(quiescent.get(c, {}).get(name)) for c in crossings]
                          for name in names if belongs(name)]))
        out.append("")

    # channel benches
    out.append(heading("4 Channel figures", "="))
    out.append("")
    out.append("Every figure that the channel benches printed at the crossings is listed in this section.")
    out.append("")
    section = 0
    for bench in benches:
        if bench == "quiescent":
            continue
        section += 1
        out.append(heading(f"4.{section} {BENCH_TITLES.get(bench, bench)}", "-"))
        out.append("")
        out.append(f"The {bench} bench printed the figures below.")
        out.append("")
        cells = {}
        for (name, where), found in figures.items():
            if name != bench:
                continue
            corner, condition = condition_of(where)
            for figure, value in found.items():
                cells.setdefault((condition, figure), {})[corner] = value
        out.append(table(["Condition", "Figure", "Unit"] + crossings,
                         [[condition, figure, unit_of(figure)] + [number(row.get(c)) for c in crossings]
                          for (condition, figure), row in cells.items()]))
        out.append("")

    # failures
    out.append(heading("5 Failed runs", "="))
    out.append("")
    if failures:
        out.append("The runs below printed no figure. Each reason is signoff's.")
        out.append("")
        out.append(table(["Bench", "Where", "Reason"], [[b, w, t] for b, w, t in failures]))
    else:
        out.append("Every run printed its figures.")
    out.append("")
    return "\n".join(wrap(line) for line in out)


def wrap(line):
    """Paragraphs at 80 columns; tables, headings and literal lines as they are."""
    if len(line) <= 80 or line.startswith((" ", "=", "..")) or "  " in line:
        return line
    return textwrap.fill(line, 80, break_long_words=False, break_on_hyphens=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing datasheet from a signoff sim run.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--benches", required=True, help="bench names, with spaces between them")
    parser.add_argument("--out", required=True, help="the run's --out folder")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--command", required=True, help="the command line of the run")
    parser.add_argument("--root", default=".")
    parser.add_argument("--output", default="doc/crossings.rst")
    arguments = parser.parse_args(argv)
    try:
        text = write(arguments)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
