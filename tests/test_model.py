# ------------------------------------------------------------------------------
# test_model.py  model fits, charge set, timing and Icarus runs
# ------------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit      # noqa: E402
import model    # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(6, 10, 201)
S = 2j * math.pi * FREQUENCY


# ------------------------------------------------------------------------------
# Loop fits
# ------------------------------------------------------------------------------

def two_pole_response(dc=4953.0, f0=430e6, q=0.66):
    omega = 2 * math.pi * f0
    return dc / (1 + S / (q * omega) + (S / omega) ** 2), dc, 1 / (q * omega), 1 / omega ** 2


def test_two_pole_recovers_dc_and_pole_pair():
    response, dc, b1, b2 = two_pole_response()
    result = fit.two_pole(FREQUENCY, response)
    assert result["dc"] == pytest.approx(dc, rel=0.01)
    assert result["b1"] == pytest.approx(b1, rel=0.01)
    assert result["b2"] == pytest.approx(b2, rel=0.01)


def test_two_pole_separates_a_doubled_q():
    low = fit.two_pole(FREQUENCY, two_pole_response(q=0.5)[0])
    high = fit.two_pole(FREQUENCY, two_pole_response(q=1.0)[0])
    assert high["b1"] == pytest.approx(low["b1"] / 2, rel=0.01)
    assert high["b2"] == pytest.approx(low["b2"], rel=0.01)


def test_two_pole_rejects_an_inverted_response():
    with pytest.raises(fit.FitError):
        fit.two_pole(FREQUENCY, -two_pole_response()[0])


def test_two_pole_rejects_a_response_of_another_form():
    # a lightly damped pair behind a far real pole, which no single pair fits
    response = two_pole_response(q=3.0)[0] / (1 + S / (2 * math.pi * 300e6))
    with pytest.raises(fit.FitError):
        fit.two_pole(FREQUENCY, response)


@pytest.mark.parametrize("damage", ["nan", "short", "falling"])
def test_two_pole_rejects_garbled_input(damage):
    response = two_pole_response()[0].copy()
    frequency = FREQUENCY.copy()
    if damage == "nan":
        response[10] = np.nan
    elif damage == "short":
        frequency, response = frequency[:4], response[:4]
    else:
        frequency = frequency[::-1]
    with pytest.raises(fit.FitError):
        fit.two_pole(frequency, response)


def test_pole_pair_line_recovers_slopes():
    cdets = [0.5e-12, 1.8e-12, 3.8e-12]
    result = fit.pole_pair_line(cdets, [4.3e-10 + 73 * c for c in cdets], [5.7e-20 + 4.6e-8 * c for c in cdets])
    assert result["b1_0"] == pytest.approx(4.3e-10, rel=0.01)
    assert result["b1_c"] == pytest.approx(73, rel=0.01)
    assert result["b2_0"] == pytest.approx(5.7e-20, rel=0.01)
    assert result["b2_c"] == pytest.approx(4.6e-8, rel=0.01)


def test_pole_pair_line_rejects_a_bent_set():
    cdets = [0.5e-12, 1.8e-12, 3.8e-12]
    with pytest.raises(fit.FitError):
        fit.pole_pair_line(cdets, [4.3e-10, 8.0e-10, 7.0e-10], [1e-19, 2e-19, 3e-19])


def test_pole_pair_line_rejects_a_repeated_capacitance():
    with pytest.raises(fit.FitError):
        fit.pole_pair_line([1e-12, 1e-12, 2e-12], [1e-10, 1e-10, 2e-10], [1e-19, 1e-19, 2e-19])


LOOP_CDETS = (0.5e-12, 1.8e-12, 3.8e-12)
LOOP_ZERO = 3.6e-10
LOOP_OFFSETS = np.array([8.0e-10, 2.1e-19, 1.8e-29, 5.0e-40])
LOOP_SLOPES = np.array([68.0, 7.7e-8, 1.7e-17, 6.2e-28])


def loop_responses(zero=LOOP_ZERO, offsets=LOOP_OFFSETS):
    responses = []
    for cdet in LOOP_CDETS:
        coefficients = offsets + LOOP_SLOPES * cdet
        denominator = 1 + sum(value * S ** (power + 1) for power, value in enumerate(coefficients))
        responses.append(4953.0 * (1 + zero * S) / denominator)
    return [FREQUENCY] * len(LOOP_CDETS), responses


def test_loop_transfer_recovers_zero_and_poles():
    result = fit.loop_transfer(LOOP_CDETS, *loop_responses(), 2e9)
    assert result["dc"] == pytest.approx(4953.0, rel=1e-6)
    assert result["zero"] == pytest.approx(LOOP_ZERO, rel=0.01)
    assert result["b_0"] == pytest.approx(LOOP_OFFSETS, rel=0.01)
    assert result["b_c"] == pytest.approx(LOOP_SLOPES, rel=0.01)
    assert result["misfit"] < 1e-4


def test_loop_transfer_rejects_a_loop_whose_numerator_moves_with_cdet():
    frequencies, responses = loop_responses()
    # a second zero near the band at 3.8 pF alone, which no shared numerator follows
    responses[2] = responses[2] * (1 + S / (2 * math.pi * 300e6))
    with pytest.raises(fit.FitError):
        fit.loop_transfer(LOOP_CDETS, frequencies, responses, 2e9)


@pytest.mark.parametrize("damage", ["twice", "short", "unpaired"])
def test_loop_transfer_rejects_bad_sets(damage):
    cdets, (frequencies, responses) = list(LOOP_CDETS), loop_responses()
    if damage == "twice":
        cdets[1] = cdets[0]
    elif damage == "short":
        frequencies = [frequency[:6] for frequency in frequencies]
        responses = [response[:6] for response in responses]
    else:
        responses = responses[:2]
    with pytest.raises(fit.FitError):
        fit.loop_transfer(cdets, frequencies, responses, 2e9)


# ------------------------------------------------------------------------------
# Stage fits
# ------------------------------------------------------------------------------

def test_one_pole_recovers_gain_and_pole():
    tau = 1 / (2 * math.pi * 4e9)
    result = fit.one_pole(FREQUENCY, 0.86 / (1 + S * tau), 1e9)
    assert result["gain"] == pytest.approx(0.86, rel=0.01)
    assert result["tau"] == pytest.approx(tau, rel=0.01)


def test_one_pole_recovers_a_coupled_stage():
    tau, coupling = 1 / (2 * math.pi * 1.26e9), 0.42e-6
    response = 2.15 * (S * coupling / (1 + S * coupling)) / (1 + S * tau)
    result = fit.one_pole(FREQUENCY, response, 1e9, coupled=True)
    assert result["gain"] == pytest.approx(2.15, rel=0.01)
    assert result["tau"] == pytest.approx(tau, rel=0.01)
    assert result["coupling_tau"] == pytest.approx(coupling, rel=0.01)


def slow_response(share, slow_tau, tau, gain=2.17, coupling=None):
    response = gain * ((1 - share) + share / (1 + S * slow_tau)) / (1 + S * tau)
    if coupling is not None:
        response = response * S * coupling / (1 + S * coupling)
    return response


def test_slow_pole_recovers_the_slow_part_of_a_coupled_stage():
    tau, slow_tau, coupling = 7e-11, 2e-9, 4.4e-7
    result = fit.slow_pole(FREQUENCY, slow_response(0.036, slow_tau, tau, coupling=coupling), 1e9, coupled=True)
    assert result["gain"] == pytest.approx(2.17, rel=1e-3)
    assert result["tau"] == pytest.approx(tau, rel=0.02)
    assert result["share"] == pytest.approx(0.036, rel=0.02)
    assert result["slow_tau"] == pytest.approx(slow_tau, rel=0.02)
    assert result["coupling_tau"] == pytest.approx(coupling, rel=0.01)


def test_slow_pole_finds_no_slow_part_in_a_one_pole_stage():
    tau = 1 / (2 * math.pi * 4e9)
    result = fit.slow_pole(FREQUENCY, 0.86 / (1 + S * tau), 1e9)
    assert result["share"] < 1e-3
    assert result["tau"] == pytest.approx(tau, rel=0.01)


def test_slow_pole_rejects_a_stage_of_another_form():
    # a lightly damped pair, which neither a pole nor a slow part follows
    omega = 2 * math.pi * 500e6
    with pytest.raises(fit.FitError):
        fit.slow_pole(FREQUENCY, 0.86 / (1 + S / (5 * omega) + (S / omega) ** 2), 1e9)


def test_one_pole_rejects_an_inverting_stage_left_unsigned():
    tau = 1 / (2 * math.pi * 1.26e9)
    with pytest.raises(fit.FitError):
        fit.one_pole(FREQUENCY, -2.15 / (1 + S * tau), 1e9)


def test_curvature_keeps_its_sign():
    swing = np.linspace(0, 0.3, 301)
    points = [0.0116, 0.0385, 0.077, 0.154]
    expanding = fit.curvature(swing, 2.1 * (swing + 0.08 * swing ** 2), points)
    compressing = fit.curvature(swing, 2.1 * (swing - 0.08 * swing ** 2), points)
    assert expanding["curvature"] == pytest.approx(0.08, rel=0.01)
    assert compressing["curvature"] == pytest.approx(-0.08, rel=0.01)
    assert expanding["slope"] == pytest.approx(2.1, rel=0.01)


def test_curvature_misfit_of_an_exact_quadratic_is_small():
    swing = np.linspace(0, 0.3, 301)
    points = [0.0116, 0.0385, 0.077, 0.154]
    result = fit.curvature(swing, 2.1 * (swing + 0.08 * swing ** 2), points)
    assert result["misfit"] < 1e-3


@pytest.mark.parametrize("where", ["small swing", "large swing"])
def test_curvature_misfit_beyond_the_bound_fails_at_either_end(where):
    swing = np.linspace(0, 0.3, 3001)
    points = [0.0116, 0.0385, 0.077, 0.154]
    if where == "small swing":
        # gain 12% low below 20 mV, a step that no quadratic follows
        transfer = np.where(swing < 0.02, 1.85 * swing, 2.1 * swing - 0.005)
    else:
        # hard clipping above 120 mV
        transfer = 2.1 * np.minimum(swing, 0.12)
    with pytest.raises(fit.FitError, match="misfit"):
        fit.curvature(swing, transfer, points)


def test_curvature_within_the_bound_passes_just_below_it():
    swing = np.linspace(0, 0.3, 3001)
    points = [0.0116, 0.0385, 0.077, 0.154]
    transfer = 2.1 * (swing + 0.08 * swing ** 2) * (1 + 0.02 * np.sin(swing / 0.154 * 6))
    assert fit.curvature(swing, transfer, points)["misfit"] < fit.CURVATURE_TOLERANCE


def test_curvature_on_a_transfer_too_coarse_for_the_swing_fails():
    swing = np.array([0.0, 0.01, 0.2, 0.3])
    with pytest.raises(fit.FitError, match="too few samples"):
        fit.curvature(swing, 2.1 * swing, [0.0116, 0.0385, 0.077, 0.154])


def test_curvature_turning_back_inside_the_swing_fails():
    swing = np.linspace(0, 0.3, 3001)
    points = [0.0116, 0.0385, 0.077, 0.154]
    # a compression whose quadratic has its vertex near 0.1 V, with the
    # transfer itself following that quadratic
    transfer = 2.1 * (swing - 5.0 * swing ** 2)
    with pytest.raises(fit.FitError):
        fit.curvature(swing, transfer, points)


def test_curvature_rejects_points_outside_the_transfer():
    swing = np.linspace(0, 0.1, 101)
    with pytest.raises(fit.FitError):
        fit.curvature(swing, swing, [0.05, 0.2])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def one_pole_density(rms, corner, frequency):
    return np.sqrt(rms ** 2 * (2 / math.pi) / corner / (1 + (frequency / corner) ** 2))


@pytest.mark.parametrize("corner", [150e6, 500e6, 1.5e9])
def test_noise_source_recovers_a_one_pole_spectrum(corner):
    frequency = np.logspace(6, math.log10(5e9), 800)
    result = fit.noise_source(frequency, one_pole_density(1.5e-3, corner, frequency), 1e6, 5e9)
    assert result["corner_hz"] == pytest.approx(corner, rel=0.01)
    assert result["rms"] == pytest.approx(1.5e-3, rel=0.01)


def test_noise_source_band_rms_is_the_integral():
    frequency = np.linspace(1e6, 5e9, 20000)
    corner = 500e6
    result = fit.noise_source(frequency, one_pole_density(1.5e-3, corner, frequency), 1e6, 5e9)
    share = 2 / math.pi * (math.atan(5e9 / corner) - math.atan(1e6 / corner))
    assert result["band_rms"] == pytest.approx(1.5e-3 * math.sqrt(share), rel=0.001)


def test_noise_source_rejects_a_negative_density():
    frequency = np.logspace(6, 9, 50)
    density = np.full_like(frequency, 1e-8)
    density[3] = -1e-8
    with pytest.raises(fit.FitError):
        fit.noise_source(frequency, density, 1e6, 1e9)


# ------------------------------------------------------------------------------
# Charge set
# ------------------------------------------------------------------------------

def standard_landau_median():
    """Median of the standard Landau density, by direct integration of
    p(x) = (1/pi) int_0^inf exp(-t ln t - x t) sin(pi t) dt."""
    t = np.linspace(1e-9, 60, 300001)
    # below -3.5 the density is negligible and the integral loses its precision
    x = np.linspace(-3.5, 40, 2176)
    density = np.array([np.trapezoid(np.exp(-t * np.log(t) - value * t) * np.sin(np.pi * t), t) for value in x]) / np.pi
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(x) * (density[1:] + density[:-1]) / 2)])
    return float(np.interp(0.5, cumulative, x))


def test_landau_repeats_with_its_seed():
    first = fit.landau(1000, 10e-15, 0.82e-15, 7301)
    assert np.array_equal(first, fit.landau(1000, 10e-15, 0.82e-15, 7301))
    assert not np.array_equal(first, fit.landau(1000, 10e-15, 0.82e-15, 7302))


def test_landau_median_lies_where_its_parameters_say():
    median = standard_landau_median()
    values = fit.landau(400000, 10.0, 1.0, 11)
    assert np.median(values) == pytest.approx(10.0 + median - fit.LANDAU_MODE, abs=0.05)
    wide = fit.landau(400000, 10.0, 2.0, 11)
    assert np.median(wide) == pytest.approx(10.0 + 2.0 * (median - fit.LANDAU_MODE), abs=0.1)


def test_charge_set_stays_in_range_and_repeats():
    charges = fit.charge_set(1000, 10e-15, 0.82e-15, 3e-15, 40e-15, 7301)
    assert len(charges) == 1000
    assert charges.min() >= 3e-15 and charges.max() <= 40e-15
    assert np.array_equal(charges, fit.charge_set(1000, 10e-15, 0.82e-15, 3e-15, 40e-15, 7301))


def test_charge_set_rejects_a_peak_outside_the_range():
    with pytest.raises(fit.FitError):
        fit.charge_set(10, 50e-15, 1e-15, 3e-15, 40e-15, 1)


# ------------------------------------------------------------------------------
# Timing statistics and peak agreement
# ------------------------------------------------------------------------------

def test_walk_and_jitter():
    walk, jitter = fit.walk_and_jitter([100.0, 103.0, 101.0], [100.5, 102.5, 101.0])
    assert walk == pytest.approx(3.0)
    assert jitter == pytest.approx(np.std([0.5, -0.5, 0.0]))


@pytest.mark.parametrize("clean, noisy", [([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0]), ([1.0], [1.0])])
def test_walk_and_jitter_reject_bad_sets(clean, noisy):
    with pytest.raises(fit.FitError):
        fit.walk_and_jitter(clean, noisy)


def test_peak_error_picks_the_worst_in_either_order():
    reference, modelled = [80.0, 70.0, 90.0], [81.0, 63.0, 90.0]
    assert model.peak_error_pct(reference, modelled) == pytest.approx(10.0)
    assert model.peak_error_pct(reference[::-1], modelled[::-1]) == pytest.approx(10.0)
    assert model.peak_error_pct([70.0, 80.0], [63.0, 88.0]) == pytest.approx(10.0)
    assert model.peak_error_pct([80.0, 70.0], [88.0, 63.7]) == pytest.approx(10.0)


def test_peak_error_rejects_unpaired_peaks():
    with pytest.raises(model.BenchError):
        model.peak_error_pct([80.0, 70.0], [81.0])


def triangle(start, rise, fall, size, base=0.0, step=1e-12, stop=30e-9):
    """A negative-going triangle from `start`, sampled every `step`."""
    time = np.arange(0.0, stop, step)
    shape = np.interp(time, [start, start + rise, start + rise + fall], [0.0, 1.0, 0.0], left=0.0, right=0.0)
    return time, base - size * shape


def test_edges_of_a_known_triangle():
    time, value = triangle(20e-9, 1e-9, 2e-9, 0.08, base=1.2)
    crossing, rise = model.edges(time, value, 1.2, 0.08, 20e-9, 21e-9)
    assert crossing == pytest.approx(0.3e-9, abs=2e-12)
    assert rise == pytest.approx(0.8e-9, abs=2e-12)


def test_model_edges_read_the_pulse_table(tmp_path):
    rows = ["time_ns out0_mv out1_mv out2_mv"]
    time, first = triangle(0.0, 0.5e-9, 1e-9, 0.08, step=10e-12)
    second = triangle(0.0, 1.0e-9, 1e-9, 0.07, step=10e-12)[1]
    third = triangle(0.0, 2.0e-9, 1e-9, 0.06, step=10e-12)[1]
    for values in zip(time * 1e9, first * 1e3, second * 1e3, third * 1e3):
        rows.append(" ".join(f"{value:.6g}" for value in values))
    path = tmp_path / "model_pulses.dat"
    path.write_text("\n".join(rows) + "\n")
    found = model.model_edges(path, 3)
    assert [edge[0] for edge in found] == pytest.approx([0.15e-9, 0.3e-9, 0.6e-9], abs=2e-12)
    assert [edge[1] for edge in found] == pytest.approx([0.4e-9, 0.8e-9, 1.6e-9], abs=2e-12)


def test_model_edges_fail_on_a_missing_or_flat_table(tmp_path):
    path = tmp_path / "model_pulses.dat"
    with pytest.raises(model.BenchError):
        model.model_edges(path, 3)
    path.write_text("time_ns out0_mv out1_mv out2_mv\n0 0 0 0\n0.01 0 0 0\n0.02 0 0 0\n")
    with pytest.raises(model.BenchError):
        model.model_edges(path, 3)
    path.write_text("time_ns out0_mv out1_mv\n0 0 0\n0.01 -1 -1\n")
    with pytest.raises(model.BenchError):
        model.model_edges(path, 3)


def test_timing_errors_pick_the_worst_in_either_order():
    reference = [(600e-12, 500e-12), (650e-12, 550e-12), (700e-12, 600e-12)]
    modelled = [(630e-12, 505e-12), (645e-12, 550e-12), (690e-12, 660e-12)]
    crossing, rise = model.timing_errors(reference, modelled)
    assert crossing == pytest.approx(30e-12)
    assert rise == pytest.approx(10.0)
    crossing, rise = model.timing_errors(reference[::-1], modelled[::-1])
    assert crossing == pytest.approx(30e-12)
    assert rise == pytest.approx(10.0)
    # an early model counts as much as a late one
    assert model.timing_errors([(600e-12, 500e-12)], [(570e-12, 450e-12)]) == pytest.approx((30e-12, 10.0))


def test_timing_errors_reject_unpaired_edges():
    with pytest.raises(model.BenchError):
        model.timing_errors([(600e-12, 500e-12)], [])


def test_read_rows_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_rows(tmp_path / "model_sweep.dat", ("charge_fc", "peak_mv", "crossing_ps"))
    path = tmp_path / "model_sweep.dat"
    path.write_text("charge_fc peak_mv crossing_ps\n3 24.5 630\n4 x 630\n")
    with pytest.raises(model.BenchError):
        model.read_rows(path, ("charge_fc", "peak_mv", "crossing_ps"))
    path.write_text("charge peak_mv crossing_ps\n3 24.5 630\n")
    with pytest.raises(model.BenchError):
        model.read_rows(path, ("charge_fc", "peak_mv", "crossing_ps"))


def test_bench_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1


def test_composed_deck_takes_models_corner_and_cells_last():
    deck = model.compose("model_stages.sp", "/run/header.spice", "/run/cells.spice", {"tia_level": 0.75})
    lines = deck.splitlines()
    assert lines[0] == "Caspar-TIA model stage runs"
    header = lines.index(".include /run/header.spice")
    assert lines[header + 1] == ".include /run/cells.spice"
    assert not any(line.startswith(".include ../") or line == ".include fixture.spice" for line in lines)
    assert lines.index(".param tia_level=0.75") < header < lines.index(".control")


def corner_settings(header):
    """Names that a signoff header sets: .param names, .temp and .option names."""
    names = set()
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if not words:
            continue
        if words[0].lower() == ".param":
            names.add(words[1].lower())
        elif words[0].lower() in (".temp", ".options", ".option"):
            names.add(words[0].lower() if words[0].lower() == ".temp" else words[1].lower())
    return names


def sets(line, names):
    """Whether a deck line sets one of the names."""
    words = line.replace("=", " ").split()
    if not words:
        return False
    keyword = words[0].lower()
    if keyword == ".temp":
        return ".temp" in names
    if keyword in (".param", ".options", ".option", "alterparam", "set", "option"):
        return any(word.lower() in names for word in words[1:])
    return False


@pytest.mark.parametrize("deck", ["model_loop.sp", "model_reference.sp", "model_stages.sp", "model_loaded.sp",
                                  "model_disc.sp", "disc_hits.sp"])
def test_no_composed_deck_sets_a_corner_parameter_after_the_header(deck):
    # corner lines as signoff writes them at ss_cold (vddd from the lock's params)
    header = CASES / "corner_header_ss_cold.spice"
    names = corner_settings(header.read_text())
    assert {"vdd", "vddd", ".temp", "seed"} <= names
    lines = model.compose(deck, str(header), "/run/cells.spice", {"tia_level": 0.75}).splitlines()
    after = lines[lines.index(f".include {header}") + 1:]
    assert [line for line in after if sets(line, names)] == []


def test_corner_parameter_after_the_header_is_found():
    names = corner_settings((CASES / "corner_header_ss_cold.spice").read_text())
    assert sets(".param vdd=1.8 cdet=1.8p", names)
    assert sets(".param cdet=1.8p vddd=1.8", names)
    assert sets(".temp 27", names)
    assert not sets(".param cdet=1.8p gain_code=1", names)


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def figures(text):
    values = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0].strip()] = float(words[1])
    return values


@pytest.fixture(scope="module")
def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found")
    return True


def compile_and_run(folder, sources, top_args=()):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "run.vvp"), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(folder / "run.vvp"), *top_args], cwd=folder,
                          capture_output=True, text=True)


def test_constant_fraction_crossing(icarus, tmp_path):
    result = compile_and_run(tmp_path, [ROOT / "model" / "tia_model.sv", CASES / "cfd_check.sv"])
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["base"] == pytest.approx(230.0, abs=1e-6)
    assert values["scaled"] == pytest.approx(values["base"], abs=1e-6)
    assert values["delayed"] == pytest.approx(values["base"] + 37.0, abs=1e-6)
    assert values["positive"] == pytest.approx(230.0, abs=1e-6)
    assert values["spike"] == pytest.approx(230.0, abs=1e-6)
    assert values["wrong_sign"] == -1.0


PARAMS = {
    "rf": 4953.4, "loop_zero": 0.0, "b1_0": 4.3e-10, "b1_c": 73.0, "b2_0": 5.7e-20, "b2_c": 4.6e-8,
    "b3_0": 0.0, "b3_c": 0.0, "b4_0": 0.0, "b4_c": 0.0,
    "fol_gain": 0.856, "fol_tau": 4.0e-11, "fol_curvature": 0.0, "fol_share": 0.0, "fol_slow_tau": 1e-9,
    "gain": 2.148, "gain_tau": 1.26e-10, "coupling_tau": 4.2e-7, "curvature": 0.0, "gain_share": 0.0,
    "gain_slow_tau": 1e-9, "noise_rms": 1.6e-3, "noise_tau": 3.1e-10,
    "loaded_gain": 2.144, "loaded_gain_tau": 7.3e-11, "loaded_coupling_tau": 4.5e-7,
    "loaded_gain_share": 0.0, "loaded_gain_slow_tau": 1e-9,
}


def run_model(folder, params, job="all", charges=(10e-15, 12e-15, 30e-15)):
    Path(folder, "params.txt").write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))
    Path(folder, "charges.txt").write_text("".join(f"{charge!r}\n" for charge in charges))
    sources = [ROOT / "model" / "tia_model.sv", ROOT / "model" / "tia_model_run.sv"]
    return compile_and_run(folder, sources, ["+params=params.txt", f"+job={job}", "+charges=charges.txt"])


# Model parameters and transistor edges at tt, typed from the model bench of a
# sign-off run on the extracted core (crossing and rise at 0.5, 1.8, 3.8 pF).
FITTED_TT = {
    "rf": 4953.19, "loop_zero": 3.64273e-10, "b1_0": 7.99273e-10, "b1_c": 68.0724, "b2_0": 2.14122e-19,
    "b2_c": 7.73522e-08, "b3_0": 1.82820e-29, "b3_c": 1.73864e-17, "b4_0": 5.05638e-40, "b4_c": 6.16145e-28,
    "fol_gain": 0.861794, "fol_tau": 3.50784e-11, "fol_curvature": -0.0190924, "fol_share": 0.0477,
    "fol_slow_tau": 5.04094e-10, "gain": 2.17697, "gain_tau": 1.42093e-10, "coupling_tau": 4.36054e-07,
    "curvature": 0.0643597, "gain_share": 0.0185, "gain_slow_tau": 4.34713e-09,
    "noise_rms": 0.00149507, "noise_tau": 2.87526e-10,
    "loaded_gain": 2.17217, "loaded_gain_tau": 6.94450e-11, "loaded_coupling_tau": 4.37665e-07,
    "loaded_gain_share": 0.03602, "loaded_gain_slow_tau": 1.97260e-09,
}
TRANSISTOR_EDGES_TT = [(592.459e-12, 542.683e-12), (656.638e-12, 601.036e-12), (714.804e-12, 666.619e-12)]
CROSSING_BOUND = 20e-12   # s, the model_crossing row
RISE_BOUND = 5.0          # %, the model_rise row


def model_timing(folder, params):
    result = run_model(folder, params, charges=(10e-15,))
    assert result.returncode == 0, result.stdout + result.stderr
    return model.timing_errors(TRANSISTOR_EDGES_TT, model.model_edges(Path(folder, "model_pulses.dat"), 3))


def test_fitted_model_meets_the_timing_rows(icarus, tmp_path):
    crossing, rise = model_timing(tmp_path, FITTED_TT)
    assert crossing < CROSSING_BOUND and rise < RISE_BOUND


def test_doubled_b2_fails_the_crossing_bound(icarus, tmp_path):
    doubled = dict(FITTED_TT, b2_0=2 * FITTED_TT["b2_0"], b2_c=2 * FITTED_TT["b2_c"])
    crossing, rise = model_timing(tmp_path, doubled)
    assert crossing > CROSSING_BOUND


def sweep_error(folder):
    rows = np.loadtxt(Path(folder, "model_sweep.dat"), skiprows=1)
    charge, peak = rows[:, 0], rows[:, 1]
    line = np.polyval(np.polyfit(charge, peak, 1), charge)
    return peak - line, rows[:, 2]


def test_model_without_curvature_is_linear_and_has_no_walk(icarus, tmp_path):
    result = run_model(tmp_path, PARAMS)
    assert result.returncode == 0, result.stdout + result.stderr
    deviation, crossing = sweep_error(tmp_path)
    assert np.max(np.abs(deviation)) < 1e-6
    assert np.ptp(crossing) < 1e-6
    assert figures(result.stdout)["events"] == 3


def test_expanding_stage_bends_the_sweep_upward(icarus, tmp_path):
    result = run_model(tmp_path, dict(PARAMS, curvature=0.5))
    assert result.returncode == 0, result.stdout + result.stderr
    deviation, _ = sweep_error(tmp_path)
    # above the line at both ends and below it in the middle
    assert deviation[0] > 0 and deviation[-1] > 0 and deviation[len(deviation) // 2] < 0


def test_compressing_follower_bends_the_sweep_downward(icarus, tmp_path):
    result = run_model(tmp_path, dict(PARAMS, fol_curvature=-0.5))
    assert result.returncode == 0, result.stdout + result.stderr
    deviation, _ = sweep_error(tmp_path)
    assert deviation[0] < 0 and deviation[-1] < 0 and deviation[len(deviation) // 2] > 0


def test_model_peak_scales_with_transimpedance(icarus, tmp_path):
    first = figures(run_model(tmp_path, PARAMS, job="swing").stdout)["gate_swing_v"]
    second = figures(run_model(tmp_path, dict(PARAMS, rf=2 * PARAMS["rf"]), job="swing").stdout)["gate_swing_v"]
    assert second == pytest.approx(2 * first, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "unknown", "twice"])
def test_model_rejects_a_bad_parameter_file(icarus, tmp_path, damage):
    params = dict(PARAMS)
    if damage == "missing":
        del params["noise_tau"]
    elif damage == "unknown":
        params["gain_pole"] = 1.0
    result = run_model(tmp_path, params, job="swing")
    if damage in ("garbled", "twice"):
        text = "".join(f"{name} {value!r}\n" for name, value in params.items())
        text += "b1_0 fast\n" if damage == "garbled" else "rf 5000.0\n"
        Path(tmp_path, "params.txt").write_text(text)
        result = subprocess.run(["vvp", "-n", str(tmp_path / "run.vvp"), "+params=params.txt", "+job=swing"],
                                cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0, result.stdout


@pytest.mark.parametrize("text", ["peak0_mv = nan\n", "peak0_mv = 8x\n", "no figures here\n"])
def test_model_output_that_is_not_a_figure_fails(text):
    with pytest.raises(model.BenchError):
        model.figures_of(text, "model_all.log")
