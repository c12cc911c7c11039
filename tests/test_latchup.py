import subprocess
import sys
from pathlib import Path

import pytest

from cases import latchup_layouts as layouts
from narrow_null import latchup
from narrow_null.latchup import LatchupError

ROOT = Path(__file__).resolve().parents[1]


def run(*args):
    return subprocess.run([sys.executable, "-m", "narrow_null.latchup", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def count(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    name, value = lines[0].split(" = ")
    assert name == "violations"
    assert len(lines) == 1 + int(value)
    return int(value)


# layouts that pass

@pytest.mark.parametrize("case", [layouts.clean, layouts.in_well, layouts.p_active])
def test_passing_layouts(tmp_path, case):
    assert count(run(case(tmp_path))) == 0


# layouts that fail

def test_strip_is_caught_beyond_reach(tmp_path):
    result = run(layouts.strip(tmp_path))
    assert count(result) == 1
    assert "(22.000, 0.500) to (67.000, 1.500) um" in result.stdout

    box, = latchup.violations(layouts.strip(tmp_path))
    assert box.left == pytest.approx(22.0, abs=0.001)
    assert box.right == pytest.approx(67.0, abs=0.001)


def test_island_at_40_um(tmp_path):
    assert count(run(layouts.island(tmp_path, 40.0))) == 1


def test_no_tie_at_all(tmp_path):
    assert count(run(layouts.no_tie(tmp_path))) == 1


def test_several_layouts_add_up(tmp_path):
    folders = [tmp_path / name for name in ("clean", "strip", "no_tie")]
    for folder in folders:
        folder.mkdir()
    clean, strip, no_tie = layouts.clean(folders[0]), layouts.strip(folders[1]), layouts.no_tie(folders[2])
    result = run(clean, strip, no_tie)
    assert count(result) == 2
    assert f"{strip}: (22.000, 0.500) to (67.000, 1.500) um" in result.stdout


def test_cell_with_several_layouts_is_refused(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    result = run(layouts.clean(tmp_path / "one"), layouts.clean(tmp_path / "two"), "--cell", "TOP")
    assert result.returncode != 0


def test_hierarchy_is_flattened(tmp_path):
    box, = latchup.violations(layouts.hierarchy(tmp_path))
    assert box.left == pytest.approx(42.0, abs=0.001)


# distance scale

@pytest.mark.parametrize("gap, expected", [(15.0, 0), (18.5, 0), (19.5, 1), (30.0, 1)])
def test_island_distance(tmp_path, gap, expected):
    # the island is 1 um wide, so its far edge lies at gap + 1 um
    assert len(latchup.violations(layouts.island(tmp_path, gap))) == expected


# cell choice

def test_cell_option(tmp_path):
    path = layouts.two_tops(tmp_path)
    assert count(run(path, "--cell", "NEAR")) == 0
    assert count(run(path, "--cell", "FAR")) == 1

    result = run(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr


# layouts that can't be measured

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such layout file" in result.stderr
    assert "violations" not in result.stdout
    with pytest.raises(LatchupError, match="no such layout file"):
        latchup.violations(tmp_path / "absent.gds")


def test_missing_cell(tmp_path):
    path = layouts.clean(tmp_path)
    result = run(path, "--cell", "nn_absent")
    assert result.returncode != 0
    assert "no cell named nn_absent" in result.stderr
    with pytest.raises(LatchupError, match="no cell named nn_absent"):
        latchup.violations(path, "nn_absent")


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n")
    result = run(path)
    assert result.returncode != 0
    assert "unreadable layout" in result.stderr


def test_no_activ(tmp_path):
    result = run(layouts.no_activ(tmp_path))
    assert result.returncode != 0
    assert "holds no Activ" in result.stderr
