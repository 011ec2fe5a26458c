import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "datasheet"))
import generate  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def complete(extra):
    """One tt value for every row of the datasheet but the derived one, then extra lines."""
    return [f"{name},tt,1.0,%,schematic" for name, _, _ in generate.CHARACTERISTICS
            if name != "sampled_dynamic_range"] + extra


@pytest.mark.parametrize("order", [["tt,-0.75", "ss_cold,-0.47", "ff_hot,-1.19"],
                                   ["ff_hot,-1.19", "ss_cold,-0.47", "tt,-0.75"]])
def test_spread_either_order(tmp_path, order):
    lines = [f"gain_error_g8,{entry},%,schematic" for entry in order]
    values, _ = generate.read_values(values_file(tmp_path / "values.csv", lines))
    assert generate.spread(values["gain_error_g8"]) == (-1.19, -0.75, -0.47)


def test_typical_at_a_set_temperature(tmp_path):
    lines = ["junction_current,ss_cold temp=70,0.0069,%,schematic",
             "junction_current,tt temp=70,0.0039,%,schematic",
             "junction_current,ff_hot temp=70,0.0020,%,schematic"]
    values, _ = generate.read_values(values_file(tmp_path / "values.csv", lines))
    assert generate.spread(values["junction_current"]) == (0.0020, 0.0039, 0.0069)


def test_mismatch_bounds_have_no_typical(tmp_path):
    lines = ['output_cm_mismatch,"tt, 3sigma of 20 samples",-6.2,mV,schematic',
             'output_cm_mismatch,"tt, 3sigma of 20 samples",4.6,mV,schematic']
    values, _ = generate.read_values(values_file(tmp_path / "values.csv", lines))
    assert generate.spread(values["output_cm_mismatch"]) == (-6.2, None, 4.6)


def test_table_line(tmp_path):
    rows = [line for line in complete([]) if not line.startswith("bandwidth_g8,")]
    rows += ["bandwidth_g8,tt,986.7,kHz,schematic", "bandwidth_g8,ss_cold,883.5,kHz,schematic",
             "bandwidth_g8,ff_hot,1062.6,kHz,schematic"]
    values, units = generate.read_values(values_file(tmp_path / "values.csv", rows))
    table = {cells[0]: cells for cells in generate.characteristics(values, units)}
    assert table["Bandwidth, gain 8"][2:] == ["883.5", "986.7", "1063", "kHz", "extracted"]
    assert table["Dynamic range"][6] == "model"


@pytest.mark.parametrize("order", [["tt,24.4", "ss_cold,22.3", "ff_hot,35.3553"],
                                   ["ff_hot,35.3553", "ss_cold,22.3", "tt,24.4"]])
def test_sampled_dynamic_range(tmp_path, order):
    # 35.36 uVrms against the 35.36 mVrms of a full-scale sine at gain 8 is 60 dB; less noise, more range
    rows = [line for line in complete([]) if not line.startswith("sampled_noise,")]
    rows += [f"sampled_noise,{entry},uV,extracted" for entry in order]
    values, units = generate.read_values(values_file(tmp_path / "values.csv", rows))
    table = {cells[0]: cells for cells in generate.characteristics(values, units)}
    assert table["Dynamic range, as sampled"][2:] == ["60", "63.22", "64", "dB", "extracted"]
    assert table["Input-referred noise, as sampled"][2:5] == ["22.3", "24.4", "35.36"]


@pytest.mark.parametrize("noise", ["0", "-24.4"])
def test_sampled_dynamic_range_needs_positive_noise(tmp_path, noise):
    rows = [line for line in complete([]) if not line.startswith("sampled_noise,")]
    rows += [f"sampled_noise,tt,{noise},uV,extracted"]
    values, units = generate.read_values(values_file(tmp_path / "values.csv", rows))
    with pytest.raises(generate.TableError, match="positive"):
        generate.characteristics(values, units)


def test_single_value_is_typical_only(tmp_path):
    values, units = generate.read_values(values_file(tmp_path / "values.csv", complete([])))
    table = {cells[0]: cells for cells in generate.characteristics(values, units)}
    assert table["Supply current, vdd"][2:5] == ["", "1", ""]


def test_single_statistic_is_typical(tmp_path):
    lines = [line for line in complete([]) if not line.startswith("offset_sigma,")]
    lines.append('offset_sigma,"tt, sigma of 20 samples",1.47,mV,schematic')
    values, units = generate.read_values(values_file(tmp_path / "values.csv", lines))
    table = {cells[0]: cells for cells in generate.characteristics(values, units)}
    assert table["Input offset"][2:6] == ["", "1.47", "", "mV"]


def test_missing_row_fails(tmp_path):
    lines = [line for line in complete([]) if not line.startswith("thd,")]
    values, units = generate.read_values(values_file(tmp_path / "values.csv", lines))
    with pytest.raises(generate.TableError, match="thd"):
        generate.characteristics(values, units)


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_garbled_value_fails(tmp_path, value):
    path = values_file(tmp_path / "values.csv", complete([f"thd,ss_cold,{value},dB,schematic"]))
    with pytest.raises(generate.TableError):
        generate.read_values(path)


def test_missing_or_foreign_file_fails(tmp_path):
    with pytest.raises(generate.TableError):
        generate.read_values(tmp_path / "none.csv")
    (tmp_path / "other.csv").write_text("name,score\nx,1\n")
    with pytest.raises(generate.TableError):
        generate.read_values(tmp_path / "other.csv")


def test_command_fails_on_missing_input(tmp_path):
    assert generate.main(["table", str(tmp_path / "none.csv"), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


SWEEP = """# generated by python3 -m model.sweeps
gain,frequency_hz,amplitude_vpp,thd_db,hd2_db,hd3_db,hd4_db,hd5_db,measured_vpp
8,20000,0.8,-86.9,-120,-87,-130,-110,0.79
2,20000,0.8,-90.1,-121,-90.2,-131,-111,0.8
"""


def test_sweep_rows(tmp_path):
    path = tmp_path / "thd_sweep.csv"
    path.write_text(SWEEP)
    assert generate.read_sweep(path) == [(8, 20e3, 0.8, -86.9), (2, 20e3, 0.8, -90.1)]


@pytest.mark.parametrize("spoil", [lambda text: text.replace("-86.9", "x"),
                                   lambda text: text.replace("-86.9", "nan"),
                                   lambda text: text.replace("thd_db", "distortion"),
                                   lambda text: ""])
def test_garbled_sweep_fails(tmp_path, spoil):
    path = tmp_path / "thd_sweep.csv"
    path.write_text(spoil(SWEEP))
    with pytest.raises(generate.TableError):
        generate.read_sweep(path)


CURVES = """# generated by python3 -m model.sweeps
gain,frequency_hz,amplitude_vpp,thd_db,hd2_db,hd3_db,hd4_db,hd5_db,measured_vpp
8,20000,0.8,-85.4,-130,-85.4,-130,-110,0.79
8,20000,0.4,-97.1,-130,-97.1,-130,-120,0.4
2,20000,0.4,-101.3,-130,-101.3,-130,-120,0.4
2,20000,0.8,-90.1,-130,-90.1,-130,-110,0.8
8,100000,0.4,-91.0,-130,-91.0,-130,-120,0.4
8,100000,0.8,-79.4,-130,-79.4,-130,-110,0.78
"""


def test_thd_curves(tmp_path):
    path = tmp_path / "thd_sweep.csv"
    path.write_text(CURVES)
    curves = generate.thd_curves(generate.read_sweep(path), "ss_cold")
    assert [(gain, frequency) for gain, frequency, _, _ in curves] == [(2, 20e3), (8, 20e3), (8, 100e3)]
    assert curves[1][2:] == ((0.4, 0.8), (-97.1, -85.4))
    assert curves[2][2:] == ((0.4, 0.8), (-91.0, -79.4))


def test_thd_curves_missing_curve_fails(tmp_path):
    path = tmp_path / "thd_sweep.csv"
    path.write_text("".join(line + "\n" for line in CURVES.splitlines() if not line.startswith("8,100000,0.4")))
    with pytest.raises(generate.TableError, match="ss_cold.*100000"):
        generate.thd_curves(generate.read_sweep(path), "ss_cold")


def test_thd_figure_shows_both_corners(tmp_path):
    for corner in generate.SWEEP_CORNERS:
        folder = tmp_path / "model_sweeps" / "spec" / "model_sweeps" / corner
        folder.mkdir(parents=True)
        (folder / "thd_sweep.csv").write_text(CURVES)
    generate.thd_figure(tmp_path, tmp_path / "thd.png")
    assert (tmp_path / "thd.png").stat().st_size > 0
    (tmp_path / "model_sweeps" / "spec" / "model_sweeps" / "ss_cold" / "thd_sweep.csv").unlink()
    with pytest.raises(generate.TableError, match="ss_cold"):
        generate.thd_figure(tmp_path, tmp_path / "other.png")
