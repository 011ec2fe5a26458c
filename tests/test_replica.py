import pytest

from conftest import CASES, assert_fails, command
from measure import MeasureError
from measure.junction import cell_devices
from measure.replica import script, select

EXTRACTED = CASES / "replica_extracted.spice"
SCHEMATIC = CASES / "replica_schematic.spice"
OPTIONS = ["--cell", "sahla_bias", "--instance", "xdut.xbias", "--channel", "tailgate", "replica"]
VECTOR = "@m.xdut.xbias.{}.msky130_fd_pr__nfet_01v8_lvt[delvto]"


def fails(result, message):
    assert_fails(result)
    assert message in result.stderr, result.stderr


def chosen(netlist, gates):
    return [device.name for device in select(cell_devices(netlist, "sahla_bias"), gates, ["tailgate", "replica"], netlist)]


def test_fingers_found_either_way_round():
    # x91 and x144 have drain and source swapped; x92 is on inp but not in the replica
    assert chosen(EXTRACTED, ["inp", "inn"]) == ["x91", "x97", "x88", "x144"]
    assert chosen(EXTRACTED, ["inn", "inp"]) == ["x88", "x144", "x91", "x97"]
    assert chosen(SCHEMATIC, ["inp", "inn"]) == ["xm11", "xm12"]


def test_script_adds_the_negative_offset_to_each_base(tmp_path):
    path = tmp_path / "replica_offset.cir"
    result = command("replica", EXTRACTED, *OPTIONS, "--gates", "inp", "inn", "--script", path)
    assert result.returncode == 0 and result.stdout == "" and result.stderr == ""
    lines = path.read_text().splitlines()
    assert lines[:4] == ["*ng_script", ".control", "if $?replica_read = 0", "  set replica_read = 1"]
    names = ["x91", "x97", "x88", "x144"]
    assert lines[4:8] == [f"  let replica_base{index} = {VECTOR.format(name)}" for index, name in enumerate(names)]
    assert lines[8] == "end"
    for index, name in enumerate(names):
        # the shift is base - offset: a positive offset in series with the gate lowers the threshold
        assert lines[9 + 2 * index] == f"let replica_shift = replica_base{index} - $offset"
        assert lines[10 + 2 * index] == f"alter {VECTOR.format(name)} = $&replica_shift"
    assert lines[-1] == ".endc" and len(lines) == 18


def test_script_of_the_schematic(tmp_path):
    path = tmp_path / "replica_offset.cir"
    command("replica", SCHEMATIC, *OPTIONS, "--gates", "inp", "inn", "--script", path)
    text = path.read_text()
    assert VECTOR.format("xm11") in text and VECTOR.format("xm12") in text
    assert "xm13" not in text


def test_script_text_direct():
    devices = select(cell_devices(SCHEMATIC, "sahla_bias"), ["inn"], ["replica", "tailgate"], SCHEMATIC)
    assert script(devices, "xdut.xbias").count("alter ") == 1


@pytest.mark.parametrize("gates, message", [
    (["inp", "vbg"], "no nfet with its gate on vbg between tailgate and replica"),
    (["tail"], "no nfet with its gate on tail"),
])
def test_gate_without_replica_fails(tmp_path, gates, message):
    fails(command("replica", EXTRACTED, *OPTIONS, "--gates", *gates, "--script", tmp_path / "s.cir"), message)


def test_wrong_channel_fails(tmp_path):
    options = ["--cell", "sahla_bias", "--instance", "xdut.xbias", "--channel", "tailgate", "vss"]
    fails(command("replica", EXTRACTED, *options, "--gates", "inp", "--script", tmp_path / "s.cir"),
          "no nfet with its gate on inp between tailgate and vss")


def test_missing_netlist_fails(tmp_path):
    fails(command("replica", tmp_path / "none.spice", *OPTIONS, "--gates", "inp", "--script", tmp_path / "s.cir"), "No such file")


def test_missing_cell_fails(tmp_path):
    options = ["--cell", "sahla_core"] + OPTIONS[2:]
    fails(command("replica", EXTRACTED, *options, "--gates", "inp", "--script", tmp_path / "s.cir"), "no subcircuit sahla_core")


def test_unclosed_cell_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(EXTRACTED.read_text().replace(".ends", ""))
    fails(command("replica", path, *OPTIONS, "--gates", "inp", "--script", tmp_path / "s.cir"), "has no .ends")


def test_unwritable_script_fails(tmp_path):
    fails(command("replica", EXTRACTED, *OPTIONS, "--gates", "inp", "--script", tmp_path / "no" / "s.cir"), "No such file")


def test_missing_option_fails(tmp_path):
    with pytest.raises(MeasureError):
        from measure.replica import main
        main([str(EXTRACTED), "--cell", "sahla_bias", "--gates", "inp", "--script", str(tmp_path / "s.cir")])
