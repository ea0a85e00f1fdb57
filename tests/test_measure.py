# ------------------------------------------------------------------------------
# test_measure.py  bench figures on waveforms with known answers
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def triangle(base=1.1, size=0.08, start=20e-9, rise=0.5e-9, fall=0.8e-9, stop=45e-9, step=5e-12, polarity=-1):
    time = np.arange(0.0, stop + step / 2, step)
    shape = np.interp(time, [0, start, start + rise, start + rise + fall, stop], [0, 0, 1, 0, 0])
    return time, base + polarity * size * shape


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", ["garbled_table.dat", "ragged_table.dat"])
def test_damaged_table_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_complex_columns_pair_up():
    table = measure.read_table(CASES / "complex_table.dat")
    assert table["frequency"][2] == pytest.approx(4e4)
    assert table["v_return_voltage.re"][1] == pytest.approx(-0.99)
    assert table["v_return_voltage.im"][1] == pytest.approx(2e-5)


def test_missing_number_fails(tmp_path):
    (tmp_path / "pulse_charge.dat").write_text("charge 1e-14\n")
    with pytest.raises(measure.MeasureError):
        measure.read_number(tmp_path, "pulse_charge", "qin")


# ------------------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------------------

def test_peak_and_baseline():
    time, value = triangle(base=1.1, size=0.08)
    base, size, when = measure.pulse(time, value, 20e-9, 4e-9, -1)
    assert base == pytest.approx(1.1, abs=1e-9)
    assert size == pytest.approx(0.08, rel=1e-6)
    assert when == pytest.approx(20.5e-9, abs=1e-11)


def test_wrong_polarity_fails():
    time, value = triangle(polarity=+1)
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, value, 20e-9, 4e-9, -1)


def test_rise_is_leading_edge():
    # slow 1 ns leading edge, fast 0.2 ns trailing edge
    time, value = triangle(rise=1e-9, fall=0.2e-9)
    base, size, when = measure.pulse(time, value, 20e-9, 4e-9, -1)
    assert measure.rise_time(time, value, base, size, 20e-9, when, -1) == pytest.approx(0.8e-9, rel=1e-3)


def test_slope_of_known_ramp():
    time, value = triangle(size=0.1, rise=0.5e-9)
    base, size, when = measure.pulse(time, value, 20e-9, 4e-9, -1)
    assert measure.slope(time, value, base, size, 0.3, 20e-9, when, -1) == pytest.approx(0.1 / 0.5e-9, rel=1e-3)


def test_overshoot_of_known_bump():
    time, value = triangle(base=1.0, size=0.08)
    value = value + 0.008 * np.exp(-((time - 25e-9) / 1e-9) ** 2)
    base, size, when = measure.pulse(time, value, 20e-9, 4e-9, -1)
    assert measure.overshoot_pct(time, value, base, size, when, time[-1], -1) == pytest.approx(10.0, rel=1e-3)


def test_overshoot_counts_only_the_far_side():
    # a tail that stays on the pulse side of the baseline is no overshoot
    time, value = triangle(base=1.0, size=0.08)
    value = value - 0.008 * np.exp(-((time - 25e-9) / 1e-9) ** 2)
    base, size, when = measure.pulse(time, value, 20e-9, 4e-9, -1)
    assert measure.overshoot_pct(time, value, base, size, when, time[-1], -1) == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Figures over several runs
# ------------------------------------------------------------------------------

def test_change_takes_the_reference_in_either_order():
    assert measure.change_pct(100.0, 80.0) == pytest.approx(20.0)
    assert measure.change_pct(80.0, 100.0) == pytest.approx(25.0)


def test_straight_line_has_no_error():
    charges = [3e-15, 10e-15, 20e-15, 40e-15]
    peaks = [0.002 + 7e12 * q for q in charges]
    assert measure.line_error_pct(charges, peaks) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bent", [0, 3])
def test_line_error_finds_the_worst_point(bent):
    charges = np.array([3e-15, 10e-15, 20e-15, 40e-15])
    peaks = 8e12 * charges
    peaks[bent] *= 1.06
    slope, offset = np.polyfit(charges, peaks, 1)
    line = slope * charges + offset
    expected = np.max(np.abs(peaks - line) / line) * 100
    assert measure.line_error_pct(charges, peaks) == pytest.approx(expected, rel=1e-9)
    assert measure.line_error_pct(charges, peaks) > 2.0


def test_line_needs_enough_points():
    with pytest.raises(measure.MeasureError):
        measure.line_error_pct([1e-15, 2e-15], [1.0, 2.0])


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(frequency, gain=100.0, first=1e6, second=100e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def analytic_margin(gain=100.0, first=1e6, second=100e6):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180.0 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 11, 641)
    margin = measure.phase_margin_deg(frequency, two_pole(frequency))
    assert margin == pytest.approx(analytic_margin(), abs=0.2)
    assert 10 < margin < 60


def test_phase_margin_ignores_a_whole_turn_below_the_crossing():
    frequency = np.logspace(3, 11, 641)
    turn = np.exp(2j * math.pi * np.clip(np.log10(frequency / 1e4), 0, 1))
    margin = measure.phase_margin_deg(frequency, two_pole(frequency) * turn)
    assert margin == pytest.approx(analytic_margin(), abs=0.2)


@pytest.mark.parametrize("phases, worst", [((-150, -100), 30), ((-100, -150), 30)])
def test_phase_margin_takes_the_worst_crossing(phases, worst):
    # the gain falls through unity at 1 MHz, comes back above it and falls
    # through again at 100 MHz; the margin must be the smaller of the two
    frequency = np.logspace(4, 10, 601)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [4, 6, 7, 8, 10], [1, 0, 0.2, 0, -1])
    phase = np.interp(decade, [4, 6, 7, 8, 10], [0, phases[0], -120, phases[1], -170])
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert measure.phase_margin_deg(frequency, gain) == pytest.approx(worst, abs=0.5)


def three_pole(frequency, gain=200.0, first=10e6, second=300e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)) ** 2)


def test_unstable_loop_reads_negative():
    # crosses unity near 513 MHz with about 208 degrees of lag: margin -28
    frequency = np.logspace(4, 11, 701)
    margin = measure.phase_margin_deg(frequency, three_pole(frequency))
    assert margin == pytest.approx(-28.3, abs=0.5)


def test_margin_near_half_a_turn():
    # constant 2 degrees of lag through the crossing: margin 178, not -182
    frequency = np.logspace(4, 10, 601)
    magnitude = 10 ** np.interp(np.log10(frequency), [4, 10], [1, -1])
    margin = measure.phase_margin_deg(frequency, magnitude * np.exp(-1j * np.radians(2.0)))
    assert margin == pytest.approx(178.0, abs=0.01)


@pytest.mark.parametrize("angle, folded", [(-208.0 + 180.0, -28.0), (332.0, -28.0), (180.0, 180.0), (-180.0, 180.0), (540.5, 180.5 - 360.0)])
def test_principal_angle(angle, folded):
    assert measure.principal_deg(angle) == pytest.approx(folded)


def test_reversed_loop_fails():
    frequency = np.logspace(3, 11, 641)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, -two_pole(frequency))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 11, 641)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, 0.5 * two_pole(frequency, gain=1.0))


def test_two_injections_give_the_return_ratio():
    # amplifier A(s) from the forward node, output resistance into the return
    # node, forward node loaded by an input impedance: T = A Zin / (Zin + Rout)
    frequency = np.logspace(3, 11, 81)
    amplifier = two_pole(frequency, 200.0, 2e6, 3e9)
    output, load = 2e3, 1.0 / (1e-4 + 2j * math.pi * frequency * 0.5e-12)
    forward_voltage = np.ones_like(amplifier)
    return_voltage = -(amplifier + output / load) * forward_voltage
    junction = 1.0 / ((1 + amplifier) / output + 1 / load)
    return_current, forward_current = junction * (1 + amplifier) / output, junction / load
    gain = measure.loop_gain(return_voltage, forward_voltage, return_current, forward_current)
    assert np.allclose(gain, amplifier * load / (load + output), rtol=1e-9)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_of_known_exponential():
    time = np.linspace(0, 10e-6, 20001)
    value = 1.0 + 0.5 * np.exp(-time / 0.4e-6)
    expected = 0.4e-6 * math.log(0.5 / 1e-3) - 1e-6
    assert measure.settle_time(time, value, 1e-3, 1e-6) == pytest.approx(expected, abs=2e-9)


def test_settle_fails_while_moving():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1.0 + 0.01 * time / 10e-6, 1e-3, 1e-6)


# ------------------------------------------------------------------------------
# Benches on written tables
# ------------------------------------------------------------------------------

def test_pulse_bench_figures(tmp_path, capsys):
    time, value = triangle(base=1.1, size=0.08)
    write_table(tmp_path / "pulse.dat", ["time", "v(out)"], [time, value])
    (tmp_path / "pulse_charge.dat").write_text("qin 1E-14\n")
    assert measure.main(["pulse", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_mv_per_fc"]) == pytest.approx(8.0, rel=1e-4)
    assert float(printed["rise_ns"]) == pytest.approx(0.4, rel=1e-3)


def test_train_bench_uses_the_first_baseline(tmp_path, capsys):
    time = np.arange(0.0, 120e-9, 5e-12)
    value = np.full_like(time, 1.1)
    for start, size in zip(measure.TRAIN_STARTS, (0.08, 0.024, 0.32, 0.078)):
        value -= size * np.interp(time, [0, start, start + 0.5e-9, start + 1.3e-9, 1], [0, 0, 1, 0, 0])
    # a slow drift after the first pulse must count against the last peak
    value += np.where(time > 30e-9, 0.001, 0.0)
    write_table(tmp_path / "train.dat", ["time", "v(out)"], [time, value])
    assert measure.main(["train", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["repeat_error_pct"]) == pytest.approx(100 * (0.08 - 0.077) / 0.08, rel=1e-3)


def test_bench_without_data_fails(tmp_path, capsys):
    assert measure.main(["jitter", "--dir", str(tmp_path)]) == 1
    assert "no such" in capsys.readouterr().err
