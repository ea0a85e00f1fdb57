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
LOOP_TOP = 2e9               # Hz, top of the loop's full fit
NOISE_BAND = (1e6, 5e9)      # Hz, the jitter row's band
CURVATURE_CHARGES = (3, 10, 20, 40)   # fC, where the stages' curvatures are fitted
CROSSING_FRACTION = 0.3      # share of the peak where the timing rows compare the edges

# Landau charge set of the timing run
EVENTS = 1000
MOST_PROBABLE = 10e-15       # C, the specification's reference charge
LANDAU_WIDTH = 0.82e-15      # C, 0.082 of the most probable value
CHARGE_RANGE = (3e-15, 40e-15)
LANDAU_SEED = 7301

# ToT correction, fitted on the timing run's set and judged on a second one
JUDGE_SEED = 18119
SCAN_CHARGES = 60            # noiseless model charges, spaced evenly in log over CHARGE_RANGE

# discriminator block runs (model_disc.sp) and transistor hits (disc_hits.sp)
SHAPE_START = 2e-9           # s, where the pulse shape begins in the block runs
DISC_QUIET = 1.5e-9          # s, rest before the triangle or the pulse
FEWEST_DELAYS = 6            # pulses with a hit that the delay tables need
HIT_CHARGES = (3, 10, 20, 40)   # fC, the transistor hits that the correction is applied to
HIT_START = 5e-9             # s, sensor pulse time in disc_hits.sp

SOURCES = [ROOT / "model" / "tia_model.sv", ROOT / "model" / "tia_model_run.sv"]


class BenchError(Exception):
    """A run that failed or left no result."""


class MissedHit(BenchError):
    """A transistor pulse that gave no hit at all."""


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
    lines += body(ROOT / "cells" / "tia_channel_le.spice")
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
    loops, frequencies, responses, stages = [], [], [], None
    for index in range(len(CDETS)):
        path = Path(folder, f"model_ac{index}.dat")
        table = measure.read_table(path)
        frequency = measure.column(table, "frequency", path)
        tia, follower, out = (measure.phasor(table, node, path) for node in ("tia_out", "fol_out", "out"))
        loops.append(fit.two_pole(frequency, tia))
        frequencies.append(frequency)
        responses.append(tia)
        if index == MAIN:
            stages = (frequency, follower / tia, -out / follower)

    # the pole pair gives the printed f0 and Q, the full form the model's loop
    dcs = [loop["dc"] for loop in loops]
    if (max(dcs) - min(dcs)) / min(dcs) > 0.01:
        raise BenchError(f"loop DC values differ with Cdet: {dcs}")
    line = fit.loop_transfer(CDETS, frequencies, responses, LOOP_TOP)
    frequency, follower, gain = stages
    follower = fit.slow_pole(frequency, follower, STAGE_TOP)
    gain = fit.slow_pole(frequency, gain, STAGE_TOP, coupled=True)

    path = Path(folder, "model_noise.dat")
    table = measure.read_table(path)
    noise = fit.noise_source(measure.column(table, "frequency", path), measure.column(table, "density", path), *NOISE_BAND)

    path = Path(folder, "model_ac_loaded.dat")
    table = measure.read_table(path)
    loaded = fit.slow_pole(measure.column(table, "frequency", path),
                           -measure.phasor(table, "out", path) / measure.phasor(table, "fol_out", path),
                           STAGE_TOP, coupled=True)

    params = {"rf": line["dc"], "loop_zero": line["zero"]}
    for power in range(1, fit.LOOP_ORDER + 1):
        params[f"b{power}_0"] = line["b_0"][power - 1]
        params[f"b{power}_c"] = line["b_c"][power - 1]
    params.update({
        "fol_gain": follower["gain"], "fol_tau": follower["tau"], "fol_curvature": 0.0,
        "fol_share": follower["share"], "fol_slow_tau": follower["slow_tau"],
        "gain": gain["gain"], "gain_tau": gain["tau"], "coupling_tau": gain["coupling_tau"],
        "curvature": 0.0, "gain_share": gain["share"], "gain_slow_tau": gain["slow_tau"],
        "noise_rms": noise["rms"], "noise_tau": noise["tau"],
        "loaded_gain": loaded["gain"], "loaded_gain_tau": loaded["tau"], "loaded_coupling_tau": loaded["coupling_tau"],
        "loaded_gain_share": loaded["share"], "loaded_gain_slow_tau": loaded["slow_tau"],
    })
    quality = {"loops": loops, "line": line, "follower": follower, "gain": gain, "noise": noise, "loaded": loaded}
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
# Discriminator
# ------------------------------------------------------------------------------

def write_shape(folder):
    """The model's 10 fC pulse on 1.8 pF with the discriminator as load, as a
    unit shape from SHAPE_START for the block runs' file source."""
    columns = read_rows(Path(folder, "model_shape.dat"), ("time_ns", "out_mv"))
    time, depth = columns["time_ns"] * 1e-9, -columns["out_mv"] * 1e-3
    if np.any(np.diff(time) <= 0) or time[0] != 0:
        raise BenchError("model_shape.dat: time must start at zero and rise")
    peak = float(np.max(depth))
    if peak < measure.SMALLEST_PULSE:
        raise BenchError("model_shape.dat holds no pulse")
    rows = ["0 0"] + [f"{SHAPE_START + t:.6e} {value / peak:.9e}" for t, value in zip(time, depth)]
    Path(folder, "model_disc_shape.txt").write_text("\n".join(rows) + "\n")


def hit_edges(time, hit, supply):
    """Rising and falling times of hit through half its supply. hit must
    start low."""
    level = 0.5 * float(np.mean(supply))
    above = hit >= level
    if above[0]:
        raise BenchError("hit is high at the start of the run")
    rising, falling = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - hit[index]) / (hit[index + 1] - hit[index])
        when = float(time[index] + fraction * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(when)
    return rising, falling


def single_hit(path, time, hit, supply):
    """Leading and trailing edge of the one hit of a run."""
    rising, falling = hit_edges(time, hit, supply)
    if not rising and not falling:
        raise MissedHit(f"{path}: no hit")
    if len(rising) != 1 or len(falling) != 1:
        raise BenchError(f"{path}: {len(rising)} rising and {len(falling)} falling edges of hit, not one hit")
    return rising[0], falling[0]


def disc_table(path):
    try:
        table = measure.read_table(path)
        time = measure.column(table, "time", path)
        if np.any(np.diff(time) <= 0):
            raise BenchError(f"{path}: time does not rise")
        return time, *(measure.column(table, name, path) for name in ("v(vddd)", "v(hit)", "v(out)", "v(xdut.ina)"))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def numbered_runs(folder, stem):
    """Files stem_N.dat of a foreach loop in the deck, by their number N."""
    runs = []
    for path in Path(folder).glob(f"{stem}_*.dat"):
        try:
            runs.append((float(path.stem[len(stem) + 1:]), path))
        except ValueError:
            raise BenchError(f"{path}: no number in the name") from None
    return sorted(runs)


def disc_levels(folder):
    """Threshold and release level below the quiescent out (V) at zero rate,
    from the slow triangles, read from out - ina because the loop moves ina."""
    runs = numbered_runs(folder, "model_disc_triangle")
    if len(runs) < 2:
        raise BenchError("the discriminator runs left fewer than two triangles")
    trips, releases = [], []
    for rate, path in runs:
        time, supply, hit, out, ina = disc_table(path)
        difference = out - ina
        rest = measure.baseline(time, difference, 0.0, DISC_QUIET)
        rising, falling = single_hit(path, time, hit, supply)
        trips.append(rest - float(np.interp(rising, time, difference)))
        releases.append(rest - float(np.interp(falling, time, difference)))
    rates = [rate for rate, _ in runs]
    threshold, release = fit.zero_rate(rates, trips), fit.zero_rate(rates, releases)
    if not 0 < release < threshold:
        raise BenchError(f"release level {release * 1e3:.3g} mV against a threshold of {threshold * 1e3:.3g} mV")
    return {"threshold": threshold, "release": release, "rates": rates, "trips": trips, "releases": releases}


def disc_delays(folder, threshold, release):
    """Overdrive (V), leading delay and trailing delay (s) of each pulse
    with a hit, and the overdrives of the pulses without one.

    The leading delay runs from out's crossing of the threshold to hit's
    rise, the trailing one from out's return through the release level to
    hit's fall. A short pulse needs more overdrive than the slow triangles'
    threshold, so the smallest pulses may pass without a hit. They are left
    out of the tables and counted. A missed pulse above the smallest one
    with a hit fails the run.
    """
    runs = numbered_runs(folder, "model_disc_pulse")
    found, missed = [], []
    for _, path in runs:
        time, supply, hit, out, _ = disc_table(path)
        try:
            base = measure.baseline(time, out, 0.0, DISC_QUIET)
            size, when = measure.excursion(time, out, base, DISC_QUIET, time[-1], measure.NEGATIVE)
            rising, falling = hit_edges(time, hit, supply)
            if not rising and not falling:
                missed.append(size - threshold)
                continue
            if len(rising) != 1 or len(falling) != 1:
                raise BenchError(f"{path}: {len(rising)} rising and {len(falling)} falling edges of hit")
            crossing = measure.crossing(time, out, base - threshold, DISC_QUIET, when, rising=False)
            back = measure.crossing(time, out, base - release, when, time[-1], rising=True)
        except measure.MeasureError as error:
            raise BenchError(f"{path}: {error}") from None
        found.append((size - threshold, rising[0] - crossing, falling[0] - back))
    if len(found) < FEWEST_DELAYS:
        raise BenchError(f"the discriminator runs left {len(found)} pulses with a hit, fewer than {FEWEST_DELAYS}")
    found.sort()
    if missed and max(missed) > found[0][0]:
        raise BenchError(f"a pulse {max(missed) * 1e3:.3g} mV past the threshold gave no hit")
    return (*(np.array(values) for values in zip(*found)), np.array(missed))


def transistor_hits(folder):
    """Leading edge from the sensor's start and ToT (s) of the transistor hit
    at each charge of HIT_CHARGES."""
    hits = []
    for charge in HIT_CHARGES:
        path = Path(folder, f"disc_hits_{charge}.dat")
        try:
            table = measure.read_table(path)
            time = measure.column(table, "time", path)
            hit, supply = measure.column(table, "v(hit)", path), measure.column(table, "v(vddd)", path)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
        rising, falling = single_hit(path, time, hit, supply)
        hits.append((rising - HIT_START, falling - rising))
    return hits


def write_comparator(folder, levels, leading, trailing):
    """Levels as `name value` lines, then one `delay overdrive leading
    trailing` line a point of the tables, all in V and s."""
    if not np.array_equal(leading["overdrive"], trailing["overdrive"]):
        raise BenchError("the leading and trailing tables differ in their overdrives")
    lines = [f"threshold {levels['threshold']:.9g}", f"hysteresis {levels['threshold'] - levels['release']:.9g}"]
    lines += [f"delay {overdrive:.9g} {lead:.9g} {trail:.9g}"
              for overdrive, lead, trail in zip(leading["overdrive"], leading["delay"], trailing["delay"])]
    Path(folder, "model_comparator.txt").write_text("\n".join(lines) + "\n")


def walk_run(folder, charges, name):
    """Peak (V), leading edge from the sensor's start and ToT (s) of each
    event of the model's discriminator."""
    Path(folder, f"model_{name}_charges.txt").write_text("".join(f"{charge:.9e}\n" for charge in charges))
    printed = model(folder, "walk", ["walk_events"], ["+comparator=model_comparator.txt",
                                                      f"+charges=model_{name}_charges.txt", f"+walk=model_{name}.dat"])
    if printed["walk_events"] != len(charges):
        raise BenchError(f"the model ran {printed['walk_events']:g} of {len(charges)} events of {name}")
    rows = read_rows(Path(folder, f"model_{name}.dat"), ("charge_fc", "peak_mv", "leading_ps", "tot_ps"))
    if len(rows["charge_fc"]) != len(charges):
        raise BenchError(f"model_{name}.dat holds {len(rows['charge_fc'])} of {len(charges)} events")
    return rows["peak_mv"] * 1e-3, rows["leading_ps"] * 1e-12, rows["tot_ps"] * 1e-12


SMALLEST_SCAN = 10           # scan charges that must give a hit


def hits(peak, threshold, overdrive):
    """Events that give a hit: those that reach the smallest overdrive of the
    delay tables. The block run gave no hit below it, so a smaller pulse is
    taken as none. Above the largest overdrive the delays hold their end
    values, since the comparator is then fully driven."""
    return (peak - threshold) >= overdrive.min()


def discriminator(folder, header, netlist, out_level):
    """The comparator's tables, the ToT correction and its use on the transistor hits."""
    model(folder, "shape", ["shape_peak_mv"])
    write_shape(folder)
    simulate("model_disc.sp", folder, header, netlist, {"out_level": out_level})
    levels = disc_levels(folder)
    overdrive, lead_delay, trail_delay, missed_pulses = disc_delays(folder, levels["threshold"], levels["release"])
    leading = fit.delay_table(overdrive, lead_delay)
    trailing = fit.delay_table(overdrive, trail_delay)
    write_comparator(folder, levels, leading, trailing)

    # the model's own noiseless scan, which gives the correction its shape
    scan_charges = np.geomspace(*CHARGE_RANGE, SCAN_CHARGES)
    scan_peak, scan_lead, scan_tot = walk_run(folder, scan_charges, "walk_scan")
    scan_hit = hits(scan_peak, levels["threshold"], overdrive)
    if np.count_nonzero(scan_hit) < SMALLEST_SCAN:
        raise BenchError(f"only {np.count_nonzero(scan_hit)} of the scan's charges give a hit")
    scan_missed = len(scan_charges) - int(np.count_nonzero(scan_hit))
    scan_lead, scan_tot = scan_lead[scan_hit], scan_tot[scan_hit]

    # correction fitted on one seed, judged on the other
    sets, missed = {}, {}
    for seed, name in ((LANDAU_SEED, "walk_fit"), (JUDGE_SEED, "walk_judge")):
        charges = fit.charge_set(EVENTS, MOST_PROBABLE, LANDAU_WIDTH, *CHARGE_RANGE, seed)
        peak, lead, tot = walk_run(folder, charges, name)
        hit = hits(peak, levels["threshold"], overdrive)
        sets[name] = (lead[hit], tot[hit])
        missed[name] = len(charges) - int(np.count_nonzero(hit))
    fit_lead, fit_tot = sets["walk_fit"]
    correction = fit.scan_correction(scan_tot * 1e9, scan_lead * 1e12, fit_tot * 1e9, fit_lead * 1e12)
    judge_lead, judge_tot = sets["walk_judge"]
    residual = fit.scan_corrected(correction, judge_tot * 1e9, judge_lead * 1e12)

    # The logarithmic polynomial of the first correction is kept for
    # comparison. Fitted on the Landau set alone, it bends away below it.
    coefficients = fit.walk_correction(fit_tot * 1e9, fit_lead * 1e12)
    log_residual = fit.corrected(coefficients, judge_tot * 1e9, judge_lead * 1e12)

    # the model's own hits at the transistor charges, for the record
    _, model_lead, model_tot = walk_run(folder, [charge * 1e-15 for charge in HIT_CHARGES], "walk_hits")
    model_corrected = fit.scan_corrected(correction, model_tot * 1e9, model_lead * 1e12)

    # transistor hits
    # A charge with no hit cannot be corrected. The row's figure is then not
    # printed, so the row fails as not measured while the channel's own rows
    # of this bench still stand.
    simulate("disc_hits.sp", folder, header, netlist)
    try:
        hit_lead, hit_tot = (np.array(values) for values in zip(*transistor_hits(folder)))
    except MissedHit as error:
        print(f"model: {error}, so walk_transistor_corrected is not given", file=sys.stderr)
        hit_lead = hit_tot = None
    if hit_lead is not None:
        hit_corrected = fit.scan_corrected(correction, hit_tot * 1e9, hit_lead * 1e12)
        hit_log_corrected = fit.corrected(coefficients, hit_tot * 1e9, hit_lead * 1e12)

    figures = {
        "disc_threshold_mv": levels["threshold"] * 1e3,
        "disc_hysteresis_mv": (levels["threshold"] - levels["release"]) * 1e3,
    }
    for edge, table in (("lead", leading), ("trail", trailing)):
        figures[f"disc_{edge}_min_overdrive_ps"] = table["delay"][0] * 1e12
        figures[f"disc_{edge}_max_overdrive_ps"] = table["delay"][-1] * 1e12
        figures[f"disc_{edge}_spread_ps"] = float(np.ptp(table["delay"])) * 1e12
    figures["disc_overdrive_min_mv"] = overdrive.min() * 1e3
    figures["disc_overdrive_max_mv"] = overdrive.max() * 1e3
    figures["disc_delay_points"] = len(overdrive)
    figures["disc_missed_pulses"] = len(missed_pulses)
    figures["disc_missed_max_mv"] = float(missed_pulses.max()) * 1e3 if len(missed_pulses) else 0.0
    figures["scan_overdrive_min_mv"] = float(scan_peak.min() - levels["threshold"]) * 1e3
    figures["scan_no_hit"] = scan_missed
    figures["walk_fit_no_hit"] = missed["walk_fit"]
    figures["walk_judge_no_hit"] = missed["walk_judge"]
    figures["walk_raw_ps"] = float(np.std(judge_lead)) * 1e12
    figures["walk_raw_span_ps"] = float(np.ptp(judge_lead)) * 1e12
    figures["walk_corrected_ps"] = float(np.std(residual))
    figures["correction_offset_ps"] = correction["offset"]
    figures["correction_scale"] = correction["scale"]
    figures["correction_scan_tot_min_ns"] = float(scan_tot.min()) * 1e9
    figures["correction_scan_tot_max_ns"] = float(scan_tot.max()) * 1e9
    figures["correction_tot_min_ns"] = float(fit_tot.min()) * 1e9
    figures["correction_tot_max_ns"] = float(fit_tot.max()) * 1e9
    figures["walk_corrected_log_ps"] = float(np.std(log_residual))
    figures.update({f"correction_log_c{power}_ps": value for power, value in enumerate(coefficients)})
    for index, charge in enumerate(HIT_CHARGES):
        if hit_lead is not None:
            figures[f"transistor_leading{charge}fc_ps"] = hit_lead[index] * 1e12
            figures[f"transistor_tot{charge}fc_ps"] = hit_tot[index] * 1e12
            figures[f"transistor_corrected{charge}fc_ps"] = float(hit_corrected[index])
        figures[f"model_leading{charge}fc_ps"] = model_lead[index] * 1e12
        figures[f"model_tot{charge}fc_ps"] = model_tot[index] * 1e12
        figures[f"model_corrected{charge}fc_ps"] = float(model_corrected[index])
    if hit_lead is not None:
        figures["walk_transistor_corrected_ps"] = fit.largest_deviation(hit_corrected)
        figures["walk_transistor_corrected_log_ps"] = fit.largest_deviation(hit_log_corrected)
    return figures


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
    for deck in ("model_loop.sp", "model_reference.sp", "model_loaded.sp"):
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

    # discriminator and ToT correction
    figures.update(discriminator(folder, header, netlist, pulses[MAIN][2]))

    # parameters, for the record
    main = quality["loops"][MAIN]
    figures.update({
        "rf_ohm": params["rf"],
        "loop_f0_mhz": 1e-6 / (2 * np.pi * np.sqrt(main["b2"])),
        "loop_q": np.sqrt(main["b2"]) / main["b1"],
        "loop_misfit_pct": 100 * max(loop["misfit"] for loop in quality["loops"]),
        "loop_full_misfit_pct": 100 * quality["line"]["misfit"],
        "loop_zero_mhz": 1e-6 / (2 * np.pi * params["loop_zero"]),
        "follower_gain": params["fol_gain"],
        "follower_misfit_pct": 100 * quality["follower"]["misfit"],
        "follower_pole_mhz": 1e-6 / (2 * np.pi * params["fol_tau"]),
        "follower_slow_share_pct": 100 * params["fol_share"],
        "follower_slow_pole_mhz": 1e-6 / (2 * np.pi * params["fol_slow_tau"]),
        "gain_stage_gain": params["gain"],
        "gain_stage_pole_mhz": 1e-6 / (2 * np.pi * params["gain_tau"]),
        "gain_stage_misfit_pct": 100 * quality["gain"]["misfit"],
        "gain_stage_slow_share_pct": 100 * params["gain_share"],
        "gain_stage_slow_pole_mhz": 1e-6 / (2 * np.pi * params["gain_slow_tau"]),
        "loaded_gain_stage_gain": params["loaded_gain"],
        "loaded_gain_stage_pole_mhz": 1e-6 / (2 * np.pi * params["loaded_gain_tau"]),
        "loaded_gain_stage_misfit_pct": 100 * quality["loaded"]["misfit"],
        "loaded_gain_stage_slow_share_pct": 100 * params["loaded_gain_share"],
        "loaded_gain_stage_slow_pole_mhz": 1e-6 / (2 * np.pi * params["loaded_gain_slow_tau"]),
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
