# ------------------------------------------------------------------------------
# test_disc_measure.py  discriminator figures on known waveforms
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import disc_measure  # noqa: E402
import measure  # noqa: E402

STEP = 5e-12
STOP = 30e-9
SUPPLY = 1.8


def hit_wave(edges, high_at_start=False):
    """A hit of straight 20 ps edges through the given (rise, fall) times."""
    time = np.arange(0.0, STOP + STOP / 1e6, STEP)
    level = np.full_like(time, SUPPLY if high_at_start else 0.0)
    for rise, fall in edges:
        level = np.where(time >= rise - 10e-12, np.clip((time - rise + 10e-12) / 20e-12, 0, 1) * SUPPLY, level)
        if fall is not None:
            level = np.where(time >= fall - 10e-12, SUPPLY - np.clip((time - fall + 10e-12) / 20e-12, 0, 1) * SUPPLY, level)
    return time, level


def write_hits(folder, charge, edges, high_at_start=False):
    time, hit = hit_wave(edges, high_at_start)
    lines = ["time v(vddd) v(hit) v(out)"]
    lines += [f"{t:.10e} {SUPPLY:.6f} {h:.6f} 1.100000" for t, h in zip(time, hit)]
    Path(folder, f"disc_hits_{charge}.dat").write_text("\n".join(lines) + "\n")


def write_run(folder, tot):
    """One clean hit for every charge but 0 fC, leading edge 2 ns after the sensor."""
    write_hits(folder, 0, [])
    for charge, width in tot.items():
        start = disc_measure.SENSOR_START + 2e-9 - charge * 1e-12
        write_hits(folder, charge, [(start, start + width)])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_edges_at_half_supply():
    time, hit = hit_wave([(7e-9, 9.5e-9)])
    pulses = disc_measure.hit_edges(time, hit, np.full_like(time, SUPPLY))
    assert len(pulses) == 1
    assert pulses[0][0] == pytest.approx(7e-9, abs=1e-13)
    assert pulses[0][1] == pytest.approx(9.5e-9, abs=1e-13)


def test_two_hits_are_counted():
    time, hit = hit_wave([(7e-9, 8e-9), (10e-9, 11e-9)])
    assert len(disc_measure.hit_edges(time, hit, np.full_like(time, SUPPLY))) == 2


def test_hit_high_at_start_has_no_leading_edge():
    time, hit = hit_wave([], high_at_start=True)
    pulses = disc_measure.hit_edges(time, hit, np.full_like(time, SUPPLY))
    assert len(pulses) == 1 and math.isnan(pulses[0][0])


# ------------------------------------------------------------------------------
# Hit bench
# ------------------------------------------------------------------------------

def test_rising_tot_and_single_hits(tmp_path):
    write_run(tmp_path, {3: 1.0e-9, 10: 2.0e-9, 20: 2.4e-9, 40: 2.64e-9})
    figures = disc_measure.bench_disc_hits(tmp_path)
    assert figures["hit_errors"] == 0
    assert figures["tot_ratio_min"] == pytest.approx(1.1, rel=1e-3)
    assert figures["walk_raw_ps"] == pytest.approx(37.0, abs=0.1)


def test_missing_hit_counts_and_stops_the_rise(tmp_path):
    write_run(tmp_path, {10: 2.0e-9, 20: 2.4e-9, 40: 2.64e-9})
    write_hits(tmp_path, 3, [])
    figures = disc_measure.bench_disc_hits(tmp_path)
    assert figures["hit_errors"] == 1
    assert figures["tot_ratio_min"] == 0.0


def test_double_hit_and_stuck_hit_count(tmp_path):
    write_run(tmp_path, {3: 1.0e-9, 10: 2.0e-9, 20: 2.4e-9, 40: 2.64e-9})
    write_hits(tmp_path, 0, [], high_at_start=True)
    write_hits(tmp_path, 40, [(7e-9, 8e-9), (10e-9, 11e-9)])
    assert disc_measure.bench_disc_hits(tmp_path)["hit_errors"] == 2


def test_missing_or_garbled_run_fails(tmp_path):
    write_run(tmp_path, {3: 1.0e-9, 10: 2.0e-9, 20: 2.4e-9, 40: 2.64e-9})
    Path(tmp_path, "disc_hits_20.dat").write_text("time v(vddd) v(hit) v(out)\n0 1.8 x 1.1\n")
    with pytest.raises(measure.MeasureError):
        disc_measure.bench_disc_hits(tmp_path)
    Path(tmp_path, "disc_hits_20.dat").unlink()
    with pytest.raises(measure.MeasureError):
        disc_measure.bench_disc_hits(tmp_path)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_band_integral_of_flat_density():
    frequency = np.linspace(1e6, 5e9, 2001)
    assert disc_measure.integral(np.full_like(frequency, 2.0), frequency) == pytest.approx(2.0 * (5e9 - 1e6))
