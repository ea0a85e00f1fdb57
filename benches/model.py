#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  model bench: block runs, fit, Icarus run, agreement
# ------------------------------------------------------------------------------
"""Command bench `model`, run by signoff once per corner.

The block runs go through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, the model runs in Icarus there, and every figure is printed as
`name = value`. Any failed run, fit or missing file exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit                # noqa: E402
import measure            # noqa: E402

CDETS = (0.5e-12, 1.8e-12, 3.8e-12)
MAIN = 1                     # index of 1.8 pF
STAGE_TOP = 1e9              # Hz, top of the stage fits, above the loop's poles
NOISE_BAND = (1e6, 5e9)      # Hz, the jitter row's band
CURVATURE_CHARGES = (3, 10, 20, 40)   # fC, where the stages' curvatures are fitted
CROSSING_FRACTION = 0.3      # share of the peak where the timing rows compare the edges

# Landau charge set of the timing run
EVENTS = 1000
MOST_PROBABLE = 10e-15       # C, the specification's reference charge
LANDAU_WIDTH = 0.82e-15      # C, 0.082 of the most probable value
CHARGE_RANGE = (3e-15, 40e-15)
LANDAU_SEED = 7301

SOURCES = [ROOT / "model" / "tia_model.sv", ROOT / "model" / "tia_model_run.sv"]


class BenchError(Exception):
    """A run that failed or left no result."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def body(path):
    """The lines of a deck or cell file without its own includes."""
    lines = Path(path).read_text().splitlines()
    return [line for line in lines if not line.lower().startswith(".include")]


def compose(deck, header, netlist, params=None):
    """The run deck: the channel's wiring, the bench fixture and the deck
    itself, then the models, corner and cells from signoff.

    The header comes after every line of the deck's own, because a later
    .param wins in ngspice, so a deck's default supply never overrides the
    corner's.
    """
    own = body(ROOT / "benches" / deck)
    control = next((index for index, line in enumerate(own) if line.strip().lower() == ".control"), None)
    if control is None:
        raise BenchError(f"{deck}: no .control section")
    lines = [own[0]]
    lines += body(ROOT / "cells" / "tia_channel.spice")
    lines += body(ROOT / "benches" / "fixture.spice")
    lines += own[1:control]
    lines += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    lines += [f".include {header}", f".include {netlist}"]
    lines += own[control:]
    return "\n".join(lines) + "\n"


def run(command, folder, log):
    with open(Path(folder, log), "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = Path(folder, log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    return text


def simulate(deck, folder, header, netlist, params=None):
    name = Path(deck).stem
    Path(folder, name + ".sp").write_text(compose(deck, header, netlist, params))
    text = run(["ngspice", "-b", name + ".sp"], folder, name + ".log")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fit_blocks(folder):
    loops, stages = [], None
    for index in range(len(CDETS)):
        path = Path(folder, f"model_ac{index}.dat")
        table = measure.read_table(path)
        frequency = measure.column(table, "frequency", path)
        tia, follower, out = (measure.phasor(table, node, path) for node in ("tia_out", "fol_out", "out"))
        loops.append(fit.two_pole(frequency, tia))
        if index == MAIN:
            stages = (frequency, follower / tia, -out / follower)

    dcs = [loop["dc"] for loop in loops]
    if (max(dcs) - min(dcs)) / min(dcs) > 0.01:
        raise BenchError(f"loop DC values differ with Cdet: {dcs}")
    line = fit.pole_pair_line(CDETS, [loop["b1"] for loop in loops], [loop["b2"] for loop in loops])
    frequency, follower, gain = stages
    follower = fit.one_pole(frequency, follower, STAGE_TOP)
    gain = fit.one_pole(frequency, gain, STAGE_TOP, coupled=True)

    path = Path(folder, "model_noise.dat")
    table = measure.read_table(path)
    noise = fit.noise_source(measure.column(table, "frequency", path), measure.column(table, "density", path), *NOISE_BAND)

    params = {
        "rf": float(np.mean(dcs)),
        "b1_0": line["b1_0"], "b1_c": line["b1_c"], "b2_0": line["b2_0"], "b2_c": line["b2_c"],
        "fol_gain": follower["gain"], "fol_tau": follower["tau"], "fol_curvature": 0.0,
        "gain": gain["gain"], "gain_tau": gain["tau"], "coupling_tau": gain["coupling_tau"],
        "curvature": 0.0,
        "noise_rms": noise["rms"], "noise_tau": noise["tau"],
    }
    quality = {"loops": loops, "line": line, "follower": follower, "gain": gain, "noise": noise}
    return params, quality


def dc_transfer(folder, stem, node):
    path = Path(folder, f"{stem}.dat")
    table = measure.read_table(path)
    return measure.column(table, "v-sweep", path), measure.column(table, node, path)


def write_params(folder, params):
    text = "".join(f"{name} {value:.9g}\n" for name, value in params.items())
    Path(folder, "model_params.txt").write_text(text)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def figures_of(text, log):
    try:
        figures = measure.parse_figures(text, log)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if not figures:
        raise BenchError(f"the model printed no figure, see {log}")
    return figures


def model(folder, job, names, extra=()):
    """Run one job of the model and return the figures it must print."""
    log = f"model_{job}.log"
    printed = figures_of(run(["vvp", "-n", "model.vvp", "+params=model_params.txt", f"+job={job}", *extra], folder, log), log)
    missing = [name for name in names if name not in printed]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}, see {log}")
    return printed


def read_rows(path, names):
    try:
        return dict(zip(names, measure.named_columns(path, names)))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def edges(time, value, base, size, start, peak_time):
    """30% crossing time from the sensor's start and 10-90% rise of a pulse (s)."""
    crossing = measure.level_time(time, value, base, size, CROSSING_FRACTION, start, peak_time, measure.NEGATIVE)
    rise = measure.rise_time(time, value, base, size, start, peak_time, measure.NEGATIVE)
    return crossing - start, rise


def model_edges(path, count):
    """Edges of the model's pulses, whose sensor starts at time zero from a zero baseline."""
    names = ["time_ns"] + [f"out{index}_mv" for index in range(count)]
    columns = read_rows(path, names)
    time = columns["time_ns"] * 1e-9
    found = []
    for name in names[1:]:
        value = columns[name] * 1e-3
        size, when = measure.excursion(time, value, 0.0, time[0], time[-1], measure.NEGATIVE)
        if size < measure.SMALLEST_PULSE:
            raise BenchError(f"{path}: {name} holds no pulse")
        found.append(edges(time, value, 0.0, size, time[0], when))
    return found


def timing_errors(reference, modelled):
    """Largest crossing difference (s) and largest rise difference (% of the
    transistor rise) over the capacitances, from (crossing, rise) pairs."""
    if len(reference) != len(modelled) or not reference:
        raise BenchError("timing error: needs one model edge for each transistor edge")
    crossing = max(abs(mod[0] - ref[0]) for ref, mod in zip(reference, modelled))
    rise = max(measure.change_pct(ref[1], mod[1]) for ref, mod in zip(reference, modelled))
    return crossing, rise


def peak_error_pct(reference, modelled):
    """Largest peak difference over the capacitances, share of the transistor peak."""
    if len(reference) != len(modelled) or not reference:
        raise BenchError("peak error: needs one model peak for each transistor peak")
    return max(measure.change_pct(ref, mod) for ref, mod in zip(reference, modelled))


def bench(folder, header, netlist):
    for deck in ("model_loop.sp", "model_reference.sp"):
        simulate(deck, folder, header, netlist)
    tia_level = measure.read_number(folder, "model_levels", "tia_out")
    simulate("model_stages.sp", folder, header, netlist, {"tia_level": tia_level})

    # parameters
    params, quality = fit_blocks(folder)
    write_params(folder, params)
    run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, SOURCES)], folder, "model_compile.log")
    swing = model(folder, "swing", ["gate_swing_v"])["gate_swing_v"]
    points = [swing * charge / CURVATURE_CHARGES[-1] for charge in CURVATURE_CHARGES]
    gate, out = dc_transfer(folder, "model_gain_dc", "out")
    stage = fit.curvature(gate - gate[0], -(out - out[0]), points)
    params["curvature"] = stage["curvature"]
    tia, follower = dc_transfer(folder, "model_follower_dc", "fol_out")
    follower_stage = fit.curvature(tia, follower - follower[0], [point / params["fol_gain"] for point in points])
    params["fol_curvature"] = follower_stage["curvature"]
    write_params(folder, params)

    # model
    charges = fit.charge_set(EVENTS, MOST_PROBABLE, LANDAU_WIDTH, *CHARGE_RANGE, LANDAU_SEED)
    Path(folder, "model_charges.txt").write_text("".join(f"{charge:.9e}\n" for charge in charges))
    peaks = [f"peak{index}_mv" for index in range(len(CDETS))]
    printed = model(folder, "all", peaks + ["events"], ["+charges=model_charges.txt"])
    if printed["events"] != len(charges):
        raise BenchError(f"the model ran {printed['events']:g} of {len(charges)} events")

    # agreement with the transistors
    pulses = [measure.single_pulse(folder, f"reference{index}") for index in range(len(CDETS))]
    reference = [pulse[3] * 1e3 for pulse in pulses]
    modelled = [printed[name] for name in peaks]
    reference_edges = [edges(*pulse[:4], measure.PULSE_START, pulse[4]) for pulse in pulses]
    modelled_edges = model_edges(Path(folder, "model_pulses.dat"), len(CDETS))
    figures = {}
    for index in range(len(CDETS)):
        figures[f"reference_peak{index}_mv"] = reference[index]
        figures[f"model_peak{index}_mv"] = modelled[index]
        figures[f"reference_crossing{index}_ps"] = reference_edges[index][0] * 1e12
        figures[f"model_crossing{index}_ps"] = modelled_edges[index][0] * 1e12
        figures[f"reference_rise{index}_ps"] = reference_edges[index][1] * 1e12
        figures[f"model_rise{index}_ps"] = modelled_edges[index][1] * 1e12
    figures["peak_error_pct"] = peak_error_pct(reference, modelled)
    crossing, rise = timing_errors(reference_edges, modelled_edges)
    figures["crossing_error_ps"] = crossing * 1e12
    figures["rise_error_pct"] = rise

    # sweep and timing run
    sweep = read_rows(Path(folder, "model_sweep.dat"), ("charge_fc", "peak_mv", "crossing_ps"))
    figures["linearity_pct"] = measure.line_error_pct(sweep["charge_fc"], sweep["peak_mv"])
    events = read_rows(Path(folder, "model_events.dat"), ("charge_fc", "clean_ps", "noisy_ps"))
    if len(events["charge_fc"]) != len(charges):
        raise BenchError(f"model_events.dat holds {len(events['charge_fc'])} of {len(charges)} events")
    figures["walk_ps"], figures["cfd_jitter_ps"] = fit.walk_and_jitter(events["clean_ps"], events["noisy_ps"])

    # parameters, for the record
    main = quality["loops"][MAIN]
    figures.update({
        "rf_ohm": params["rf"],
        "loop_f0_mhz": 1e-6 / (2 * np.pi * np.sqrt(main["b2"])),
        "loop_q": np.sqrt(main["b2"]) / main["b1"],
        "loop_misfit_pct": 100 * max(loop["misfit"] for loop in quality["loops"]),
        "follower_gain": params["fol_gain"],
        "follower_misfit_pct": 100 * quality["follower"]["misfit"],
        "follower_pole_mhz": 1e-6 / (2 * np.pi * params["fol_tau"]),
        "gain_stage_gain": params["gain"],
        "gain_stage_pole_mhz": 1e-6 / (2 * np.pi * params["gain_tau"]),
        "gain_stage_misfit_pct": 100 * quality["gain"]["misfit"],
        "gain_stage_curvature_per_v": params["curvature"],
        "gain_stage_curvature_misfit_pct": 100 * stage["misfit"],
        "follower_curvature_per_v": params["fol_curvature"],
        "follower_curvature_misfit_pct": 100 * follower_stage["misfit"],
        "gate_swing_40fc_mv": swing * 1e3,
        "noise_mv": quality["noise"]["band_rms"] * 1e3,
        "noise_corner_mhz": quality["noise"]["corner_hz"] * 1e-6,
        "events": len(charges),
    })
    return figures


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = bench(folder, header, netlist)
    except (BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
