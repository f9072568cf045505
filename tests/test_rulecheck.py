"""Known answers for layout/rulecheck.py on layouts a few shapes large."""

import pathlib
import subprocess
import sys

import pytest

db = pytest.importorskip("klayout.db")

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rulecheck.py"
CASES = ROOT / "tests" / "cases"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, shapes, tie=True):
    """shapes: (layer, x1, y1, x2, y2) in um; a substrate tie at the origin unless told."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if tie:
        shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (CONT, 0.42, 0.42, 0.58, 0.58),
                  (METAL["Metal1"], 0.3, 0.3, 0.7, 0.7)] + list(shapes)
    for spec, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


# substrate tie reach, LU.b
@pytest.mark.parametrize("far, passes", [(19.9, True), (20.2, False)])
def test_tie_reach(tmp_path, far, passes):
    # the far end of the N+ square is `far` from the tie's edge
    path = draw(tmp_path / "lu.gds", [(ACTIV, far, 0, far + 1, 1)])
    result = run(path)
    assert (result.returncode == 0) == passes, result.stdout


def test_tie_without_contact_is_no_tie(tmp_path):
    # p+ active with no contact ties nothing, so the N+ square beside it is unguarded
    path = draw(tmp_path / "lu.gds", [(ACTIV, 5, 0, 6, 1), (ACTIV, 30, 0, 31, 1),
                                       (PSD, 29.9, -0.1, 31.1, 1.1), (CONT, 40, 40, 40.16, 40.16),
                                       (METAL["Metal1"], 40, 40, 40.5, 40.5)], tie=False)
    assert run(path).returncode == 1


def pair(name, width, space, run_length, other=0.2):
    """A line of `width` and a narrow one beside it at `space`, parallel over `run_length`."""
    return [(METAL[name], 0, 5, run_length, 5 + width),
            (METAL[name], 0, 5 + width + space, run_length, 5 + width + space + other)]


# (layer, wide width, least space, run above which the rule holds)
CLASSES = [("Metal1", 0.3, 0.22, 1.0)] + [(name, 0.39, 0.24, 1.0) for name in
                                          ("Metal2", "Metal3", "Metal4", "Metal5")]


@pytest.mark.parametrize("name, width, space, run_length", CLASSES)
def test_wide_space(tmp_path, name, width, space, run_length):
    wide = width + 0.02
    inside = draw(tmp_path / "inside.gds", pair(name, wide, space + 0.01, 2.0, 0.3))
    outside = draw(tmp_path / "outside.gds", pair(name, wide, space - 0.01, 2.0, 0.3))
    assert run(inside).returncode == 0, run(inside).stdout
    assert run(outside).returncode == 1


@pytest.mark.parametrize("name, width, space, run_length", CLASSES)
def test_wide_space_thresholds(tmp_path, name, width, space, run_length):
    # not wide enough, or too short a run, so only the ordinary space applies
    narrow = draw(tmp_path / "narrow.gds", pair(name, width, space - 0.01, 2.0, 0.3))
    short = draw(tmp_path / "short.gds", pair(name, width + 0.02, space - 0.01, run_length - 0.02, 0.3))
    longer = draw(tmp_path / "long.gds", pair(name, width + 0.02, space - 0.01, run_length + 0.05, 0.3))
    assert run(narrow).returncode == 0, run(narrow).stdout
    assert run(short).returncode == 0, run(short).stdout
    assert run(longer).returncode == 1


@pytest.mark.parametrize("name", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_very_wide_space(tmp_path, name):
    inside = draw(tmp_path / "inside.gds", pair(name, 10.5, 0.61, 12.0, 0.5))
    outside = draw(tmp_path / "outside.gds", pair(name, 10.5, 0.59, 12.0, 0.5))
    narrow = draw(tmp_path / "narrow.gds", pair(name, 9.9, 0.59, 12.0, 0.5))
    short = draw(tmp_path / "short.gds", pair(name, 10.5, 0.59, 9.9, 0.5))
    assert run(inside).returncode == 0, run(inside).stdout
    assert run(outside).returncode == 1
    assert run(narrow).returncode == 0, run(narrow).stdout
    assert run(short).returncode == 0, run(short).stdout


def test_top_metal2(tmp_path):
    inside = draw(tmp_path / "inside.gds", pair("TopMetal2", 5.5, 5.05, 55.0, 2.0))
    outside = draw(tmp_path / "outside.gds", pair("TopMetal2", 5.5, 4.95, 55.0, 2.0))
    narrow = draw(tmp_path / "narrow.gds", pair("TopMetal2", 5.0, 4.95, 55.0, 2.0))
    short = draw(tmp_path / "short.gds", pair("TopMetal2", 5.5, 4.95, 49.5, 2.0))
    assert run(inside).returncode == 0, run(inside).stdout
    assert run(outside).returncode == 1
    assert run(narrow).returncode == 0, run(narrow).stdout
    assert run(short).returncode == 0, run(short).stdout


def test_figures_printed(tmp_path):
    result = run(draw(tmp_path / "clean.gds", []))
    assert result.returncode == 0
    assert "top.lu_b_uncovered_um2 = 0.0000" in result.stdout
    assert "top.metal1_w0p3_space0p22_errors = 0" in result.stdout


# inputs it must refuse
def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == 1


def test_unreadable_file(tmp_path):
    # a text file under a layout's name; kept as .txt so that no .gds is committed
    path = tmp_path / "not_a_layout.gds"
    path.write_bytes((CASES / "not_a_layout.txt").read_bytes())
    result = run(path)
    assert result.returncode == 1
    assert "not a readable layout" in result.stderr


def test_missing_layer(tmp_path):
    path = draw(tmp_path / "metal_only.gds", [(METAL["Metal2"], 0, 0, 1, 1)], tie=False)
    result = run(path)
    assert result.returncode == 1
    assert "no Activ" in result.stderr


def test_no_arguments():
    assert run().returncode == 2
