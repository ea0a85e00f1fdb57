# ------------------------------------------------------------------------------
# test_model_disc.py  discriminator fits, model comparator and ToT correction
# ------------------------------------------------------------------------------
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
from test_model import PARAMS, figures, icarus   # noqa: E402,F401

CASES = ROOT / "tests" / "cases"
OVERDRIVES = np.array([8, 9, 10, 12, 16, 20, 24, 32, 48, 64, 96, 128, 192, 256, 320, 400], float)   # mV


# ------------------------------------------------------------------------------
# Delay tables and levels
# ------------------------------------------------------------------------------

def lead_curve(overdrive):
    return 0.95e-9 + 5.8e-9 * overdrive ** -1.39


def trail_curve(overdrive):
    return 2.3e-9 - 3.5e-9 * overdrive ** -0.6 - 0.17e-9 * np.log(overdrive)


@pytest.mark.parametrize("curve", [lead_curve, trail_curve])
def test_delay_table_follows_a_curve_between_its_points(curve):
    table = fit.delay_table(OVERDRIVES, curve(OVERDRIVES))
    assert fit.delay_at(table, OVERDRIVES) == pytest.approx(curve(OVERDRIVES), rel=1e-12)
    between = np.sqrt(OVERDRIVES[1:] * OVERDRIVES[:-1])
    assert fit.delay_at(table, between) == pytest.approx(curve(between), rel=0.01)


def test_delay_table_holds_its_end_values():
    table = fit.delay_table(OVERDRIVES, lead_curve(OVERDRIVES))
    assert fit.delay_at(table, [4.0, 800.0]) == pytest.approx(lead_curve(OVERDRIVES[[0, -1]]))


@pytest.mark.parametrize("damage", ["empty", "short", "nan", "zero", "twice", "falling", "negative", "ragged"])
def test_delay_table_rejects_missing_or_garbled_tables(damage):
    overdrive = OVERDRIVES.copy()
    delay = lead_curve(overdrive)
    if damage == "empty":
        overdrive, delay = [], []
    elif damage == "short":
        overdrive, delay = overdrive[:4], delay[:4]
    elif damage == "nan":
        delay[3] = np.nan
    elif damage == "zero":
        overdrive[0] = 0.0
    elif damage == "twice":
        overdrive[1] = overdrive[0]
    elif damage == "falling":
        overdrive = overdrive[::-1]
    elif damage == "negative":
        delay[5] = -1e-9
    else:
        delay = delay[:-1]
    with pytest.raises(fit.FitError):
        fit.delay_table(overdrive, delay)


def test_zero_rate_removes_the_ramp_term():
    rates = [5e4, 1e5, 2e5]
    assert fit.zero_rate(rates, [11.93e-3 + 3e-9 * rate for rate in rates]) == pytest.approx(11.93e-3, rel=1e-9)


@pytest.mark.parametrize("rates, levels", [([5e4], [0.012]), ([5e4, 5e4], [0.012, 0.013]), ([5e4, 1e5], [0.012, np.nan])])
def test_zero_rate_rejects_bad_sets(rates, levels):
    with pytest.raises(fit.FitError):
        fit.zero_rate(rates, levels)


# ------------------------------------------------------------------------------
# ToT correction
# ------------------------------------------------------------------------------

def synthetic_walk(tot):
    logarithm = np.log(tot)
    return 900.0 + 2500.0 * logarithm - 2400.0 * logarithm ** 2


def test_correction_removes_a_synthetic_walk_exactly():
    tot = np.linspace(2.0, 2.5, 500)
    coefficients = fit.walk_correction(tot, synthetic_walk(tot))
    assert coefficients == pytest.approx([900.0, 2500.0, -2400.0], rel=1e-6)
    judged = np.linspace(2.01, 2.49, 300)
    residual = fit.corrected(coefficients, judged, synthetic_walk(judged))
    assert np.max(np.abs(residual)) < 1e-6
    assert np.std(synthetic_walk(judged)) > 50.0


def test_correction_that_rises_with_tot_fails():
    tot = np.linspace(2.0, 2.5, 100)
    with pytest.raises(fit.FitError, match="rises"):
        fit.walk_correction(tot, 1000.0 + 100.0 * tot)


@pytest.mark.parametrize("damage", ["short", "nan", "negative", "flat"])
def test_correction_rejects_bad_sets(damage):
    tot = np.linspace(2.0, 2.5, 100)
    leading = synthetic_walk(tot)
    if damage == "short":
        tot, leading = tot[:5], leading[:5]
    elif damage == "nan":
        leading[7] = np.nan
    elif damage == "negative":
        tot[0] = -1.0
    else:
        tot = np.full_like(tot, 2.2)
    with pytest.raises(fit.FitError):
        fit.walk_correction(tot, leading)


def test_corrected_rejects_unpaired_or_bad_hits():
    with pytest.raises(fit.FitError):
        fit.corrected([900.0, 2500.0, -2400.0], [2.0, 2.2], [1500.0])
    with pytest.raises(fit.FitError):
        fit.corrected([900.0, 2500.0, -2400.0], [0.0, 2.2], [1500.0, 1400.0])


def test_largest_deviation_is_from_the_mean():
    assert fit.largest_deviation([10.0, 12.0, 14.0, 24.0]) == pytest.approx(9.0)
    with pytest.raises(fit.FitError):
        fit.largest_deviation([10.0])


def scan_walk(tot):
    """A leading edge that falls as 1/ToT, steeper than a log polynomial
    follows from 2.0 to 2.5 ns down to 1.1 ns."""
    return 1200.0 + 800.0 / tot


def test_scan_correction_recovers_offset_and_scale():
    scan = np.linspace(1.1, 2.8, 40)
    tot = np.linspace(2.0, 2.5, 500)
    correction = fit.scan_correction(scan, scan_walk(scan), tot, 35.0 + 0.97 * scan_walk(tot))
    assert correction["offset"] == pytest.approx(35.0, abs=0.5)
    assert correction["scale"] == pytest.approx(0.97, rel=1e-3)
    low = np.array([1.1, 1.3])
    residual = fit.scan_corrected(correction, low, 35.0 + 0.97 * scan_walk(low))
    assert np.max(np.abs(residual)) < 1.0


def test_scan_correction_holds_below_the_set_where_the_log_polynomial_does_not():
    scan = np.linspace(1.1, 2.8, 40)
    tot = np.linspace(2.0, 2.5, 500)
    low = np.array([1.1])
    correction = fit.scan_correction(scan, scan_walk(scan), tot, scan_walk(tot))
    coefficients = fit.walk_correction(tot, scan_walk(tot))
    assert abs(fit.scan_corrected(correction, low, scan_walk(low))[0]) < 1.0
    assert abs(fit.corrected(coefficients, low, scan_walk(low))[0]) > 20.0


def test_scan_shape_goes_on_along_the_end_slopes():
    scan = np.array([1.0, 2.0, 3.0])
    correction = {"offset": 0.0, "scale": 1.0, "scan_tot": scan, "scan_leading": np.array([2000.0, 1500.0, 1400.0])}
    assert fit.scan_shape(correction, [0.8, 1.5, 3.5]) == pytest.approx([2100.0, 1750.0, 1350.0])


@pytest.mark.parametrize("damage", ["scan_folds", "scan_rises", "short", "nan", "flat"])
def test_scan_correction_rejects_bad_sets(damage):
    scan = np.linspace(1.1, 2.8, 40)
    scan_leading = scan_walk(scan)
    tot = np.linspace(2.0, 2.5, 100)
    leading = scan_walk(tot)
    if damage == "scan_folds":
        scan[20] = scan[19]
    elif damage == "scan_rises":
        scan_leading[-1] = scan_leading[-2] + 1.0
    elif damage == "short":
        tot, leading = tot[:3], leading[:3]
    elif damage == "nan":
        leading[5] = np.nan
    else:
        tot = np.full_like(tot, 2.2)
    with pytest.raises(fit.FitError):
        fit.scan_correction(scan, scan_leading, tot, leading)


# ------------------------------------------------------------------------------
# Block-run tables
# ------------------------------------------------------------------------------

DISC_HEADER = "time v(vddd) v(hit) v(out) v(xdut.ina)"


def write_table(path, header, columns):
    rows = [header] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def hit_wave(time, edges, supply=1.8):
    """hit high between each (rise, fall) pair, with 20 ps edges."""
    hit = np.zeros_like(time)
    for rise, fall in edges:
        hit = np.maximum(hit, np.clip((time - rise) / 20e-12 + 0.5, 0, 1) * np.clip((fall - time) / 20e-12 + 0.5, 0, 1))
    return supply * hit


def write_pulse(folder, overdrive_mv, threshold=0.012, release=0.0098, lead=1.0e-9, trail=1.2e-9, hits=1):
    """A triangle pulse past the threshold and the hit a comparator with
    fixed delays gives it."""
    time = np.arange(0.0, 12e-9, 5e-12)
    depth = threshold + overdrive_mv * 1e-3
    shape = np.interp(time, [2e-9, 3e-9, 5e-9], [0.0, 1.0, 0.0], left=0.0, right=0.0)
    out = 1.14 - depth * shape
    crossing = 2e-9 + threshold / depth * 1e-9
    back = 5e-9 - release / depth * 2e-9
    edges = [(crossing + lead, back + trail)][:hits]
    if hits == 2:
        edges = [(crossing + lead, crossing + lead + 0.2e-9), (crossing + lead + 0.5e-9, back + trail)]
    write_table(Path(folder, f"model_disc_pulse_{overdrive_mv:g}.dat"), DISC_HEADER,
                [time, np.full_like(time, 1.8), hit_wave(time, edges), out, np.full_like(time, 1.13)])


def write_triangle(folder, rate, trip=0.012, release=0.0098, drift=0.0):
    """A slow triangle whose hit edges sit at known levels of out - ina, with
    ina moving by drift (V/s) while hit is high."""
    span = 0.02
    time = np.linspace(0.0, 4e-9 + 2 * span / rate, 20001)
    depth = np.interp(time, [0, 2e-9, 2e-9 + span / rate, 2e-9 + 2 * span / rate], [0, 0, span, 0])
    rise = 2e-9 + trip / rate
    fall = 2e-9 + 2 * span / rate - release / rate
    ina = 1.13 - drift * np.clip(time - rise, 0, fall - rise)
    out = 1.14 - depth - drift * np.clip(time - rise, 0, fall - rise)
    write_table(Path(folder, f"model_disc_triangle_{rate:g}.dat"), DISC_HEADER,
                [time, np.full_like(time, 1.8), hit_wave(time, [(rise, fall)]), out, ina])


def test_levels_read_out_less_ina(tmp_path):
    for rate in (5e4, 1e5):
        write_triangle(tmp_path, rate, drift=2e4)
    levels = model.disc_levels(tmp_path)
    assert levels["threshold"] == pytest.approx(0.012, abs=2e-6)
    assert levels["release"] == pytest.approx(0.0098, abs=2e-6)


def test_levels_need_two_triangles(tmp_path):
    write_triangle(tmp_path, 5e4)
    with pytest.raises(model.BenchError):
        model.disc_levels(tmp_path)


def test_delays_of_known_pulses(tmp_path):
    for overdrive in OVERDRIVES[:8]:
        write_pulse(tmp_path, overdrive)
    overdrive, lead, trail, missed = model.disc_delays(tmp_path, 0.012, 0.0098)
    assert overdrive * 1e3 == pytest.approx(OVERDRIVES[:8], abs=1e-3)
    assert lead == pytest.approx(np.full(8, 1.0e-9), abs=2e-12)
    assert trail == pytest.approx(np.full(8, 1.2e-9), abs=2e-12)
    assert len(missed) == 0


def test_smallest_pulses_without_a_hit_are_left_out(tmp_path):
    for overdrive in OVERDRIVES[:9]:
        write_pulse(tmp_path, overdrive, hits=0 if overdrive < 10 else 1)
    overdrive, lead, trail, missed = model.disc_delays(tmp_path, 0.012, 0.0098)
    assert overdrive * 1e3 == pytest.approx(OVERDRIVES[2:9], abs=1e-3)
    assert missed * 1e3 == pytest.approx([8.0, 9.0], abs=1e-3)


@pytest.mark.parametrize("damage", ["none", "garbled", "double", "missed"])
def test_delays_fail_on_missing_or_bad_runs(tmp_path, damage):
    if damage != "none":
        for overdrive in OVERDRIVES[:8]:
            write_pulse(tmp_path, overdrive, hits=0 if (damage == "missed" and overdrive == 16) else 1)
    if damage == "garbled":
        path = Path(tmp_path, "model_disc_pulse_32.dat")
        path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    elif damage == "double":
        write_pulse(tmp_path, 48, hits=2)
    with pytest.raises(model.BenchError):
        model.disc_delays(tmp_path, 0.012, 0.0098)


HITS_HEADER = "time v(vddd) v(hit) v(out)"


def write_hits(folder, edges_by_charge):
    time = np.arange(0.0, 30e-9, 5e-12)
    for charge, edges in edges_by_charge.items():
        write_table(Path(folder, f"disc_hits_{charge}.dat"), HITS_HEADER,
                    [time, np.full_like(time, 1.8), hit_wave(time, edges), np.full_like(time, 1.14)])


def known_hits():
    return {3: [(6.95e-9, 8.03e-9)], 10: [(6.49e-9, 8.67e-9)], 20: [(6.37e-9, 8.83e-9)], 40: [(6.27e-9, 8.91e-9)]}


def test_transistor_hits_from_the_sensor_start(tmp_path):
    write_hits(tmp_path, known_hits())
    hits = model.transistor_hits(tmp_path)
    assert [hit[0] for hit in hits] == pytest.approx([1.95e-9, 1.49e-9, 1.37e-9, 1.27e-9], abs=1e-12)
    assert [hit[1] for hit in hits] == pytest.approx([1.08e-9, 2.18e-9, 2.46e-9, 2.64e-9], abs=1e-12)


@pytest.mark.parametrize("damage", ["missing", "none", "two", "high"])
def test_transistor_hits_fail_on_a_missing_or_wrong_waveform(tmp_path, damage):
    edges = known_hits()
    if damage == "missing":
        del edges[20]
    elif damage == "none":
        edges[10] = []
    elif damage == "two":
        edges[40] = [(6.27e-9, 6.5e-9), (7.0e-9, 8.91e-9)]
    else:
        edges[3] = [(-1e-9, 8.03e-9)]
    write_hits(tmp_path, edges)
    with pytest.raises(model.BenchError):
        model.transistor_hits(tmp_path)


def test_shape_file_fails_on_a_flat_pulse(tmp_path):
    write_table(Path(tmp_path, "model_shape.dat"), "time_ns out_mv", [np.arange(0, 5, 0.01), np.zeros(500)])
    with pytest.raises(model.BenchError):
        model.write_shape(tmp_path)


# ------------------------------------------------------------------------------
# Model comparator
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def comparator(icarus, tmp_path_factory):
    folder = tmp_path_factory.mktemp("disc")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "run.vvp"), str(ROOT / "model" / "tia_model.sv"),
                    str(CASES / "disc_check.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(folder / "run.vvp")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def expected_edges(size, lead, trail):
    """Leading edge and ToT (ps) of the check's triangle for given delays."""
    crossing = 1e-9 + 0.010 / size * 1e-9
    back = 4e-9 - 0.008 / size * 2e-9
    return crossing * 1e12 + lead, (back - crossing) * 1e12 + trail - lead


def check_lead(overdrive):
    return 1e-9 + 2e-9 * overdrive ** -0.5 - 10e-12 * np.log(overdrive)


def check_trail(overdrive):
    return 1.2e-9 - 1e-9 * overdrive ** -0.8 + 20e-12 * np.log(overdrive)


def curve_delays(size):
    """Delays (ps) of the check's table, sampled from check_lead and
    check_trail at OVERDRIVES, for a triangle of depth size."""
    overdrive = (size - 0.010) * 1e3
    return tuple(fit.delay_at(fit.delay_table(OVERDRIVES, curve(OVERDRIVES)), overdrive) * 1e12
                 for curve in (check_lead, check_trail))


def test_comparator_edges_with_fixed_delays(comparator):
    for size in (20e-3, 80e-3):
        name = f"fixed{size * 1e3:.0f}"
        leading, tot = expected_edges(size, 1000.0, 1200.0)
        assert comparator[f"{name}_done"] == 1
        assert comparator[f"{name}_leading"] == pytest.approx(leading, abs=0.01)
        assert comparator[f"{name}_tot"] == pytest.approx(tot, abs=0.01)


def test_comparator_delays_follow_the_overdrive(comparator):
    for size in (20e-3, 40e-3, 80e-3, 320e-3):
        name = f"curve{size * 1e3:.0f}"
        leading, tot = expected_edges(size, *curve_delays(size))
        assert comparator[f"{name}_leading"] == pytest.approx(leading, abs=0.01)
        assert comparator[f"{name}_tot"] == pytest.approx(tot, abs=0.01)


def test_comparator_table_is_within_one_percent_of_its_curve(comparator):
    for size in (20e-3, 40e-3, 80e-3, 320e-3):
        name = f"curve{size * 1e3:.0f}"
        overdrive = (size - 0.010) * 1e3
        lead, trail = check_lead(overdrive) * 1e12, check_trail(overdrive) * 1e12
        leading, tot = expected_edges(size, lead, trail)
        assert comparator[f"{name}_leading"] == pytest.approx(leading, abs=0.01 * lead)
        assert comparator[f"{name}_tot"] == pytest.approx(tot, abs=0.01 * (lead + trail))


def test_comparator_holds_the_end_values(comparator):
    for name, size, overdrive in (("low14", 14e-3, OVERDRIVES[0]), ("high600", 600e-3, OVERDRIVES[-1])):
        lead, trail = check_lead(overdrive) * 1e12, check_trail(overdrive) * 1e12
        leading, tot = expected_edges(size, lead, trail)
        assert comparator[f"{name}_leading"] == pytest.approx(leading, abs=0.01)
        assert comparator[f"{name}_tot"] == pytest.approx(tot, abs=0.01)


def test_comparator_tot_rises_with_the_pulse(comparator):
    tots = [comparator[f"curve{size}_tot"] for size in (20, 40, 80, 320)]
    assert all(later > earlier for earlier, later in zip(tots, tots[1:]))
    leads = [comparator[f"curve{size}_leading"] for size in (20, 40, 80, 320)]
    assert all(later < earlier for earlier, later in zip(leads, leads[1:]))


def test_comparator_misses_a_pulse_below_the_threshold(comparator):
    assert comparator["small_done"] == 0


LEVELS = {"threshold": 0.0119, "hysteresis": 0.0022}


def comparator_table():
    """Rows of overdrive (V), leading and trailing delay (s) near a
    transistor block run's."""
    return [[overdrive * 1e-3, lead_curve(overdrive), trail_curve(overdrive)] for overdrive in OVERDRIVES]


def comparator_text(levels, table):
    lines = [f"{name} {float(value)!r}" for name, value in levels.items()]
    lines += [f"delay {float(overdrive)!r} {float(lead)!r} {float(trail)!r}" for overdrive, lead, trail in table]
    return "\n".join(lines) + "\n"


def walk(folder, text):
    Path(folder, "params.txt").write_text("".join(f"{name} {value!r}\n" for name, value in PARAMS.items()))
    Path(folder, "comparator.txt").write_text(text)
    Path(folder, "charges.txt").write_text("".join(f"{charge!r}\n" for charge in (5e-15, 10e-15, 20e-15, 40e-15)))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "run.vvp"), str(ROOT / "model" / "tia_model.sv"),
                    str(ROOT / "model" / "tia_model_run.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(folder / "run.vvp"), "+params=params.txt", "+job=walk",
                           "+comparator=comparator.txt", "+charges=charges.txt", "+walk=walk.dat"],
                          cwd=folder, capture_output=True, text=True)


def test_model_walk_gives_falling_leading_edges_and_rising_tot(icarus, tmp_path):
    result = walk(tmp_path, comparator_text(LEVELS, comparator_table()))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["walk_events"] == 4
    rows = np.loadtxt(tmp_path / "walk.dat", skiprows=1)
    assert np.all(np.diff(rows[:, 2]) < 0)
    assert np.all(np.diff(rows[:, 3]) > 0)


def test_bench_writes_a_comparator_file_that_the_model_reads(icarus, tmp_path):
    table = np.array(comparator_table())
    leading = fit.delay_table(table[:, 0], table[:, 1])
    trailing = fit.delay_table(table[:, 0], table[:, 2])
    levels = {"threshold": LEVELS["threshold"], "release": LEVELS["threshold"] - LEVELS["hysteresis"]}
    model.write_comparator(tmp_path, levels, leading, trailing)
    result = walk(tmp_path, Path(tmp_path, "model_comparator.txt").read_text())
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("damage", ["empty", "missing", "unknown", "twice", "garbled", "inverted",
                                    "short", "falling", "nan", "negative"])
def test_model_walk_rejects_a_bad_comparator_file(icarus, tmp_path, damage):
    levels, table, extra = dict(LEVELS), comparator_table(), ""
    if damage == "empty":
        levels, table = {}, []
    elif damage == "missing":
        del levels["hysteresis"]
    elif damage == "unknown":
        extra = "lead_t0 1e-9\n"
    elif damage == "twice":
        extra = "threshold 0.02\n"
    elif damage == "garbled":
        extra = "delay 0.5 fast 1e-9\n"
    elif damage == "inverted":
        levels["hysteresis"] = 0.02
    elif damage == "short":
        table = table[:4]
    elif damage == "falling":
        table[3][0], table[4][0] = table[4][0], table[3][0]
    elif damage == "nan":
        table[6][2] = float("nan")
    else:
        table[2][1] = -1e-9
    result = walk(tmp_path, comparator_text(levels, table) + extra)
    assert result.returncode != 0, result.stdout


def test_pulses_below_the_tables_give_no_hit():
    overdrive = np.array([0.009, 0.05, 0.4])
    peak = np.array([0.020, 0.0211, 0.5])
    assert model.hits(peak, 0.012, overdrive).tolist() == [False, True, True]


def test_no_hit_differs_from_a_double_hit():
    time = np.linspace(0.0, 30e-9, 3001)
    supply = np.full_like(time, 1.8)
    with pytest.raises(model.MissedHit):
        model.single_hit("none", time, np.zeros_like(time), supply)
    double = np.where(((time > 5e-9) & (time < 6e-9)) | ((time > 8e-9) & (time < 9e-9)), 1.8, 0.0)
    with pytest.raises(model.BenchError) as error:
        model.single_hit("double", time, double, supply)
    assert not isinstance(error.value, model.MissedHit)
