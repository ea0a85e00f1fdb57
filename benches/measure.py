# ------------------------------------------------------------------------------
# measure.py  pulse, loop and settling figures from bench data
# ------------------------------------------------------------------------------
"""Figures of the channel benches, read from the tables that the decks write.

Each bench deck writes its waveforms with ngspice's wrdata (wr_singlescale,
wr_vecnames) into its run folder. `python3 benches/measure.py BENCH` reads them
from $SIGNOFF_DIR (or --dir) and prints every figure as `name = value`.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table from which no figure can be taken."""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata table by name.

    wrdata names a complex vector twice, over its real and imaginary columns,
    so such a pair is returned as name.re and name.im.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or any(len(row) != len(rows[0]) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name + ".re"], columns[name + ".im"] = data[:, index], data[:, index + 1]
            index += 2
        elif name in columns or name + ".re" in columns:
            raise MeasureError(f"{path}: column {name} stands twice")
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def phasor(table, name, path="table"):
    """A complex column from its .re and .im halves."""
    return column(table, name + ".re", path) + 1j * column(table, name + ".im", path)


def named_columns(path, names):
    """Columns of a table whose header must be exactly `names`, in that order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    header = path.read_text().split("\n", 1)[0].split()
    if header != list(names):
        raise MeasureError(f"{path}: header is not '{' '.join(names)}'")
    table = read_table(path)
    return [table[name] for name in names]


def transient_table(folder, stem):
    """Columns of a transient table, with a time column that rises."""
    path = Path(folder, f"{stem}.dat")
    table = read_table(path)
    time = column(table, "time", path)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return path, table, time


def waveform(folder, stem, node="v(out)"):
    """Time and one node of a transient table."""
    path, table, time = transient_table(folder, stem)
    return time, column(table, node, path)


def read_number(folder, stem, name):
    """One `name value` pair from a small text file that a deck echoes."""
    path = Path(folder, f"{stem}.dat")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == name:
            try:
                return float(words[1])
            except ValueError:
                break
    raise MeasureError(f"{path}: no number {name}")


# ------------------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------------------

SMALLEST_PULSE = 1e-6   # V, below this a waveform holds no pulse


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    return inside


def baseline(time, value, start, stop):
    """Time-weighted mean of a quiet stretch."""
    inside = window(time, start, stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def excursion(time, value, base, start, stop, polarity):
    """Largest excursion from the baseline in the pulse direction: (size, time)."""
    inside = window(time, start, stop)
    swing = polarity * (value[inside] - base)
    index = int(np.argmax(swing))
    return float(swing[index]), float(time[inside][index])


def crossing(time, value, level, start, stop, rising):
    """First time within the window at which the waveform crosses a level."""
    inside = window(time, start, stop)
    t, v = time[inside], value[inside]
    above = v >= level
    for index in range(1, len(v)):
        if (rising and above[index] and not above[index - 1]) or (not rising and above[index - 1] and not above[index]):
            fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
            return float(t[index - 1] + fraction * (t[index] - t[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def pulse(time, value, start, quiet, polarity, stop=None):
    """Baseline, peak and peak time of a pulse that begins at `start`."""
    stop = time[-1] if stop is None else stop
    base = baseline(time, value, start - quiet, start)
    size, when = excursion(time, value, base, start, stop, polarity)
    if size < SMALLEST_PULSE:
        raise MeasureError("the pulse never leaves its baseline in the expected direction")
    return base, size, when


def level_time(time, value, base, size, fraction, start, peak_time, polarity):
    """Leading-edge time at which the pulse reaches a fraction of its peak."""
    level = base + polarity * fraction * size
    return crossing(time, value, level, start, peak_time, rising=polarity > 0)


def rise_time(time, value, base, size, start, peak_time, polarity):
    """10-90% time of the leading edge."""
    return (level_time(time, value, base, size, 0.9, start, peak_time, polarity)
            - level_time(time, value, base, size, 0.1, start, peak_time, polarity))


def slope(time, value, base, size, fraction, start, peak_time, polarity, span=0.05):
    """Leading-edge slope (V/s, positive) across fraction +- span of the peak."""
    early = level_time(time, value, base, size, fraction - span, start, peak_time, polarity)
    late = level_time(time, value, base, size, fraction + span, start, peak_time, polarity)
    if late <= early:
        raise MeasureError("the leading edge is not monotonic")
    return 2 * span * size / (late - early)


def overshoot_pct(time, value, base, size, peak_time, stop, polarity):
    """Largest excursion past the baseline after the peak, as a share of the peak.

    A pulse that returns without crossing its baseline has no overshoot, so the
    figure is 0 rather than the (negative) distance it stays short.
    """
    inside = window(time, peak_time, stop)
    past = -polarity * (value[inside] - base)
    return 100.0 * max(float(np.max(past)), 0.0) / size


# ------------------------------------------------------------------------------
# Figures over several runs
# ------------------------------------------------------------------------------

def change_pct(reference, other):
    """Relative change of a figure against its reference value."""
    if reference == 0:
        raise MeasureError("reference value is zero")
    return 100.0 * abs(other - reference) / abs(reference)


def line_deviation_pct(charges, peaks):
    """Signed deviation of each peak from a least-squares line with offset, relative to the line."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if len(charges) < 3 or len(charges) != len(peaks):
        raise MeasureError("a line fit needs three or more charges, each with a peak")
    slope_, offset = np.polyfit(charges, peaks, 1)
    line = slope_ * charges + offset
    if np.any(line <= 0):
        raise MeasureError("the fitted line is not positive at every charge")
    return (peaks - line) / line * 100.0


def line_error_pct(charges, peaks):
    """Largest deviation from a least-squares line with offset, relative to the line."""
    return float(np.max(np.abs(line_deviation_pct(charges, peaks))))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(return_voltage, forward_voltage, return_current, forward_current):
    """Loop gain from a voltage and a current injection at one break.

    Voltage run: forward_voltage is the node after the probe (amplifier input),
    return_voltage the node before it. Current run: the injected current splits
    into return_current (into the return side) and forward_current (into the
    amplifier side). T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -Vr/Vf, Ti = Ir/If.
    """
    voltage_gain = -np.asarray(return_voltage) / np.asarray(forward_voltage)
    current_gain = np.asarray(return_current) / np.asarray(forward_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def principal_deg(angle):
    """An angle in degrees folded into (-180, 180]."""
    folded = angle % 360.0
    return folded - 360.0 if folded > 180.0 else folded


def phase_margin_deg(frequency, gain):
    """Smallest phase margin over every unity-gain crossing of a loop gain.

    The margin at a crossing is the principal value of (phase + 180 degrees),
    in (-180, 180], so a loop that crosses with more than 180 degrees of lag
    reads negative. The phase is not carried up from the lowest frequency,
    because the feedforward through Cf and the long feedback legs can turn it by
    a whole cycle below the crossing. A loop gain that is not positive at the
    lowest frequency is a reversed probe or positive feedback, and fails.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    if abs(math.degrees(np.angle(gain[0]))) > 30:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    margins = []
    for index in range(1, len(gain)):
        if (magnitude[index] <= 1) != (magnitude[index - 1] <= 1):
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            fraction = low / (low - high)
            before = math.degrees(np.angle(gain[index - 1]))
            after = before + math.degrees(np.angle(gain[index] / gain[index - 1]))
            phase = before + fraction * (after - before)
            margins.append(principal_deg(phase + 180.0))
    if not margins:
        raise MeasureError("the loop gain never crosses unity")
    return float(min(margins))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(time, value, band, start, hold=0.2, target=None):
    """Time from `start` until the waveform stays within `band` of `target`.

    The target is the final value unless one is given. The last `hold` share of
    the run must already lie inside the band, so a waveform still drifting at
    the end fails instead of settling on itself.
    """
    target = value[-1] if target is None else target
    outside = np.abs(value - target) > band
    tail = time >= time[-1] - hold * (time[-1] - time[0])
    if np.any(outside & tail):
        raise MeasureError(f"the waveform is not within {band:.3g} of {target:.6g} at the end of the run")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return max(float(time[last + 1]) - start, 0.0)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

PULSE_START = 20e-9   # sensor pulse time in the single-pulse decks
QUIET = 4e-9          # baseline stretch before a pulse
NEGATIVE = -1         # out falls from its baseline


def single_pulse(folder, stem, start=PULSE_START, node="v(out)"):
    time, value = waveform(folder, stem, node)
    base, size, when = pulse(time, value, start, QUIET, NEGATIVE)
    return time, value, base, size, when


def bench_pulse(folder):
    charge_fc = read_number(folder, "pulse_charge", "qin") * 1e15
    time, value, base, size, when = single_pulse(folder, "pulse")
    return {
        "peak_mv": size * 1e3,
        "gain_mv_per_fc": size * 1e3 / charge_fc,
        "rise_ns": rise_time(time, value, base, size, PULSE_START, when, NEGATIVE) * 1e9,
        "overshoot_pct": overshoot_pct(time, value, base, size, when, time[-1], NEGATIVE),
        "baseline_v": base,
        "baseline_mv": base * 1e3,
    }


def bench_cdet_sweep(folder):
    small = single_pulse(folder, "cdet_small")[3]
    large = single_pulse(folder, "cdet_large")[3]
    return {"peak_small_mv": small * 1e3, "peak_large_mv": large * 1e3, "peak_change_pct": change_pct(small, large)}


def bench_linearity(folder):
    charges, peaks = [], []
    for index in range(4):
        charges.append(read_number(folder, f"linearity_charge{index}", "qin"))
        peaks.append(single_pulse(folder, f"linearity{index}")[3])
    figures = {f"peak{round(q * 1e15)}fc_mv": p * 1e3 for q, p in zip(charges, peaks)}
    figures["error_pct"] = line_error_pct(charges, peaks)
    return figures


def bench_jitter(folder):
    noise = read_number(folder, "jitter_noise", "onoise_total")
    if noise <= 0:
        raise MeasureError("output noise is not positive")
    time, value, base, size, when = single_pulse(folder, "jitter")
    rate = slope(time, value, base, size, 0.3, PULSE_START, when, NEGATIVE)
    return {"noise_mv": noise * 1e3, "slope_mv_per_ns": rate * 1e-6, "jitter_ps": noise / rate * 1e12}


TRAIN_STARTS = (20e-9, 45e-9, 70e-9, 95e-9)
TRAIN_SPACING = 25e-9


def bench_train(folder):
    time, value = waveform(folder, "train")
    base = baseline(time, value, TRAIN_STARTS[0] - QUIET, TRAIN_STARTS[0])
    peaks = [excursion(time, value, base, start, start + TRAIN_SPACING, NEGATIVE)[0] for start in TRAIN_STARTS]
    figures = {f"train_peak{index}_mv": peak * 1e3 for index, peak in enumerate(peaks)}
    figures["repeat_error_pct"] = change_pct(peaks[0], peaks[-1])
    return figures


def bench_stability(folder):
    path = Path(folder, "stability.dat")
    table = read_table(path)
    frequency = column(table, "frequency", path)

    injected = 1.0
    forward_current = -phasor(table, "i_probe_current", path)
    gain = loop_gain(phasor(table, "v_return_voltage", path), phasor(table, "v_forward_voltage", path),
                     injected - forward_current, forward_current)
    return {"phase_margin_deg": phase_margin_deg(frequency, gain), "low_frequency_gain_db": 20 * math.log10(abs(gain[0]))}


def bench_startup(folder):
    time, value = waveform(folder, "startup")
    supply_time, supply = waveform(folder, "startup", "v(vdd)")
    ready = crossing(supply_time, supply, 0.9 * supply[-1], supply_time[0], supply_time[-1], rising=True)
    return {"settle_us": settle_time(time, value, 1e-3, ready) * 1e6}


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

PACKAGE_CASES = ("small_code1", "large_code1", "small_code4", "large_code4")


def largest_change(time, value, start, quiet=QUIET):
    """Largest departure of a waveform from its level before `start`, either sign."""
    base = baseline(time, value, start - quiet, start)
    inside = window(time, start, time[-1])
    return float(np.max(np.abs(value[inside] - base)))


def bench_package(folder):
    """One channel on its bond wires: codes 1 and 4 on 0.5 and 3.8 pF, and 1.8 pF against an ideal supply."""
    figures, overshoots = {}, []
    for case in PACKAGE_CASES:
        time, value, base, size, when = single_pulse(folder, f"package_{case}", node="v(out_a)")
        figures[f"peak_{case}_mv"] = size * 1e3
        overshoots.append(overshoot_pct(time, value, base, size, when, time[-1], NEGATIVE))
        figures[f"overshoot_{case}_pct"] = overshoots[-1]
    figures["overshoot_pct"] = max(overshoots)
    figures["peak_change_pct"] = change_pct(figures["peak_small_code1_mv"], figures["peak_large_code1_mv"])
    nominal = single_pulse(folder, "package_nominal", node="v(out_a)")[3]
    ideal = single_pulse(folder, "package_ideal", node="v(out_a)")[3]
    figures["peak_mv"] = nominal * 1e3
    figures["ideal_peak_mv"] = ideal * 1e3
    figures["self_pct"] = change_pct(ideal, nominal)
    return figures


def bench_package_pair(folder):
    """Two channels on shared bond wires, 40 fC into channel a, at the deck's inductance and at 3 nH."""
    figures = {}
    for stem, name in (("package_pair", "crosstalk_pct"), ("package_pair_long", "crosstalk_3nh_pct")):
        path, table, time = transient_table(folder, stem)
        aggressor = pulse(time, column(table, "v(out_a)", path), PULSE_START, QUIET, NEGATIVE)[1]
        figures[name] = 100.0 * largest_change(time, column(table, "v(out_b)", path), PULSE_START) / aggressor
        if stem == "package_pair":
            figures["aggressor_peak_mv"] = aggressor * 1e3
            for wire in ("vdd", "vss"):
                current = column(table, f"i(lbond_{wire})", path)
                figures[f"bond_{wire}_change_ua"] = largest_change(time, current, PULSE_START) * 1e6
    return figures


BENCHES = {
    "pulse": bench_pulse,
    "cdet_sweep": bench_cdet_sweep,
    "linearity": bench_linearity,
    "jitter": bench_jitter,
    "train": bench_train,
    "stability": bench_stability,
    "startup": bench_startup,
    "package": bench_package,
    "package_pair": bench_package_pair,
}


# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Linear charge range of a gain code
# ------------------------------------------------------------------------------

LINEAR_BOUND_PCT = 5.0   # the linearity row's bound
FEWEST_CHARGES = 3       # a line fit needs three charges


def linear_range(charges, peaks, bound=LINEAR_BOUND_PCT):
    """Largest charge up to which every fit from the smallest charge holds `bound`.

    The fits grow one charge at a time from the three smallest, and the range
    ends before the first fit that misses, so a later fit that happens to pass
    again does not stretch it. The result is 0 when the first fit misses.
    """
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if len(charges) < FEWEST_CHARGES or np.any(np.diff(charges) <= 0):
        raise MeasureError("a linear range needs three or more charges in rising order")
    reach = 0.0
    for count in range(FEWEST_CHARGES, len(charges) + 1):
        if line_error_pct(charges[:count], peaks[:count]) > bound:
            break
        reach = float(charges[count - 1])
    return reach


def bench_charge_sweep(folder):
    charges, peaks = [], []
    index = 0
    while Path(folder, f"sweep{index}.dat").is_file():
        charges.append(read_number(folder, f"sweep_charge{index}", "qin"))
        peaks.append(single_pulse(folder, f"sweep{index}")[3])
        index += 1
    figures = {f"peak{index}_mv": peak * 1e3 for index, peak in enumerate(peaks)}
    figures["error_pct"] = line_error_pct(charges, peaks)
    figures["linear_range_fc"] = linear_range(charges, peaks) * 1e15
    return figures


# ------------------------------------------------------------------------------
# Quiescent figures
# ------------------------------------------------------------------------------

RESTING_VOLTAGE = 1e-3   # V, largest movement of a level at rest
RESTING_CURRENT = 1e-6   # A, the same for a current

QUIESCENT_CURRENTS = (
    ("supply_ma",   "supply_current"),
    ("bias_ma",     "bias_current"),
    ("core_ma",     "core_current"),
    ("follower_ma", "follower_current"),
    ("gain_ma",     "gain_current"),
)

QUIESCENT_LEVELS = (
    ("vbp_v",     "v(vbp)"),
    ("vcas_v",    "v(vcas)"),
    ("vbf_v",     "v(vbf)"),
    ("vbg_v",     "v(vbg)"),
    ("in_v",      "v(in)"),
    ("tia_out_v", "v(tia_out)"),
    ("fol_out_v", "v(fol_out)"),
    ("out_v",     "v(out)"),
)

# figure, upper node, lower node (None is ground)
QUIESCENT_HEADROOM = (
    ("m1_vds_v",                     "v(xcore.drain1)",     None),
    ("m2_vds_v",                     "v(tia_out)",          "v(xcore.drain1)"),
    ("load_vsd_v",                   "v(vdd)",              "v(tia_out)"),
    ("follower_vds_v",               "v(vdd)",              "v(fol_out)"),
    ("follower_sink_vds_v",          "v(fol_out)",          None),
    ("gain_vds_v",                   "v(out)",              "v(xgain.source)"),
    ("gain_vgs_v",                   "v(xgain.gate)",       "v(xgain.source)"),
    ("gain_supply_drop_v",           "v(vdd)",              "v(xgain.vddg)"),
    ("gain_load_drop_v",             "v(xgain.vddg)",       "v(out)"),
    ("gain_degeneration_drop_v",     "v(xgain.source)",     None),
    ("reference_vds_v",              "v(xbias.ref_mid)",    None),
    ("reference_cascode_vds_v",      "v(xbias.vbn)",        "v(xbias.ref_mid)"),
    ("master_sink_vds_v",            "v(xbias.sink_mid)",   None),
    ("master_sink_cascode_vds_v",    "v(xbias.vgp)",        "v(xbias.sink_mid)"),
    ("master_vsd_v",                 "v(vdd)",              "v(xbias.master_mid)"),
    ("master_cascode_vsd_v",         "v(xbias.master_mid)", "v(xbias.vcp)"),
    ("load_diode_vsd_v",             "v(vdd)",              "v(xbias.load_drain)"),
    ("load_shift_vsd_v",             "v(xbias.load_drain)", "v(vbp)"),
    ("load_sink_vds_v",              "v(xbias.load_mid)",   None),
    ("load_sink_cascode_vds_v",      "v(xbias.load_drain)", "v(xbias.load_mid)"),
    ("load_pull_vds_v",              "v(vbp)",              None),
    ("cascode_source_vsd_v",         "v(vdd)",              "v(xbias.cas_mid)"),
    ("cascode_source_cascode_vsd_v", "v(xbias.cas_mid)",    "v(vcas)"),
    ("follower_bias_vsd_v",          "v(vdd)",              "v(xbias.fol_mid)"),
    ("follower_bias_cascode_vsd_v",  "v(xbias.fol_mid)",    "v(vbf)"),
    ("gain_bias_vsd_v",              "v(vdd)",              "v(xbias.gain_mid)"),
    ("gain_bias_cascode_vsd_v",      "v(xbias.gain_mid)",   "v(vbg)"),
)


def resting_value(time, value, tolerance, share=0.5):
    """Time-weighted mean over the last `share` of a run that must be at rest.

    A value that moves by more than `tolerance` over that stretch has not
    settled, and fails.
    """
    start = time[-1] - share * (time[-1] - time[0])
    inside = window(time, start, time[-1])
    movement = float(np.ptp(value[inside]))
    if movement > tolerance:
        raise MeasureError(f"not at rest: moves by {movement:.3g} over the last {share:.0%} of the run")
    return baseline(time, value, start, time[-1])


def bench_quiescent(folder):
    path, table, time = transient_table(folder, "quiescent")

    def rest(name, tolerance=RESTING_VOLTAGE):
        return resting_value(time, column(table, name, path), tolerance)

    figures = {}
    for figure, name in QUIESCENT_CURRENTS:
        figures[figure] = rest(name, RESTING_CURRENT) * 1e3
        if figures[figure] <= 0:
            raise MeasureError(f"{path}: {name} is not positive")
    for figure, name in QUIESCENT_LEVELS:
        figures[figure] = rest(name)
    for figure, upper, lower in QUIESCENT_HEADROOM:
        figures[figure] = rest(upper) - (0.0 if lower is None else rest(lower))
    return figures


# ------------------------------------------------------------------------------
# Overload recovery
# ------------------------------------------------------------------------------

RECOVERY_SHARE = 0.01   # band around the baseline, as a share of the 10 fC peak


def recovery_time(time, value, base, band, start, hold=0.2):
    """Time from `start` until the waveform stays within `band` of the baseline.

    A run that ends before the output is back at `base` fails (settle_time).
    """
    return settle_time(time, value, band, start, hold, target=base)


def bench_overload(folder):
    reference = single_pulse(folder, "overload_reference")[3]
    time, value, base, size, when = single_pulse(folder, "overload")
    band = RECOVERY_SHARE * reference
    after = window(time, when, time[-1])
    return {
        "reference_peak_mv": reference * 1e3,
        "overload_peak_mv": size * 1e3,
        "overload_overshoot_mv": max(float(np.max(value[after] - base)), 0.0) * 1e3,
        "band_mv": band * 1e3,
        "recovery_us": recovery_time(time, value, base, band, PULSE_START) * 1e6,
    }


# ------------------------------------------------------------------------------
# Gain-code change
# ------------------------------------------------------------------------------

CODE_BAND = 1e-3      # V, the start-up row's band
CODE_MERGE = 100e-9   # s, bit edges closer than this are one change
CODE_GUARD = 50e-9    # s, left out before the next change


def gain_codes(supply, bits):
    """Gain code at each sample, with a bit set above half the supply."""
    supply = np.asarray(supply, float)
    codes = np.zeros(len(supply), dtype=int)
    for index, bit in enumerate(bits):
        codes += (np.asarray(bit, float) > 0.5 * supply).astype(int) << index
    return codes


def code_changes(time, codes, merge=CODE_MERGE):
    """(first sample, old code, new code) of each change of gain code.

    Bits that cross half the supply a few picoseconds apart belong to one
    change, so edges closer than `merge` are joined. Code 000 must never occur.
    """
    if np.any(codes == 0):
        raise MeasureError("code 000 occurs, which leaves the loop with no DC path")
    groups = []
    for edge in np.nonzero(np.diff(codes))[0] + 1:
        if groups and time[edge] - time[groups[-1][1]] < merge:
            groups[-1][1] = edge
        else:
            groups.append([edge, edge])
    changes = []
    for first, last in groups:
        old, new = int(codes[first - 1]), int(codes[last])
        if old == new:
            raise MeasureError(f"a bit glitches at {time[first]:.4g} s and leaves code {old}")
        changes.append((int(first), old, new))
    if not changes:
        raise MeasureError("the gain code never changes")
    return changes


def code_change_settling(time, value, changes, band=CODE_BAND, hold=0.2, guard=CODE_GUARD):
    """Settling time and largest excursion after each change: (old, new, s, V).

    Each change is judged up to `guard` before the next one, against the value
    there, which is the new baseline. That stretch must end at rest (see
    settle_time). The guard is needed because the output starts to move as soon
    as a bit edge begins, before the bit crosses half the supply.
    """
    ends = [int(np.searchsorted(time, time[first] - guard)) for first, _, _ in changes[1:]] + [len(time)]
    results = []
    for (first, old, new), end in zip(changes, ends):
        stretch_time, stretch = time[first:end], value[first:end]
        if len(stretch_time) < 3:
            raise MeasureError(f"no samples after the change from code {old} to {new}")
        try:
            settle = settle_time(stretch_time, stretch, band, stretch_time[0], hold)
        except MeasureError as error:
            raise MeasureError(f"change from code {old} to {new}: {error}") from None
        results.append((old, new, settle, float(np.max(np.abs(stretch - stretch[-1])))))
    return results


def bench_code_change(folder):
    path, table, time = transient_table(folder, "code_change")
    bits = [column(table, f"v(g{index})", path) for index in range(3)]
    codes = gain_codes(column(table, "v(vdd)", path), bits)
    settling = code_change_settling(time, column(table, "v(out)", path), code_changes(time, codes))

    figures, seen = {}, {}
    for old, new, settle, excursion in settling:
        name = f"{old}_to_{new}"
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            name += f"_{seen[name]}"
        figures[f"excursion_{name}_mv"] = excursion * 1e3
        figures[f"settle_{name}_us"] = settle * 1e6
    figures["settle_max_us"] = max(settle for _, _, settle, _ in settling) * 1e6
    return figures


BENCHES.update({
    "quiescent": bench_quiescent,
    "overload": bench_overload,
    "code_change": bench_code_change,
    "charge_sweep": bench_charge_sweep,
})


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def parse_figures(text, source):
    """The `name = value` lines of a printout; any such value that is not a finite number fails."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{source}: unparsed figure '{line.strip()}'") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source}: figure {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def run_bench(benches, program, argv=None):
    """Print the figures of the bench named on the command line; 1 if it fails."""
    parser = argparse.ArgumentParser(description="Print a bench's figures from its run folder.")
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        figures = benches[arguments.bench](arguments.dir)
    except MeasureError as error:
        print(f"{program} {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    return run_bench(BENCHES, "measure", argv)


if __name__ == "__main__":
    sys.exit(main())
