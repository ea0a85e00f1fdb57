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


# ------------------------------------------------------------------------------
# Quiescent figures
# ------------------------------------------------------------------------------

QUIESCENT_LEVELS = {
    "v(vdd)": 1.8, "supply_current": 2.8e-3, "bias_current": 0.18e-3, "core_current": 1.8e-3,
    "follower_current": 0.2e-3, "gain_current": 0.6e-3,
    "v(in)": 0.74, "v(out)": 1.07, "v(vbp)": 0.43, "v(vcas)": 1.15, "v(vbf)": 0.9, "v(vbg)": 0.98,
    "v(tia_out)": 0.75, "v(fol_out)": 0.76, "v(xcore.drain1)": 0.25,
    "v(xgain.gate)": 0.98, "v(xgain.source)": 0.24, "v(xgain.vddg)": 1.78,
    "v(xbias.vbn)": 0.72, "v(xbias.ref_mid)": 0.29, "v(xbias.vgp)": 0.73, "v(xbias.sink_mid)": 0.29,
    "v(xbias.master_mid)": 1.53, "v(xbias.vcp)": 0.88, "v(xbias.load_drain)": 0.74,
    "v(xbias.load_mid)": 0.29, "v(xbias.cas_mid)": 1.53, "v(xbias.fol_mid)": 1.52,
    "v(xbias.gain_mid)": 1.51,
}


def write_quiescent(folder, levels):
    # every level starts 10% away and rests from 100 ns on
    time = np.linspace(0.0, 400e-9, 401)
    names = ["time"] + list(levels)
    columns = [time] + [np.where(time < 100e-9, value * 1.1, value) for value in levels.values()]
    write_table(Path(folder, "quiescent.dat"), names, columns)


def test_resting_value_ignores_the_start():
    time = np.linspace(0.0, 400e-9, 401)
    value = np.where(time < 150e-9, 0.2, 0.7)
    assert measure.resting_value(time, value, 1e-3) == pytest.approx(0.7, abs=1e-9)


def test_resting_value_fails_on_a_drift():
    time = np.linspace(0.0, 400e-9, 401)
    with pytest.raises(measure.MeasureError):
        measure.resting_value(time, 0.7 + 1e4 * time, 1e-3)


def test_quiescent_figures(tmp_path):
    write_quiescent(tmp_path, QUIESCENT_LEVELS)
    figures = measure.bench_quiescent(tmp_path)
    assert figures["core_ma"] == pytest.approx(1.8, rel=1e-6)
    assert figures["bias_ma"] == pytest.approx(0.18, rel=1e-6)
    assert figures["vcas_v"] == pytest.approx(1.15, rel=1e-6)
    assert figures["m1_vds_v"] == pytest.approx(0.25, rel=1e-6)
    assert figures["m2_vds_v"] == pytest.approx(0.50, rel=1e-6)
    assert figures["load_vsd_v"] == pytest.approx(1.05, rel=1e-6)
    assert figures["follower_sink_vds_v"] == pytest.approx(0.76, rel=1e-6)
    assert figures["gain_vds_v"] == pytest.approx(0.83, rel=1e-6)
    assert figures["load_shift_vsd_v"] == pytest.approx(0.31, rel=1e-6)


def test_quiescent_reversed_current_fails(tmp_path):
    write_quiescent(tmp_path, dict(QUIESCENT_LEVELS, gain_current=-0.6e-3))
    with pytest.raises(measure.MeasureError):
        measure.bench_quiescent(tmp_path)


def test_quiescent_missing_node_fails(tmp_path):
    levels = dict(QUIESCENT_LEVELS)
    del levels["v(xcore.drain1)"]
    write_quiescent(tmp_path, levels)
    with pytest.raises(measure.MeasureError):
        measure.bench_quiescent(tmp_path)


# ------------------------------------------------------------------------------
# Overload recovery
# ------------------------------------------------------------------------------

def recovering(base=1.07, size=0.05, tau=0.4e-6, start=20e-9, stop=6e-6, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    return time, base + np.where(time > start, size * np.exp(-(time - start) / tau), 0.0)


@pytest.mark.parametrize("size", [0.05, -0.05])
def test_recovery_of_known_exponential(size):
    time, value = recovering(size=size)
    expected = 0.4e-6 * math.log(0.05 / 0.8e-3)
    assert measure.recovery_time(time, value, 1.07, 0.8e-3, 20e-9) == pytest.approx(expected, abs=2e-9)


def test_recovery_is_to_the_baseline_not_the_end():
    # a tail that settles 2 mV off the baseline has not recovered
    time, value = recovering()
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, value + np.where(time > 1e-6, 2e-3, 0.0), 1.07, 0.8e-3, 20e-9)


def test_recovery_fails_on_a_short_run():
    time, value = recovering(stop=1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, value, 1.07, 0.8e-3, 20e-9)


def test_overload_bench_figures(tmp_path, capsys):
    time, value = triangle(base=1.07, size=0.08)
    write_table(tmp_path / "overload_reference.dat", ["time", "v(out)"], [time, value])
    time = np.arange(0.0, 6e-6, 0.5e-9)
    value = 1.07 - np.interp(time, [0, 20e-9, 20.5e-9, 30e-9, 1], [0, 0, 0.6, 0, 0])
    value += np.where(time > 30e-9, 0.05 * np.exp(-(time - 30e-9) / 0.4e-6), 0.0)
    write_table(tmp_path / "overload.dat", ["time", "v(out)"], [time, value])
    assert measure.main(["overload", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reference_peak_mv"]) == pytest.approx(80.0, rel=1e-4)
    assert float(printed["overload_peak_mv"]) == pytest.approx(600.0, rel=1e-4)
    assert float(printed["band_mv"]) == pytest.approx(0.8, rel=1e-4)
    expected = 10e-9 + 0.4e-6 * math.log(0.05 / 0.8e-3)
    assert float(printed["recovery_us"]) == pytest.approx(expected * 1e6, abs=2e-3)


def test_overload_bench_garbled_fails(tmp_path, capsys):
    time, value = triangle()
    write_table(tmp_path / "overload_reference.dat", ["time", "v(out)"], [time, value])
    (tmp_path / "overload.dat").write_text((CASES / "garbled_table.dat").read_text())
    assert measure.main(["overload", "--dir", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Gain-code change
# ------------------------------------------------------------------------------

def code_run(codes=(1, 7, 4), taus=(0.1e-6, 0.25e-6), kicks=(0.1, -0.3), dwell=4e-6, step=1e-9, vdd=1.8):
    # codes change at 1 us and then every dwell, with 2 ns bit edges and an
    # exponential kick in the output after each change
    changes = [1e-6 + index * dwell for index in range(len(codes) - 1)]
    time = np.arange(0.0, changes[-1] + dwell, step)
    bits = [np.full_like(time, vdd * ((codes[0] >> index) & 1)) for index in range(3)]
    out = np.full_like(time, 1.07)
    for when, old, new, tau, kick in zip(changes, codes, codes[1:], taus, kicks):
        for index in range(3):
            target = vdd * ((new >> index) & 1)
            ramp = np.clip((time - when) / 2e-9, 0.0, 1.0)
            bits[index] = np.where(time >= when, bits[index] + (target - bits[index]) * ramp, bits[index])
        out += np.where(time > when, kick * np.exp(-(time - when) / tau), 0.0)
    return time, out, np.full_like(time, vdd), bits


def test_gain_codes_from_bits():
    supply = np.array([1.8, 1.8, 1.7])
    bits = [np.array([1.8, 0.0, 1.7]), np.array([0.0, 1.8, 1.7]), np.array([0.0, 0.1, 1.6])]
    assert list(measure.gain_codes(supply, bits)) == [1, 2, 7]


def test_code_changes_join_close_edges():
    time = np.arange(6) * 1e-9
    codes = np.array([7, 7, 6, 4, 4, 4])
    assert measure.code_changes(time, codes) == [(2, 7, 4)]


def test_code_zero_fails():
    time = np.arange(4) * 1e-6
    with pytest.raises(measure.MeasureError):
        measure.code_changes(time, np.array([1, 0, 2, 2]))


def test_code_glitch_fails():
    time = np.arange(6) * 1e-9
    with pytest.raises(measure.MeasureError):
        measure.code_changes(time, np.array([1, 1, 3, 1, 1, 1]))


def test_code_that_never_changes_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_changes(np.arange(4) * 1e-6, np.array([4, 4, 4, 4]))


@pytest.mark.parametrize("taus", [(0.1e-6, 0.25e-6), (0.25e-6, 0.1e-6)])
def test_code_change_settling_of_known_kicks(taus):
    time, out, supply, bits = code_run(taus=taus)
    changes = measure.code_changes(time, measure.gain_codes(supply, bits))
    settling = measure.code_change_settling(time, out, changes)
    assert [(old, new) for old, new, _, _ in settling] == [(1, 7), (7, 4)]
    for (_, _, settle, excursion), tau, kick in zip(settling, taus, (0.1, -0.3)):
        # the change is found where the first bit crosses half the supply, 1 ns in
        assert settle == pytest.approx(tau * math.log(abs(kick) / 1e-3) - 1e-9, abs=3e-9)
        assert excursion == pytest.approx(abs(kick), rel=1e-2)


@pytest.mark.parametrize("taus", [(0.1e-6, 0.25e-6), (0.25e-6, 0.1e-6)])
def test_code_change_bench_takes_the_largest(tmp_path, capsys, taus):
    time, out, supply, bits = code_run(taus=taus)
    write_table(tmp_path / "code_change.dat", ["time", "v(out)", "v(vdd)", "v(g0)", "v(g1)", "v(g2)"],
                [time, out, supply] + bits)
    assert measure.main(["code_change", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    slow = max(tau * math.log(abs(kick) / 1e-3) for tau, kick in zip(taus, (0.1, -0.3)))
    assert float(printed["settle_max_us"]) == pytest.approx(slow * 1e6, abs=5e-3)
    assert float(printed["settle_max_us"]) == max(float(printed["settle_1_to_7_us"]), float(printed["settle_7_to_4_us"]))


def test_code_change_still_moving_fails():
    # the second kick is too slow to settle within its 4 us
    time, out, supply, bits = code_run(taus=(0.1e-6, 2e-6))
    changes = measure.code_changes(time, measure.gain_codes(supply, bits))
    with pytest.raises(measure.MeasureError):
        measure.code_change_settling(time, out, changes)


def test_code_change_bench_without_bits_fails(tmp_path, capsys):
    time, out, supply, bits = code_run()
    write_table(tmp_path / "code_change.dat", ["time", "v(out)", "v(vdd)", "v(g0)", "v(g1)"],
                [time, out, supply] + bits[:2])
    assert measure.main(["code_change", "--dir", str(tmp_path)]) == 1
    assert "no column v(g2)" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

PACKAGE_SIZES = {"small_code1": 0.090, "large_code1": 0.072, "small_code4": 0.19, "large_code4": 0.14}


def write_package(folder, ringing=0.004, nominal=0.0850, ideal=0.0840):
    # a ring after the large code 1 pulse crosses the baseline by `ringing`
    for case, size in PACKAGE_SIZES.items():
        time, value = triangle(size=size, stop=60e-9)
        if case == "large_code1":
            value = value + ringing * np.exp(-((time - 24e-9) / 1e-9) ** 2)
        write_table(Path(folder, f"package_{case}.dat"), ["time", "v(out_a)"], [time, value])
    for stem, size in (("package_nominal", nominal), ("package_ideal", ideal)):
        time, value = triangle(size=size, stop=60e-9)
        write_table(Path(folder, f"{stem}.dat"), ["time", "v(out_a)"], [time, value])


def test_package_bench_figures(tmp_path):
    write_package(tmp_path)
    figures = measure.bench_package(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(100 * 0.004 / 0.072, rel=1e-3)
    assert figures["peak_change_pct"] == pytest.approx(100 * 0.018 / 0.090, rel=1e-4)
    assert figures["self_pct"] == pytest.approx(100 * 0.001 / 0.084, rel=1e-6)


def test_package_self_in_either_order(tmp_path):
    write_package(tmp_path, nominal=0.0840, ideal=0.0850)
    assert measure.bench_package(tmp_path)["self_pct"] == pytest.approx(100 * 0.001 / 0.085, rel=1e-6)


def test_package_bench_without_ideal_run_fails(tmp_path, capsys):
    write_package(tmp_path)
    Path(tmp_path, "package_ideal.dat").unlink()
    assert measure.main(["package", "--dir", str(tmp_path)]) == 1
    assert "package_ideal" in capsys.readouterr().err


def write_pair(folder, dip=0.0016, bump=0.0, aggressor=0.32):
    time, out_a = triangle(size=aggressor, stop=60e-9)
    out_b = 1.1 - dip * np.exp(-((time - 27e-9) / 1e-9) ** 2) + bump * np.exp(-((time - 35e-9) / 1e-9) ** 2)
    current = 1e-3 + 3e-4 * np.exp(-((time - 26e-9) / 1e-9) ** 2)
    write_table(Path(folder, "package_pair.dat"), ["time", "v(out_a)", "v(out_b)", "i(lbond_vdd)", "i(lbond_vss)"],
                [time, out_a, out_b, current, -0.5 * current])
    write_table(Path(folder, "package_pair_long.dat"), ["time", "v(out_a)", "v(out_b)"],
                [time, out_a, 1.1 + 2 * (out_b - 1.1)])


@pytest.mark.parametrize("dip, bump, largest", [(0.0016, 0.0, 0.0016), (0.0005, 0.0024, 0.0024)])
def test_crosstalk_takes_either_sign(tmp_path, dip, bump, largest):
    write_pair(tmp_path, dip, bump)
    figures = measure.bench_package_pair(tmp_path)
    assert figures["crosstalk_pct"] == pytest.approx(100 * largest / 0.32, rel=1e-3)
    assert figures["crosstalk_3nh_pct"] == pytest.approx(200 * largest / 0.32, rel=1e-3)


def test_bond_wire_currents_are_named(tmp_path):
    write_pair(tmp_path)
    figures = measure.bench_package_pair(tmp_path)
    assert figures["bond_vdd_change_ua"] == pytest.approx(300, rel=1e-3)
    assert figures["bond_vss_change_ua"] == pytest.approx(150, rel=1e-3)


def test_pair_without_neighbour_fails(tmp_path):
    time, out_a = triangle(size=0.32, stop=60e-9)
    write_table(Path(tmp_path, "package_pair.dat"), ["time", "v(out_a)"], [time, out_a])
    with pytest.raises(measure.MeasureError):
        measure.bench_package_pair(tmp_path)


# ------------------------------------------------------------------------------
# Linear charge range
# ------------------------------------------------------------------------------

SWEEP = np.array([3, 5, 7.5, 10, 15, 20, 25, 30, 35, 40]) * 1e-15


def test_straight_sweep_reaches_the_top():
    assert measure.linear_range(SWEEP, 8e12 * SWEEP) == pytest.approx(40e-15)


def test_clipped_sweep_ends_before_the_first_miss():
    # linear to 20 fC, then flat: the fit to 25 fC still holds 5%, the fit to 30 fC does not
    peaks = 8e12 * np.minimum(SWEEP, 20e-15)
    errors = [measure.line_error_pct(SWEEP[:count], peaks[:count]) for count in range(3, len(SWEEP) + 1)]
    first_miss = next(count for count, error in zip(range(3, len(SWEEP) + 1), errors) if error > 5)
    assert measure.linear_range(SWEEP, peaks) == pytest.approx(SWEEP[first_miss - 2])
    assert 20e-15 <= measure.linear_range(SWEEP, peaks) < 40e-15


def test_range_is_zero_when_the_first_fit_misses():
    peaks = np.array([1.0, 0.2, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7])
    assert measure.linear_range(SWEEP, peaks) == 0.0


def test_range_needs_rising_charges():
    with pytest.raises(measure.MeasureError):
        measure.linear_range(SWEEP[::-1], 8e12 * SWEEP[::-1])


def test_charge_sweep_bench_without_data_fails(tmp_path, capsys):
    assert measure.main(["charge_sweep", "--dir", str(tmp_path)]) == 1
    assert "line fit" in capsys.readouterr().err
