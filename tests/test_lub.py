import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lub.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
sys.path.insert(0, str(ROOT / "layout"))

import lub  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def nplus(*box):
    return [(ACTIV, box)]


def tie(*box):
    return [(ACTIV, box), (PSD, box)]


def nwell(*box):
    return [(NWELL, box)]


def draw(path, shapes, cell_name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    done = subprocess.run([PYTHON, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


# Known answers in um, with the count of N+ areas
CASES = {
    # far corner of a 1x1 area 15 um from the tie edge
    "rectangle": (tie(-1, -5, 0, 5) + nplus(14, 0, 15, 1), 15.0, 1),
    # near end 2 um from the tie, far end 42 um: the kit deck's form passes this
    "strip": (tie(-1, -1, 0, 1) + nplus(2, 0, 42, 0.5), 42.0, 1),
    "far then near": (tie(-1, -20, 0, 20) + nplus(16, 10, 17, 11) + nplus(7, -10, 8, -9), 17.0, 2),
    "near then far": (tie(-1, -20, 0, 20) + nplus(7, -10, 8, -9) + nplus(16, 10, 17, 11), 17.0, 2),
    # corner to corner at dx 12, dy 16, off the axes and the diagonals of an octagon
    "diagonal": (tie(-2, -2, 0, 0) + nplus(11, 15, 12, 16), 20.0, 1),
    # the farthest point is inside the area, not at a corner
    "guard ring": (tie(-2, -2, 52, 0) + tie(-2, 50, 52, 52) + tie(-2, 0, 0, 50)
                   + tie(50, 0, 52, 50) + nplus(24, 24, 26, 26), 25.0, 1),
    # N+ inside the NWell is ignored, and so is the pSD Activ beside it as a tie
    "nwell": (tie(-1, -5, 0, 5) + nplus(30, 0, 31, 1) + nwell(32.5, -5, 60, 5)
              + nplus(50, 0, 51, 1) + tie(33, 0, 34, 1), 31.0, 1),
}


@pytest.mark.parametrize("case", CASES)
def test_script_prints_the_largest_distance(tmp_path, case):
    shapes, answer, count = CASES[case]
    done, figures = run(draw(tmp_path / "case.gds", shapes))

    assert done.returncode == 0, done.stderr
    assert len(done.stdout.splitlines()) == 2
    assert figures["lub_max_um"] == pytest.approx(answer, abs=0.05)
    assert figures["lub_area_count"] == count


@pytest.mark.parametrize("case", CASES)
def test_function_gives_the_largest_distance(tmp_path, case):
    shapes, answer, _ = CASES[case]
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "case.gds", shapes)))

    assert lub.largest_distance(layout, layout.top_cell()) == pytest.approx(answer, abs=0.05)


def test_named_cell(tmp_path):
    path = draw(tmp_path / "named.gds", tie(-1, -5, 0, 5) + nplus(14, 0, 15, 1), "CORE")
    done, figures = run(path, "--cell", "CORE")

    assert done.returncode == 0, done.stderr
    assert figures["lub_max_um"] == pytest.approx(15.0, abs=0.05)


def test_beyond_the_search_cap_reports_the_cap(tmp_path):
    path = draw(tmp_path / "far.gds", tie(-1, -5, 0, 5) + nplus(59, 0, 60, 1))
    done, figures = run(path, "--limit", "5")

    assert done.returncode == 0, done.stderr
    assert figures["lub_max_um"] == pytest.approx(50.0, abs=0.001)
    assert "cap" in done.stderr


@pytest.mark.parametrize("case, code", [("rectangle", 0), ("diagonal", 0), ("strip", 3)])
def test_required_limit(tmp_path, case, code):
    shapes, answer, _ = CASES[case]
    done, figures = run(draw(tmp_path / "case.gds", shapes), "--require")

    assert done.returncode == code, done.stderr
    assert figures["lub_max_um"] == pytest.approx(answer, abs=0.05)
    assert ("missed" in done.stderr) == bool(code)


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


FAILURES = {
    "missing file": (lambda path: path, []),
    "garbled file": (garbled, []),
    "no such cell": (lambda path: draw(path, tie(-1, -5, 0, 5) + nplus(14, 0, 15, 1)),
                     ["--cell", "NOCELL"]),
    "no N+": (lambda path: draw(path, tie(-1, -5, 0, 5) + nwell(10, -5, 20, 5)
                                + nplus(14, 0, 15, 1)), []),
    "no tie": (lambda path: draw(path, nplus(14, 0, 15, 1) + nwell(-5, -5, 5, 5)
                                 + tie(-1, -1, 0, 1)), []),
}


@pytest.mark.parametrize("case", FAILURES)
def test_check_that_cannot_run_fails(tmp_path, case):
    make, options = FAILURES[case]
    done = subprocess.run([PYTHON, str(SCRIPT), str(make(tmp_path / "input.gds")), *options],
                          capture_output=True, text=True)

    assert done.returncode != 0
    assert "lub_max_um" not in done.stdout
    assert done.stderr.strip()


@pytest.mark.parametrize("case", ["no N+", "no tie"])
def test_function_raises_without_a_region(tmp_path, case):
    make, _ = FAILURES[case]
    layout = db.Layout()
    layout.read(str(make(tmp_path / "input.gds")))

    with pytest.raises(lub.MeasureError):
        lub.largest_distance(layout, layout.top_cell())
