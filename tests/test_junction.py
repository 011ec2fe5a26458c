import pytest

from conftest import CASES, assert_fails, command, figures
from measure import MeasureError
from measure.junction import cell_devices, main, read_raw, select

RAW = CASES / "junction.raw"
EXTRACTED = CASES / "junction_extracted.spice"
SCHEMATIC = CASES / "junction_schematic.spice"
CELL = ["--cell", "sahla_core", "--core", "xdut.xcore", "--node", "nd", "--gate", "cms"]
WINDOW = ["--start", 8e-6, "--stop", 10e-6]

# junction.raw holds both netlists' devices; the extracted one has fingers with source and
# drain swapped and a bump on one pair finger's current (2 uA peak, 1.5 us wide at its base)
EXTRACTED_PCT = 100 * 9.5e-10 / 10.75e-6
SCHEMATIC_PCT = 100 * 17.8e-10 / 9e-6


def junction(netlist, raw=RAW, *options):
    return command("junction", netlist, *CELL, "--raw", raw, *WINDOW, *options)


@pytest.mark.parametrize("netlist, expected", [(EXTRACTED, EXTRACTED_PCT), (SCHEMATIC, SCHEMATIC_PCT)])
def test_known_ratio(netlist, expected):
    assert figures(junction(netlist)) == {"forward_ratio_pct": pytest.approx(expected, rel=1e-5)}


def test_devices_found():
    mirror, pair = select(cell_devices(EXTRACTED, "sahla_core"), "nd", "cms", EXTRACTED)
    assert [device.name for device in mirror] == ["x0", "x1", "x2", "x3"]
    assert [(device.name, side) for device, side in pair] == [("x5", 1), ("x6", -1)]
    mirror, pair = select(cell_devices(SCHEMATIC, "sahla_core"), "nd", "cms", SCHEMATIC)
    assert [device.name for device in mirror] == ["xm3", "xm4", "xm7"]
    assert [(device.name, side) for device, side in pair] == [("xm5", 1)]


def test_window_before_settling():
    # before 8 us the mirror's wells carry 5 nA each on two devices and the pair draws nothing
    result = junction(EXTRACTED, RAW, "--start", 0, "--stop", 10e-6)
    assert figures(result)["forward_ratio_pct"] > 2 * EXTRACTED_PCT


def test_saves_script(tmp_path):
    path = tmp_path / "junction_saves.cir"
    result = command("junction", EXTRACTED, *CELL, "--saves", path)
    assert result.returncode == 0 and result.stdout == "" and result.stderr == ""
    lines = path.read_text().splitlines()
    assert lines[:3] == ["*ng_script", ".control", "set junction_saves = ( )"]
    assert lines[-1] == ".endc"
    names = " ".join(line.removeprefix("set junction_saves = ( $junction_saves ").removesuffix(" )")
                     for line in lines[3:-1]).split()
    _, vectors = read_raw(RAW)
    wanted = {name for name in vectors if name.split(".")[3:4] in (["x0"], ["x1"], ["x2"], ["x3"], ["x5"], ["x6"])}
    assert sorted(names) == sorted(wanted)


def spoil(tmp_path, old, new, count=1):
    text = RAW.read_text()
    assert old in text
    path = tmp_path / "junction.raw"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("\t5.000000000000000e-06\n", "\t5.0000000x0000000e-06\n"),
    ("\t5.000000000000000e-06\n", "\tnan\n"),
    ("\t5.000000000000000e-06\n", "\n"),
    ("No. Points: 8", "No. Points: 9"),
    ("Flags: real", "Flags: complex"),
    ("Values:", "Valeurs:"),
    (" 7\t1.0", " 6\t1.0"),
    ("9.700000000000000e-06", "9.000000000000000e-06"),
])
def test_garbled_raw(tmp_path, old, new):
    assert_fails(junction(EXTRACTED, spoil(tmp_path, old, new)))


@pytest.mark.parametrize("vector", ["x1.msky130_fd_pr__pfet_01v8[ibd]", "x6.msky130_fd_pr__nfet_01v8_lvt[vds]",
                                    "xm7.msky130_fd_pr__pfet_01v8[ibs]"])
def test_raw_without_vector(tmp_path, vector):
    path = spoil(tmp_path, f"xdut.xcore.{vector}", "xdut.xcore.other")
    assert_fails(junction(SCHEMATIC if "xm" in vector else EXTRACTED, path))


@pytest.mark.parametrize("text", ["", "not a raw file\n"])
def test_empty_raw(tmp_path, text):
    path = tmp_path / "junction.raw"
    path.write_text(text)
    assert_fails(junction(EXTRACTED, path))


def test_missing_inputs(tmp_path):
    assert_fails(junction(EXTRACTED, tmp_path / "absent.raw"))
    assert_fails(junction(tmp_path / "absent.spice"))
    assert_fails(command("junction", tmp_path / "absent.spice", *CELL, "--saves", tmp_path / "saves.cir"))
    assert not (tmp_path / "saves.cir").exists()


def netlist(tmp_path, old, new):
    text = EXTRACTED.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    (".subckt sahla_core", ".subckt sahla_stage2"),
    (".ends", "* end"),
    ("nd sky130_fd_pr__pfet", "nw sky130_fd_pr__pfet"),
    (" cms ", " vcm "),
])
def test_netlist_without_devices(tmp_path, old, new):
    assert_fails(junction(netlist(tmp_path, old, new)))


def test_pair_feeding_the_node(tmp_path):
    # x5 with vds reversed returns more than x6 draws
    assert_fails(junction(EXTRACTED, spoil(tmp_path, "\t7.000000000000000e-01\n", "\t-7.000000000000000e-01\n", -1)))


def test_bad_options():
    assert_fails(command("junction", EXTRACTED, *CELL, "--raw", RAW))
    assert_fails(junction(EXTRACTED, RAW, "--start", 9e-6, "--stop", 8e-6))
    assert_fails(command("junction", EXTRACTED, *CELL))
    with pytest.raises(MeasureError):
        main([str(EXTRACTED), *CELL, "--raw", str(RAW), "--start", "1e-6", "--stop", "11e-6"])
