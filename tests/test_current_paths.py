# ------------------------------------------------------------------------------
# test_current_paths.py  tests of the drawn current-path check
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import current_paths  # noqa: E402

SCRIPT = ROOT / "layout" / "current_paths.py"
CASES = ROOT / "tests" / "cases"

# kit figures typed from the technology LEF, for the rating table test
LEF_EXCERPT = """
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
END met1
LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via
LAYER met2
  DCCURRENTDENSITY AVERAGE 2.8 ;
END met2
LAYER via2
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2
LAYER met3
  DCCURRENTDENSITY AVERAGE 6.8 ;
END met3
LAYER via3
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via3
LAYER met4
  DCCURRENTDENSITY AVERAGE 6.8 ;
END met4
LAYER mcon
  DCCURRENTDENSITY AVERAGE 0.36 ;
END mcon
"""


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

def um(value):
    return int(round(value / 0.001))


def write_gds(path, wires=(), cuts=()):
    """A top cell with metal rectangles (layer, x1, y1, x2, y2) and cut squares (layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for name, x1, y1, x2, y2 in wires:
        index = layout.layer(*current_paths.LAYERS[name][1])
        top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for name, x, y in cuts:
        index = layout.layer(*current_paths.LAYERS[name][1])
        top.shapes(index).insert(db.Box(um(x - 0.075), um(y - 0.075), um(x + 0.075), um(y + 0.075)))
    layout.write(str(path))
    return path


def run(*gds, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, gds)], capture_output=True, text=True,
                          env=env or os.environ.copy())


def link(tmp_path, width, current=1.8, name="tia_out_link"):
    """A metal2 link of the given width with its section at the stated current."""
    gds = write_gds(tmp_path / f"{name}.gds", wires=[("m2", 0, 0, 10, width)])
    (tmp_path / f"{name}.paths").write_text(f"wire {name} {current} m2 5 -1 5 {width + 1}\n")
    return gds


# ------------------------------------------------------------------------------
# Ratings
# ------------------------------------------------------------------------------

def test_ratings_from_lef_text():
    rating = current_paths.ratings(LEF_EXCERPT)
    assert rating["m2"] == 2.8 and rating["via1"] == 0.29 and rating["m3"] == 6.8 and rating["mcon"] == 0.36


def test_lef_without_a_rating_fails():
    with pytest.raises(current_paths.PathError, match="via"):
        current_paths.ratings(LEF_EXCERPT.replace("DCCURRENTDENSITY AVERAGE 0.29 ;", ""))


def test_kit_lef_is_read():
    rating = current_paths.kit_ratings()
    assert rating["m1"] == pytest.approx(2.8) and rating["via1"] == pytest.approx(0.29)


# ------------------------------------------------------------------------------
# Wire sections
# ------------------------------------------------------------------------------

def test_old_tia_out_link_fails(tmp_path):
    # the core's first tia_out link: 0.32 um of metal2 carrying 1.8 mA
    result = run(link(tmp_path, 0.32))
    assert result.returncode == 1
    assert "0.32 um" in result.stdout and "OVER RATING" in result.stdout
    assert result.stdout.strip().endswith("FAIL")


def test_wide_link_passes(tmp_path):
    result = run(link(tmp_path, 0.8))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0.80 um" in result.stdout and result.stdout.strip().endswith("PASS")


def test_width_is_measured_across_the_section(tmp_path):
    # half the current on a link of 0.32 um is 2.8 mA/um * 0.32 um = 0.896 mA capacity
    rows = current_paths.check(link(tmp_path, 0.32, current=0.9), current_paths.ratings(LEF_EXCERPT))
    assert rows[0]["drawn"] == pytest.approx(0.32, abs=1e-6)
    assert rows[0]["capacity"] == pytest.approx(0.896, rel=1e-6)
    assert not rows[0]["met"]


def test_section_ending_inside_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "short.gds", wires=[("m2", 0, 0, 10, 2)])
    (tmp_path / "short.paths").write_text("wire short 1.0 m2 5 -1 5 1\n")
    result = run(gds)
    assert result.returncode == 1 and "ends inside" in result.stderr


def test_section_on_an_empty_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", wires=[("m1", 0, 0, 10, 2)])
    (tmp_path / "empty.paths").write_text("wire strap 0.5 m2 5 -1 5 3\n")
    result = run(gds)
    assert result.returncode == 1 and "0.00 um" in result.stdout


# ------------------------------------------------------------------------------
# Via arrays
# ------------------------------------------------------------------------------

def array(tmp_path, count, current, name="source_end"):
    cuts = [("via1", 0.5 + 0.32 * n, 0.5) for n in range(count)]
    gds = write_gds(tmp_path / f"{name}.gds", wires=[("m1", 0, 0, 5, 1), ("m2", 0, 0, 5, 1)], cuts=cuts)
    (tmp_path / f"{name}.paths").write_text(f"cuts {name} {current} via1 0 0 5 1\n")
    return gds


def test_two_cuts_for_the_source_fail(tmp_path):
    # two via1 cuts under 1.8 mA, as the core's first source strap had
    rows = current_paths.check(array(tmp_path, 2, 1.8), current_paths.ratings(LEF_EXCERPT))
    assert rows[0]["drawn"] == 2 and not rows[0]["met"]


def test_seven_cuts_carry_the_source(tmp_path):
    rows = current_paths.check(array(tmp_path, 7, 1.8), current_paths.ratings(LEF_EXCERPT))
    assert rows[0]["drawn"] == 7 and rows[0]["capacity"] == pytest.approx(2.03) and rows[0]["met"]


def test_cuts_outside_the_box_are_not_counted(tmp_path):
    gds = array(tmp_path, 7, 1.8)
    (tmp_path / "source_end.paths").write_text("cuts source_end 1.8 via1 0 0 1.5 1\n")
    rows = current_paths.check(gds, current_paths.ratings(LEF_EXCERPT))
    assert rows[0]["drawn"] == 4


# ------------------------------------------------------------------------------
# Verdict over several paths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_path_over_rating_fails_in_either_order(tmp_path, order):
    widths = {"good": 1.0, "bad": 0.3}
    lines = []
    wires = []
    for row, name in enumerate(order):
        y = 5 * row
        wires.append(("m2", 0, y, 10, y + widths[name]))
        lines.append(f"wire {name} 1.5 m2 5 {y - 1} 5 {y + widths[name] + 1}")
    gds = write_gds(tmp_path / "pair.gds", wires=wires)
    (tmp_path / "pair.paths").write_text("\n".join(lines) + "\n")
    result = run(gds)
    assert result.returncode == 1
    over = [line for line in result.stdout.splitlines() if "OVER RATING" in line]
    assert len(over) == 1 and over[0].split()[0] == "bad"


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    (tmp_path / "gone.paths").write_text("wire link 1.0 m2 0 0 0 1\n")
    result = run(tmp_path / "gone.gds")
    assert result.returncode == 1 and "no GDS" in result.stderr


@pytest.mark.parametrize("text, message", [
    (None, "no path list"),
    ("# current paths of block.gds\n", "states no current path"),
    ((CASES / "garbled_current_paths.paths").read_text(), "cannot read"),
    ("wire link 1.0 li1 0 0 0 1\n", "not a known path"),
    ("wire link 0 m2 0 0 0 1\n", "carries no current"),
], ids=["missing", "empty", "garbled", "unknown layer", "no current"])
def test_bad_path_list_fails(tmp_path, text, message):
    gds = write_gds(tmp_path / "block.gds", wires=[("m2", 0, 0, 1, 1)])
    if text is not None:
        (tmp_path / "block.paths").write_text(text)
    result = run(gds)
    assert result.returncode == 1 and message in result.stderr


def test_missing_reader_fails(tmp_path):
    gds = link(tmp_path, 0.8)
    blocked = ("import sys, runpy; sys.modules['klayout'] = None; sys.argv = ['current_paths.py', %r]; "
               "runpy.run_path(%r, run_name='__main__')" % (str(gds), str(SCRIPT)))
    result = subprocess.run([sys.executable, "-c", blocked], capture_output=True, text=True)
    assert result.returncode == 1 and "klayout Python module is missing" in result.stderr


def test_missing_kit_fails(tmp_path):
    env = os.environ.copy()
    env["PDK_ROOT"] = str(tmp_path / "nokit")
    result = run(link(tmp_path, 0.8), env=env)
    assert result.returncode == 1 and "no technology LEF" in result.stderr
