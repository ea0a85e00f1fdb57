# ------------------------------------------------------------------------------
# disc_measure.py  discriminator figures from bench data
# ------------------------------------------------------------------------------
"""Figures of the discriminator benches, printed as `name = value`.

Usage: python3 benches/disc_measure.py BENCH [--dir RUN_FOLDER]
"""

import math
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

SENSOR_START = 5e-9                  # s, t0 of bench_sensor in the discriminator decks
HIT_CHARGES = (0, 3, 10, 20, 40)     # fC, disc_hits.sp
TOT_CHARGES = (3, 10, 20, 40)        # fC, where ToT must rise
EXPECTED_HITS = {0: 0, 3: 1, 40: 1}  # fC: hits for one pulse
PULSE_CHARGE = 10.0                  # fC, qin of the jitter deck and the threshold's pulse run


# ------------------------------------------------------------------------------
# Hits
# ------------------------------------------------------------------------------

def hit_edges(time, hit, supply):
    """Leading and trailing edges of every hit, at half the output supply.

    A hit that is high when the run starts, or still high when it ends,
    counts as a hit with no edge on that side.
    """
    high = hit > 0.5 * supply
    edges = np.flatnonzero(high[1:] != high[:-1])
    crossings = []
    for index in edges:
        level = 0.5 * supply[index]
        fraction = (level - hit[index]) / (hit[index + 1] - hit[index])
        crossings.append((time[index] + fraction * (time[index + 1] - time[index]), bool(high[index + 1])))
    pulses, start = [], (math.nan if high[0] else None)
    for moment, rising in crossings:
        if rising:
            start = moment
        elif start is not None:
            pulses.append((start, moment))
            start = None
    if start is not None:
        pulses.append((start, math.nan))
    return pulses


def charge_hits(folder, charge):
    path, table, time = measure.transient_table(folder, f"disc_hits_{charge}")
    supply = measure.column(table, "v(vddd)", path)
    return hit_edges(time, measure.column(table, "v(hit)", path), supply)


def bench_disc_hits(folder):
    """Hits, leading edge and ToT for one pulse of each charge on one channel."""
    figures, leading, tot = {}, {}, {}
    errors = 0
    for charge in HIT_CHARGES:
        pulses = charge_hits(folder, charge)
        figures[f"hits_{charge}fc"] = len(pulses)
        if charge in EXPECTED_HITS:
            errors += abs(len(pulses) - EXPECTED_HITS[charge])
        # A hit already high at the start, or still high at the end, has no
        # leading edge or no ToT, so the charge counts as giving neither.
        if pulses and charge in TOT_CHARGES and not any(math.isnan(edge) for edge in pulses[0]):
            start, stop = pulses[0]
            leading[charge] = start - SENSOR_START
            tot[charge] = stop - start
            figures[f"leading_{charge}fc_ns"] = leading[charge] * 1e9
            figures[f"tot_{charge}fc_ns"] = tot[charge] * 1e9
    figures["hit_errors"] = errors

    # A missing hit has no ToT, so the rise across it is taken as zero.
    ratios = []
    for low, high in zip(TOT_CHARGES, TOT_CHARGES[1:]):
        ratios.append(tot[high] / tot[low] if low in tot and high in tot else 0.0)
    figures["tot_ratio_min"] = min(ratios)
    if TOT_CHARGES[0] in leading and TOT_CHARGES[-1] in leading:
        figures["walk_raw_ps"] = (leading[TOT_CHARGES[0]] - leading[TOT_CHARGES[-1]]) * 1e12
    return figures


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE_BAND = (1e6, 5e9)      # Hz
GAIN_FREQUENCY = 50e6        # Hz, above the loop and below the preamplifier's pole
HIT_RATE = 100.0             # Hz, the noise-hit rate of min_threshold


def integral(value, frequency):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(frequency)))


def bench_disc_jitter(folder):
    """Leading-edge jitter and the lowest threshold with 100 Hz of noise hits.

    The noise at the preamplifier's output is referred to out by the
    preamplifier's gain at 50 MHz. The jitter is that rms over the slope of
    out where it crosses the threshold. The lowest threshold is Rice's
    estimate, rate = nu0 exp(-Vth^2 / 2 sigma^2), with nu0 from the moments of
    the same spectrum, so it is an estimate.
    """
    threshold = measure.read_number(folder, "disc_jitter_op", "threshold_v")

    path = Path(folder, "disc_jitter_ac.dat")
    table = measure.read_table(path)
    frequency = measure.column(table, "frequency", path)
    out = measure.phasor(table, "v(out)", path)
    preamp = measure.phasor(table, "v(xdut.xdisc.pre_n)", path) - measure.phasor(table, "v(xdut.xdisc.pre_p)", path)
    gain = float(np.interp(GAIN_FREQUENCY, frequency, np.abs(preamp / out)))

    path = Path(folder, "disc_jitter_noise.dat")
    table = measure.read_table(path)
    frequency = measure.column(table, "frequency", path)
    density = measure.column(table, "onoise_spectrum", path)
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"{path}: too few points in the noise band")
    power = density[band] ** 2
    moment0 = integral(power, frequency[band])
    moment2 = integral(power * frequency[band] ** 2, frequency[band])
    sigma = math.sqrt(moment0) / gain
    rate0 = math.sqrt(moment2 / moment0)

    time, out = measure.waveform(folder, "disc_jitter_tran")
    base, size, peak_time = measure.pulse(time, out, SENSOR_START, measure.QUIET, measure.NEGATIVE)
    crossing = measure.crossing(time, out, base - threshold, SENSOR_START, peak_time, rising=False)
    slope = abs(np.interp(crossing + 5e-12, time, out) - np.interp(crossing - 5e-12, time, out)) / 10e-12
    if slope <= 0:
        raise MeasureError("disc_jitter_tran: no slope at the threshold")

    gain_mv_per_fc = size * 1e3 / PULSE_CHARGE
    lowest = sigma * math.sqrt(2 * math.log(rate0 / HIT_RATE))
    return {
        "threshold_mv": threshold * 1e3,
        "preamp_gain": gain,
        "noise_mv": sigma * 1e3,
        "noise_rate0_mhz": rate0 * 1e-6,
        "slope_mv_per_ns": slope * 1e-6,
        "jitter_ps": sigma / slope * 1e12,
        "gain_mv_per_fc": gain_mv_per_fc,
        "min_threshold_mv": lowest * 1e3,
        "min_threshold_fc": lowest * 1e3 / gain_mv_per_fc,
    }


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

RAMP_START = 10e-9           # s, disc_threshold.sp


def bench_disc_threshold(folder):
    """Threshold as the fall of out below its baseline when hit rises on a
    slow ramp, and in fC through the charge gain of a 10 fC pulse."""
    time, out = measure.waveform(folder, "disc_threshold_pulse")
    size = measure.pulse(time, out, SENSOR_START, measure.QUIET, measure.NEGATIVE)[1]
    gain_mv_per_fc = size * 1e3 / PULSE_CHARGE

    path, table, time = measure.transient_table(folder, "disc_threshold_ramp")
    out = measure.column(table, "v(out)", path)
    hit = measure.column(table, "v(hit)", path)
    supply = measure.column(table, "v(vddd)", path)
    base = measure.baseline(time, out, 0.5 * RAMP_START, RAMP_START)
    pulses = hit_edges(time, hit, supply)
    if not pulses or math.isnan(pulses[0][0]):
        raise MeasureError(f"{path}: no hit on the ramp")
    level = np.interp(pulses[0][0], time, out)
    threshold = (base - level) * 1e3
    return {
        "gain_mv_per_fc": gain_mv_per_fc,
        "threshold_mv": threshold,
        "threshold_fc": threshold / gain_mv_per_fc,
        "ramp_hits": len(pulses),
    }


# ------------------------------------------------------------------------------
# Input capacitance
# ------------------------------------------------------------------------------

CAP_FREQUENCY = 300e6        # Hz


def bench_disc_cap(folder):
    """Capacitance the discriminator adds at out: the imaginary part of the
    difference of the two channels' admittances at 300 MHz, over omega."""
    path = Path(folder, "disc_cap.dat")
    table = measure.read_table(path)
    frequency = measure.column(table, "frequency", path)
    with_disc = measure.phasor(table, "v(out_le)", path)
    without = measure.phasor(table, "v(out_ch)", path)
    admittance = 1 / with_disc - 1 / without
    index = int(np.argmin(np.abs(frequency - CAP_FREQUENCY)))
    if abs(frequency[index] - CAP_FREQUENCY) > 0.05 * CAP_FREQUENCY:
        raise MeasureError(f"{path}: no point near 300 MHz")
    return {
        "input_cap_ff": admittance[index].imag / (2 * math.pi * frequency[index]) * 1e15,
        "input_conductance_us": admittance[index].real * 1e6,
    }


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

PACKAGE_EXPECTED_HITS = {0: 0, 3: 1, 40: 1, 200: 1}   # fC: hits for one pulse


def bench_package_hits(folder):
    """Hits for one pulse of each charge with the channel on its bond wires,
    the hit taken against the chip's own vss."""
    figures, errors = {}, 0
    for charge, expected in PACKAGE_EXPECTED_HITS.items():
        path, table, time = measure.transient_table(folder, f"package_hits_{charge}")
        supply = measure.column(table, "vddd_local", path)
        pulses = hit_edges(time, measure.column(table, "hit_local", path), supply)
        figures[f"hits_{charge}fc"] = len(pulses)
        errors += abs(len(pulses) - expected)
        if pulses and not any(math.isnan(edge) for edge in pulses[0]):
            figures[f"tot_{charge}fc_ns"] = (pulses[0][1] - pulses[0][0]) * 1e9
    figures["hit_errors"] = errors
    return figures


BENCHES = {
    "disc_hits": bench_disc_hits,
    "package_hits": bench_package_hits,
    "disc_jitter": bench_disc_jitter,
    "disc_threshold": bench_disc_threshold,
    "disc_cap": bench_disc_cap,
}


def main(argv=None):
    return measure.run_bench(BENCHES, "disc_measure", argv)


if __name__ == "__main__":
    sys.exit(main())
