# ------------------------------------------------------------------------------
# test_disc_tables.py  discriminator tables of the datasheet
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import disc_tables  # noqa: E402
import runs  # noqa: E402


def printed_run(out, bench, corner, figures, point=""):
    folder = Path(out, "spec", bench, corner + point)
    folder.mkdir(parents=True, exist_ok=True)
    Path(folder, "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_threshold_codes_table(tmp_path):
    for corner in disc_tables.CORNERS:
        for code in disc_tables.CODES:
            printed_run(tmp_path, "disc_threshold", corner,
                        {"threshold_mv": 2.5 * (code + 1), "threshold_fc": 2.5 * (code + 1) / 8},
                        f"_threshold_code_{code}.0")
    output = tmp_path / "threshold_codes.rst"
    disc_tables.write_threshold_codes(tmp_path, output)
    text = output.read_text()
    assert "Do not edit by hand" in text
    assert "40.0" in text and "5.00" in text


def test_missing_code_run_fails(tmp_path):
    printed_run(tmp_path, "disc_threshold", "tt", {"threshold_mv": 2.5, "threshold_fc": 0.3}, "_threshold_code_0.0")
    with pytest.raises(runs.RunError):
        disc_tables.write_threshold_codes(tmp_path, tmp_path / "threshold_codes.rst")


def test_noise_hits_follow_rice(tmp_path):
    # sigma of 0.25 fC and nu0 of 100 MHz: at 1 fC the rate is 1e8 exp(-8)
    for corner in disc_tables.CORNERS:
        printed_run(tmp_path, "disc_jitter", corner,
                    {"noise_mv": 2.0, "gain_mv_per_fc": 8.0, "noise_rate0_mhz": 100.0})
    output = tmp_path / "noise_hits.rst"
    disc_tables.write_noise_hits(tmp_path, output)
    expected = f"{1e8 * math.exp(-8):.2g}"
    line = next(line for line in output.read_text().splitlines() if line.startswith("1 "))
    assert line.split()[1] == expected


def test_hit_timing_needs_every_charge(tmp_path):
    figures = {"walk_raw_ps": 600.0}
    for charge in disc_tables.HIT_CHARGES[:-1]:
        figures[f"leading_{charge}fc_ns"] = 2.0
        figures[f"tot_{charge}fc_ns"] = 2.0
    for corner in disc_tables.CORNERS:
        printed_run(tmp_path, "disc_hits", corner, figures)
    with pytest.raises(runs.RunError):
        disc_tables.write_hit_timing(tmp_path, tmp_path / "hit_timing.rst")
