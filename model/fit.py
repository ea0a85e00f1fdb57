# ------------------------------------------------------------------------------
# fit.py  channel model parameters from block runs
# ------------------------------------------------------------------------------
"""Fits of the channel model and the statistics of its timing run.

Every fit is linear least squares on a form whose parameters are the model's.
The loop, stage and noise fits check that the form describes the data before
they return.
"""

import math

import numpy as np


class FitError(Exception):
    """Data that the model's form does not describe."""


TWO_POLE_TOLERANCE = 0.05    # largest misfit in the band, share of the DC value
LINE_TOLERANCE = 0.05        # pole pair against its line in Cdet
STAGE_TOLERANCE = 0.05       # stage transfer against its one-pole form
CURVATURE_TOLERANCE = 0.05   # quadratic against the DC transfer, share of the transfer
FLAT_PHASE = 0.02            # rad, a DC value must be real to this


def _solve(columns, target):
    """Least squares over real columns, each scaled to unit norm first so that
    coefficients many decades apart are resolved."""
    matrix = np.vstack(columns).T
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError("a fitted term is zero at every point")
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    return solution / scale


def _band(frequency, response, name):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 5:
        raise FitError(f"{name}: needs five or more frequencies, each with a response")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError(f"{name}: frequencies must be positive and rise")
    if not np.all(np.isfinite(response)):
        raise FitError(f"{name}: a response is not finite")
    return frequency, response


# ------------------------------------------------------------------------------
# Loop transimpedance
# ------------------------------------------------------------------------------

def two_pole(frequency, response):
    """DC value and pole pair of H = dc / (1 + b1 s + b2 s^2).

    The DC value is the lowest frequency's response. The pole pair is fitted
    over the band where |H| stays within 3 dB of it, so poles far above the
    band do not pull it.
    """
    frequency, response = _band(frequency, response, "two-pole fit")
    dc = response[0].real
    if dc <= 0 or abs(math.atan2(response[0].imag, dc)) > FLAT_PHASE:
        raise FitError("two-pole fit: the lowest frequency is not in the flat band")

    inside = np.abs(response) >= dc / math.sqrt(2)
    stop = np.argmin(inside) if not np.all(inside) else len(inside)
    if stop < 5:
        raise FitError("two-pole fit: fewer than five points within 3 dB")
    if np.all(inside):
        raise FitError("two-pole fit: the response never falls 3 dB")
    omega, band = 2 * math.pi * frequency[:stop], response[:stop]

    # dc / H - 1 = b1 j w - b2 w^2
    rest = dc / band - 1
    zeros = np.zeros_like(omega)
    b1, b2 = _solve([np.concatenate([zeros, omega]), np.concatenate([-omega ** 2, zeros])],
                    np.concatenate([rest.real, rest.imag]))
    if b1 <= 0 or b2 <= 0:
        raise FitError(f"two-pole fit: no damped pole pair (b1 {b1:.3g}, b2 {b2:.3g})")

    fitted = dc / (1 + 1j * omega * b1 - omega ** 2 * b2)
    misfit = float(np.max(np.abs(fitted - band)) / dc)
    if misfit > TWO_POLE_TOLERANCE:
        raise FitError(f"two-pole fit: misfit {misfit:.1%} of the DC value in the band")
    return {"dc": float(dc), "b1": float(b1), "b2": float(b2),
            "band_hz": float(frequency[stop - 1]), "misfit": misfit}


def pole_pair_line(cdets, b1s, b2s):
    """b1 and b2 as straight lines in the detector capacitance.

    A shunt-feedback loop's denominator has both coefficients linear in the
    input capacitance, so three capacitances over-determine the two lines.
    """
    cdets, b1s, b2s = (np.asarray(values, float) for values in (cdets, b1s, b2s))
    if len(cdets) < 3 or not len(cdets) == len(b1s) == len(b2s):
        raise FitError("pole-pair line: needs three or more capacitances, each with b1 and b2")
    if len(set(cdets.tolist())) != len(cdets):
        raise FitError("pole-pair line: a capacitance stands twice")
    result = {}
    for name, values in (("b1", b1s), ("b2", b2s)):
        slope, offset = np.polyfit(cdets, values, 1)
        deviation = float(np.max(np.abs(offset + slope * cdets - values) / values))
        if deviation > LINE_TOLERANCE:
            raise FitError(f"pole-pair line: {name} is {deviation:.1%} off its line in Cdet")
        result[name + "_0"], result[name + "_c"] = float(offset), float(slope)
        result[name + "_deviation"] = deviation
    return result


LOOP_ORDER = 4               # poles of the loop's full form
LOOP_TOLERANCE = 0.02        # largest misfit of the full form, share of the DC value
LOOP_ITERATIONS = 8          # reweighted solves of the full form


def loop_transfer(cdets, frequencies, responses, top):
    """DC value, zero and poles of H = dc (1 + a s) / (1 + b1 s + ... + b4 s^4)
    over several detector capacitances, with each b_k = b_k0 + b_kc Cdet.

    The detector sits across the input where the current is injected, so it
    adds sC times the input impedance to the denominator and leaves the
    numerator alone. One zero and four poles up to `top` hold the tail that
    the pole pair of two_pole leaves out. The fit is linear on
    H (1 + sum b_k s^k) = dc + (dc a) s, each equation divided by the last
    solve's denominator (Sanathanan-Koerner), so the error weighs like H's own.
    """
    cdets = np.asarray(cdets, float)
    if len(cdets) < 2 or len(frequencies) != len(cdets) or len(responses) != len(cdets):
        raise FitError("loop fit: needs two or more capacitances, each with a response")
    if len(set(cdets.tolist())) != len(cdets):
        raise FitError("loop fit: a capacitance stands twice")
    bands = []
    for frequency, response in zip(frequencies, responses):
        frequency, response = _band(frequency, response, "loop fit")
        inside = frequency <= top
        if np.count_nonzero(inside) < 2 * LOOP_ORDER + 1:
            raise FitError(f"loop fit: fewer than {2 * LOOP_ORDER + 1} points below the top frequency")
        bands.append((2j * math.pi * frequency[inside], response[inside]))
    weights = [np.ones(len(s)) for s, _ in bands]
    for _ in range(LOOP_ITERATIONS):
        columns, target = [[] for _ in range(2 + 2 * LOOP_ORDER)], []
        for (s, band), cdet, weight in zip(bands, cdets, weights):
            terms = [np.ones_like(s), s] + [-band * s ** k for k in range(1, LOOP_ORDER + 1)]
            terms += [-cdet * band * s ** k for k in range(1, LOOP_ORDER + 1)]
            for column, term in zip(columns, terms):
                column.append(term / weight)
            target.append(band / weight)
        columns = [np.concatenate(column) for column in columns]
        target = np.concatenate(target)
        solution = _solve([np.concatenate([c.real, c.imag]) for c in columns],
                          np.concatenate([target.real, target.imag]))
        dc, offsets, slopes = solution[0], solution[2:2 + LOOP_ORDER], solution[2 + LOOP_ORDER:]
        if dc <= 0:
            raise FitError("loop fit: the DC value is not positive")
        zero = solution[1] / dc
        weights = [np.abs(_loop_denominator(s, offsets + slopes * cdet)) for (s, _), cdet in zip(bands, cdets)]

    misfits = []
    for (s, band), cdet in zip(bands, cdets):
        coefficients = offsets + slopes * cdet
        poles = np.roots(np.concatenate([coefficients[::-1], [1.0]]))
        if np.any(poles.real >= 0):
            raise FitError(f"loop fit: a pole in the right half plane at {cdet:.3g} F")
        fitted = dc * (1 + zero * s) / _loop_denominator(s, coefficients)
        misfits.append(float(np.max(np.abs(fitted - band)) / dc))
    if max(misfits) > LOOP_TOLERANCE:
        raise FitError(f"loop fit: misfit {max(misfits):.1%} of the DC value below {top:g} Hz")
    return {"dc": float(dc), "zero": float(zero), "b_0": [float(value) for value in offsets],
            "b_c": [float(value) for value in slopes], "misfit": max(misfits)}


def _loop_denominator(s, coefficients):
    return 1 + sum(value * s ** (power + 1) for power, value in enumerate(coefficients))


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def _one_pole_solve(s, band, coupled):
    """Gain, pole, coupling and fitted response of the one-pole form."""
    inverse = 1 / band

    columns = [np.ones_like(s), s] + ([1 / s] if coupled else [])
    solution = _solve([np.concatenate([c.real, c.imag]) for c in columns],
                      np.concatenate([inverse.real, inverse.imag]))

    if coupled:
        constant, slope, reciprocal = solution
        # constant = u + slope reciprocal / u with u = 1 / gain
        discriminant = constant ** 2 - 4 * slope * reciprocal
        if discriminant <= 0 or constant <= 0:
            raise FitError("one-pole fit: no real gain for the coupled form")
        u = (constant + math.sqrt(discriminant)) / 2
        gain, tau, coupling = 1 / u, slope / u, u / reciprocal
        fitted = gain * (s * coupling / (1 + s * coupling)) / (1 + s * tau)
    else:
        constant, slope = solution
        if constant <= 0:
            raise FitError("one-pole fit: the gain is not positive")
        gain, tau, coupling = 1 / constant, slope / constant, None
        fitted = gain / (1 + s * tau)
    if tau <= 0 or (coupled and coupling <= 0):
        raise FitError("one-pole fit: a time constant is not positive")
    return gain, tau, coupling, fitted


def _stage_band(frequency, response, top, name):
    frequency, response = _band(frequency, response, name)
    inside = frequency <= top
    if np.count_nonzero(inside) < 5:
        raise FitError(f"{name}: fewer than five points below the top frequency")
    return 2j * math.pi * frequency[inside], response[inside]


def one_pole(frequency, response, top, coupled=False):
    """Gain and pole of H = gain / (1 + s tau), up to `top` Hz.

    A coupled stage also has the high-pass s tc / (1 + s tc) of its coupling
    capacitor, and 1/H = (1 + tau/tc + s tau + 1/(s tc)) / gain is linear in
    three unknowns.
    """
    s, band = _stage_band(frequency, response, top, "one-pole fit")
    gain, tau, coupling, fitted = _one_pole_solve(s, band, coupled)

    misfit = float(np.max(np.abs(fitted - band)) / gain)
    if misfit > STAGE_TOLERANCE:
        raise FitError(f"one-pole fit: misfit {misfit:.1%} of the gain below {top:g} Hz")
    result = {"gain": float(gain), "tau": float(tau), "misfit": misfit}
    if coupled:
        result["coupling_tau"] = float(coupling)
    return result


SLOW_TAU_RANGE = (0.1e-9, 30e-9)    # s, searched time constants of a stage's slow part
SLOW_TAU_STEPS = 61
SLOW_SHARE_TOP = 0.15               # largest searched share of the slow part
SLOW_SHARE_STEPS = 61
SLOW_REFINEMENTS = 3                # finer grids about the best point


def _slow_cost(s, band, coupled, share, slow_tau):
    slow = (1 - share) + share / (1 + s * slow_tau)
    try:
        gain, tau, coupling, fitted = _one_pole_solve(s, band / slow, coupled)
    except FitError:
        return math.inf, None
    return float(np.sum(np.abs(fitted * slow - band) ** 2) / gain ** 2), (gain, tau, coupling, fitted * slow)


def slow_pole(frequency, response, top, coupled=False):
    """Gain, pole and slow part of H = gain ((1 - share) + share / (1 + s ts)) / (1 + s tau).

    The slow part is a pole-zero pair that takes `share` of the gain away
    above 1/ts. It holds the pulse's tail at a few percent of the peak, which
    a single pole leaves out. For a given share and ts the rest is the
    one-pole form, linear as in one_pole, so the pair is taken from a grid
    and refined on finer grids about the best point.
    """
    s, band = _stage_band(frequency, response, top, "slow-pole fit")
    logs = np.linspace(*np.log(SLOW_TAU_RANGE), SLOW_TAU_STEPS)
    shares = np.linspace(0.0, SLOW_SHARE_TOP, SLOW_SHARE_STEPS)
    best = (math.inf, None, None, None)
    for _ in range(SLOW_REFINEMENTS + 1):
        for share in shares:
            for logarithm in logs:
                cost, found = _slow_cost(s, band, coupled, share, math.exp(logarithm))
                if cost < best[0]:
                    best = (cost, share, logarithm, found)
        _, share, logarithm, _ = best
        if share is None:
            raise FitError("slow-pole fit: no share and time constant give a stage")
        log_step, share_step = logs[1] - logs[0], shares[1] - shares[0]
        logs = np.linspace(logarithm - log_step, logarithm + log_step, 11)
        shares = np.clip(np.linspace(share - share_step, share + share_step, 11), 0.0, SLOW_SHARE_TOP)

    _, share, logarithm, (gain, tau, coupling, fitted) = best
    misfit = float(np.max(np.abs(fitted - band)) / gain)
    if misfit > STAGE_TOLERANCE:
        raise FitError(f"slow-pole fit: misfit {misfit:.1%} of the gain below {top:g} Hz")
    result = {"gain": float(gain), "tau": float(tau), "share": float(share), "slow_tau": math.exp(logarithm),
              "misfit": misfit}
    if coupled:
        result["coupling_tau"] = float(coupling)
    return result


def curvature(swing, transfer, points):
    """Signed curvature k of transfer = a (x + k x^2) at the given swings.

    `swing` and `transfer` are a DC transfer as changes from the quiescent
    point. A positive k with a positive slope a is an expanding stage.
    """
    swing, transfer, points = (np.asarray(values, float) for values in (swing, transfer, points))
    if len(swing) < 2 or swing.shape != transfer.shape or np.any(np.diff(swing) <= 0):
        raise FitError("curvature: the transfer must have two or more rising swings")
    if len(points) < 2 or np.any(points <= 0) or points.max() > swing[-1] or points.min() < swing[0]:
        raise FitError("curvature: the points must be positive and inside the transfer")
    rest = np.interp(0.0, swing, transfer)
    values = np.interp(points, swing, transfer) - rest
    linear, square = _solve([points, points ** 2], values)
    if linear == 0:
        raise FitError("curvature: the transfer has no slope")
    curvature = square / linear

    # The quadratic must hold over the whole swing that it stands for, and
    # must not fold back inside it.
    used = (swing >= points.min()) & (swing <= points.max())
    if np.count_nonzero(used) < 2:
        raise FitError("curvature: the transfer has too few samples inside the swing")
    x = swing[used]
    actual = transfer[used] - rest
    if np.any(actual == 0):
        raise FitError("curvature: the transfer is flat inside the swing")
    misfit = float(np.max(np.abs(linear * (x + curvature * x ** 2) - actual) / np.abs(actual)))
    if misfit > CURVATURE_TOLERANCE:
        raise FitError(f"curvature: misfit {misfit:.1%} of the transfer over the swing")
    if curvature != 0 and 0 < -1 / (2 * curvature) < points.max():
        raise FitError("curvature: the quadratic turns back inside the swing")
    return {"slope": float(linear), "curvature": float(curvature), "misfit": misfit}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def one_pole_median(corner, low, high):
    """Frequency that halves the power of a one-pole spectrum between low and high."""
    return corner * math.tan((math.atan(high / corner) + math.atan(low / corner)) / 2)


def noise_source(frequency, density, low, high):
    """RMS and correlation time of a one-pole source with the output's noise.

    `density` is the output noise in V/sqrt(Hz). The corner fc is the one whose
    one-pole spectrum halves its power between low and high at the frequency
    where the output's noise does. The source's total RMS is set so that its
    power between low and high equals the output's, a band share of
    (2/pi)(atan(high/fc) - atan(low/fc)).
    """
    frequency, density = (np.asarray(values, float) for values in (frequency, density))
    if len(frequency) < 5 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise FitError("noise: needs five or more rising frequencies, each with a density")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise FitError("noise: a density is negative or not finite")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    frequency, power = frequency[inside], density[inside] ** 2
    if len(frequency) < 5:
        raise FitError("noise: fewer than five frequencies in the band")

    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)])
    band_rms = math.sqrt(cumulative[-1])
    if band_rms <= 0:
        raise FitError("noise: no power in the band")
    median = float(np.interp(cumulative[-1] / 2, cumulative, frequency))

    # the median rises with the corner, so bisect in log frequency
    below, above = low * 1e-3, high * 1e3
    if not one_pole_median(below, low, high) < median < one_pole_median(above, low, high):
        raise FitError(f"noise: no one-pole spectrum has its median at {median:.4g} Hz")
    for _ in range(200):
        corner = math.sqrt(below * above)
        if one_pole_median(corner, low, high) < median:
            below = corner
        else:
            above = corner
    share = 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))
    return {"band_rms": band_rms, "median_hz": median, "corner_hz": corner,
            "rms": band_rms / math.sqrt(share), "tau": 1 / (2 * math.pi * corner)}


# ------------------------------------------------------------------------------
# Charge set
# ------------------------------------------------------------------------------

LANDAU_MODE = -0.22278   # most probable value of the standard Landau density


def landau(count, most_probable, width, seed):
    """Landau-distributed values, `most_probable` at the peak, scale `width`.

    Chambers-Mallows-Stuck draws the stable law of index 1 and skewness 1.
    (pi/2) X + ln(pi/2) is then the standard Landau variable.
    """
    if count < 1 or width <= 0:
        raise FitError("landau: needs a positive count and width")
    generator = np.random.default_rng(seed)
    angle = generator.uniform(-math.pi / 2, math.pi / 2, count)
    weight = generator.exponential(1.0, count)
    half = math.pi / 2 + angle
    stable = 2 / math.pi * (half * np.tan(angle) - np.log(math.pi / 2 * weight * np.cos(angle) / half))
    standard = math.pi / 2 * stable + math.log(math.pi / 2)
    return most_probable + width * (standard - LANDAU_MODE)


def charge_set(count, most_probable, width, low, high, seed):
    """`count` Landau charges inside [low, high]; those outside are drawn again."""
    if not low < most_probable < high:
        raise FitError("charge set: the most probable value lies outside the range")
    generator_seed, kept = seed, []
    while sum(len(part) for part in kept) < count:
        values = landau(count, most_probable, width, generator_seed)
        kept.append(values[(values >= low) & (values <= high)])
        generator_seed += 1
    return np.concatenate(kept)[:count]


# ------------------------------------------------------------------------------
# Timing statistics
# ------------------------------------------------------------------------------

def walk_and_jitter(clean, noisy):
    """Time walk (spread of the noise-free crossings) and jitter (RMS about
    its mean of the noise's shift of each crossing), in the unit of the inputs."""
    clean, noisy = np.asarray(clean, float), np.asarray(noisy, float)
    if len(clean) < 2 or clean.shape != noisy.shape:
        raise FitError("timing: needs two or more events, each with both crossings")
    if not (np.all(np.isfinite(clean)) and np.all(np.isfinite(noisy))):
        raise FitError("timing: a crossing is not finite")
    return float(np.ptp(clean)), float(np.std(noisy - clean))


# ------------------------------------------------------------------------------
# Discriminator
# ------------------------------------------------------------------------------

FEWEST_POINTS = 5            # overdrives a delay table needs


def delay_table(overdrive, delay):
    """The measured delays as a table for the model, after checking that the
    overdrives are positive and rise and that every delay is finite and
    positive. The units are the caller's."""
    overdrive, delay = (np.asarray(values, float) for values in (overdrive, delay))
    if overdrive.ndim != 1 or overdrive.shape != delay.shape or len(overdrive) < FEWEST_POINTS:
        raise FitError(f"delay table: needs {FEWEST_POINTS} or more overdrives, each with a delay")
    if not (np.all(np.isfinite(overdrive)) and np.all(np.isfinite(delay))):
        raise FitError("delay table: a value is not finite")
    if np.any(overdrive <= 0):
        raise FitError("delay table: an overdrive is not positive")
    if np.any(np.diff(overdrive) <= 0):
        raise FitError("delay table: the overdrives do not rise")
    if np.any(delay <= 0):
        raise FitError("delay table: a delay is not positive")
    return {"overdrive": overdrive, "delay": delay}


def delay_at(table, overdrive):
    """Delay at an overdrive, linear in ln(overdrive) between the table's
    points and held at the end values outside them, as in the model."""
    logarithm = np.log(np.asarray(overdrive, float))
    return np.interp(logarithm, np.log(table["overdrive"]), table["delay"])


def zero_rate(rates, levels):
    """A level at zero ramp rate, by a straight line through levels taken at
    two or more rates. A slow ramp still passes the level by its rate times
    the comparator's delay before the output switches."""
    rates, levels = (np.asarray(values, float) for values in (rates, levels))
    if len(rates) < 2 or rates.shape != levels.shape:
        raise FitError("zero rate: needs two or more rates, each with a level")
    if not (np.all(np.isfinite(rates)) and np.all(np.isfinite(levels))) or np.any(rates <= 0):
        raise FitError("zero rate: a rate is not positive or a value is not finite")
    if len(set(rates.tolist())) != len(rates):
        raise FitError("zero rate: a rate stands twice")
    return float(np.polyfit(rates, levels, 1)[1])


# ------------------------------------------------------------------------------
# Time-over-threshold correction
# ------------------------------------------------------------------------------

CORRECTION_ORDER = 2         # leading = sum of c_i ln(ToT)^i, i = 0 to this
MONOTONIC_POINTS = 200


def walk_correction(tot, leading, order=CORRECTION_ORDER):
    """Coefficients c_0 ... c_order of leading = sum c_i ln(tot)^i.

    The units are the caller's (ToT in ns and leading edge in ps in the
    bench, so the logarithm is of ToT / 1 ns), and each c_i comes in the unit
    of the leading edge. The fitted curve must fall as the ToT rises over the
    whole fitted range, because a larger pulse is never later.
    """
    tot, leading = (np.asarray(values, float) for values in (tot, leading))
    if tot.ndim != 1 or tot.shape != leading.shape or len(tot) < 2 * (order + 1):
        raise FitError(f"ToT correction: needs {2 * (order + 1)} or more events, each with ToT and leading edge")
    if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(leading))):
        raise FitError("ToT correction: a value is not finite")
    if np.any(tot <= 0):
        raise FitError("ToT correction: a ToT is not positive")
    if np.ptp(tot) == 0:
        raise FitError("ToT correction: every event has the same ToT")
    coefficients = _solve([np.log(tot) ** power for power in range(order + 1)], leading)
    span = np.linspace(tot.min(), tot.max(), MONOTONIC_POINTS)
    if np.any(np.diff(correction_at(coefficients, span)) > 0):
        raise FitError("ToT correction: the fitted leading edge rises with ToT")
    return [float(value) for value in coefficients]


def correction_at(coefficients, tot):
    logarithm = np.log(np.asarray(tot, float))
    return sum(value * logarithm ** power for power, value in enumerate(coefficients))


def corrected(coefficients, tot, leading):
    """Leading edges less the correction at their ToT."""
    tot, leading = (np.asarray(values, float) for values in (tot, leading))
    if tot.shape != leading.shape or len(tot) == 0:
        raise FitError("ToT correction: needs a ToT for each leading edge")
    if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(leading))) or np.any(tot <= 0):
        raise FitError("ToT correction: a ToT is not positive or a value is not finite")
    return leading - correction_at(coefficients, tot)


def largest_deviation(values):
    """Largest distance of a value from the mean of all of them."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise FitError("deviation: needs two or more finite values")
    return float(np.max(np.abs(values - np.mean(values))))


# ------------------------------------------------------------------------------
# Correction on the model's own pulse shape
# ------------------------------------------------------------------------------

def scan_correction(scan_tot, scan_leading, tot, leading):
    """Offset a and scale b of leading = a + b g(tot).

    g is the leading edge against ToT of the model's own noiseless charge
    scan, interpolated linearly, so the correction bends as the crossing of
    a scaled pulse does and holds below the charges of a Landau set. Past
    the scan's ends g goes on along the slope of its last interval. a and b
    are fitted on `tot` and `leading` by least squares. The units are the
    caller's.
    """
    scan_tot, scan_leading, tot, leading = (np.asarray(values, float)
                                            for values in (scan_tot, scan_leading, tot, leading))
    if scan_tot.ndim != 1 or scan_tot.shape != scan_leading.shape or len(scan_tot) < 3:
        raise FitError("scan correction: the scan needs three or more charges, each with ToT and leading edge")
    if not (np.all(np.isfinite(scan_tot)) and np.all(np.isfinite(scan_leading))):
        raise FitError("scan correction: a scan value is not finite")
    if np.any(np.diff(scan_tot) <= 0) or np.any(np.diff(scan_leading) >= 0):
        raise FitError("scan correction: the scan's ToT must rise and its leading edge fall")
    if tot.ndim != 1 or tot.shape != leading.shape or len(tot) < 4:
        raise FitError("scan correction: needs four or more events, each with ToT and leading edge")
    if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(leading))):
        raise FitError("scan correction: a value is not finite")
    shape = {"scan_tot": scan_tot, "scan_leading": scan_leading}
    g = scan_shape(shape, tot)
    if np.ptp(g) == 0:
        raise FitError("scan correction: every event has the same ToT")
    offset, scale = _solve([np.ones_like(g), g], leading)
    if scale <= 0:
        raise FitError(f"scan correction: the scale {scale:.3g} is not positive")
    return {"offset": float(offset), "scale": float(scale), "scan_tot": scan_tot, "scan_leading": scan_leading}


def scan_shape(correction, tot):
    """g(tot), the scan's leading edge at a ToT."""
    tot = np.asarray(tot, float)
    scan_tot, scan_leading = correction["scan_tot"], correction["scan_leading"]
    inside = np.interp(tot, scan_tot, scan_leading)
    low = scan_leading[0] + (tot - scan_tot[0]) * (scan_leading[1] - scan_leading[0]) / (scan_tot[1] - scan_tot[0])
    high = scan_leading[-1] + (tot - scan_tot[-1]) * (scan_leading[-1] - scan_leading[-2]) / (scan_tot[-1] - scan_tot[-2])
    return np.where(tot < scan_tot[0], low, np.where(tot > scan_tot[-1], high, inside))


def scan_corrected(correction, tot, leading):
    """Leading edges less a + b g(tot)."""
    tot, leading = (np.asarray(values, float) for values in (tot, leading))
    if tot.shape != leading.shape or len(tot) == 0:
        raise FitError("scan correction: needs a ToT for each leading edge")
    if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(leading))):
        raise FitError("scan correction: a value is not finite")
    return leading - (correction["offset"] + correction["scale"] * scan_shape(correction, tot))
