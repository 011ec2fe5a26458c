import subprocess
import sys

import pytest

from conftest import CASES, ROOT, assert_fails


def centroids(path):
    return subprocess.run([sys.executable, "layout/centroids.py", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def table(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    rows = {}
    for line in result.stdout.splitlines()[1:]:
        group, device, fingers, x, y = line.split()
        rows[device] = (group, int(fingers), float(x), float(y))
    return rows


def test_known_centroids():
    # a unit is 0.005 um and a finger's point is the lower left corner of its gate
    rows = table(centroids(CASES / "centroids.ext"))
    assert list(rows) == ["M1", "M2", "M5", "M6", "M3", "M4", "M7", "M8"]
    expected = {
        "M1": ("M1/M2", 2, 10.5, 13.0),
        "M2": ("M1/M2", 1, -9.5, -2.0),
        "M5": ("M5/M6", 1, 3.5, 32.0),
        "M6": ("M5/M6", 1, -3.5, 32.0),
        # widths 1100 and 2200 weigh the two fingers 1 to 2
        "M3": ("M3/M4/M7/M8", 2, 13.683, 4.583),
        "M4": ("M3/M4/M7/M8", 1, -14.65, -17.25),
        "M7": ("M3/M4/M7/M8", 1, 10.35, -7.25),
        "M8": ("M3/M4/M7/M8", 1, -4.65, 17.75),
    }
    for device, (group, fingers, x, y) in expected.items():
        assert rows[device][:2] == (group, fingers)
        assert rows[device][2:] == pytest.approx((x, y), abs=1.5e-3)


def spoil(path, kind):
    text = (CASES / "centroids.ext").read_text()
    if kind == "missing":
        return path
    if kind == "empty":
        text = ""
    elif kind == "garbled":
        text = text.replace("4000 0 4001 1", "4000 O 4001 1")
    elif kind == "no_size":
        text = text.replace("l=140 w=2200", "l=140")
    elif kind == "no_scale":
        text = text.replace("scale 1000 1 500000\n", "")
    elif kind == "other_style":
        text = text.replace("style ngspice()", "style ngspice(si)")
    elif kind == "device_missing":
        text = "\n".join(line for line in text.splitlines() if '"w_5_5#"' not in line)
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "no_size", "no_scale", "other_style",
                                  "device_missing"])
def test_bad_input(tmp_path, kind):
    assert_fails(centroids(spoil(tmp_path / "spoiled.ext", kind)))
