import math

import pytest

from model.bench import PERIOD, ROOT, SPICEINIT, BenchError, Runs, echoed, power, sampled_thd
from model.sweeps import FREQUENCIES, grid

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain8_1k            =  7.940092e+00
bw_g8_khz = 986.663
dm_phase_margin_deg =  7.246228e+01
"""


def test_echoed():
    assert echoed(LOG, "bw_g8_khz") == 986.663
    assert echoed(LOG, "dm_phase_margin_deg") == 72.46228
    assert echoed(LOG, "gain8_1k") == 7.940092


@pytest.mark.parametrize("log, name", [(LOG, "bw_g8"), (LOG + "bw_g8_khz = 990\n", "bw_g8_khz"),
                                       ("bw_g8_khz = 98x.6\n", "bw_g8_khz"),
                                       ("bw_g8_khz = nan\n", "bw_g8_khz")])
def test_echoed_fails(log, name):
    with pytest.raises(BenchError):
        echoed(log, name)


@pytest.fixture
def runs(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_deck_on_transistors(runs):
    lines = runs.deck("benches/model/closed_ac.sp", False).splitlines()
    assert lines[0] == "closed-loop gain at 1 kHz and -3 dB bandwidth at gains 8, 4 and 2"
    assert lines[1:3] == [f".include {runs.header}", f".include {runs.netlist}"]
    assert f".include {ROOT}/spice/sahla.spice" in lines
    assert not any("pre_osdi" in line for line in lines)


def test_deck_on_the_model(runs):
    lines = runs.deck("benches/model/closed_ac.sp", True).splitlines()
    assert f".include {ROOT}/model/sahla.spice" in lines
    assert f".include {ROOT}/model/sahla_ota.spice" in lines
    assert f".include {runs.fit}" in lines
    assert not any("spice/sahla" in line for line in lines)
    assert lines[lines.index(".control") + 1] == f"pre_osdi {runs.osdi}"


def test_deck_block_bench_on_the_model(runs):
    lines = runs.deck("benches/model/ota_ac.sp", True).splitlines()
    assert f".include {ROOT}/model/sahla_ota.spice" in lines
    assert f".include {ROOT}/spice/sahla_ota.spice" not in lines


def test_deck_changes(runs):
    text = runs.deck("benches/model/thd_sweep.sp", True, [(".tran ", ".tran 10n 1m 39u 10n")])
    assert ".tran 10n 1m 39u 10n" in text.splitlines()
    with pytest.raises(BenchError, match="0 lines"):
        runs.deck("benches/model/thd_sweep.sp", True, [(".noise ", ".noise v(out) vin dec 10 1 1k")])


def test_deck_without_a_netlist_to_replace(runs):
    with pytest.raises(BenchError, match="replaces"):
        runs.deck("tests/cases/ngspice_cases.sp", True)


def test_missing_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(BenchError, match="missing"):
        Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_sweep_tones_are_coherent():
    for frequency, count, cycles in FREQUENCIES:
        assert cycles / (count * PERIOD) == pytest.approx(frequency, rel=1e-12)
        assert math.gcd(count, cycles) == 1
        bins = {min(h * cycles % count, count - h * cycles % count) for h in range(1, 6)}
        assert len(bins) == 5 and 0 not in bins


def test_short_and_full_sweeps():
    full = grid(False)
    assert len(full) == 2 * 7 * 6
    short = grid(True)
    for gain, frequency in ((2, 20e3), (8, 20e3), (8, 100e3)):
        amplitudes = [amplitude for g, tone, amplitude in short if g == gain and tone[0] == frequency]
        assert len(amplitudes) >= 2 and 0.8 in amplitudes
    assert set(short) < set(full)


def test_sampled_thd_refuses_an_incoherent_tone(runs):
    with pytest.raises(BenchError, match="are not"):
        sampled_thd(runs, "thd", True, 8, 21e3, 64, 5, 0.8)
    assert not (runs.directory / "thd").exists()


def instance(paths, cell, name):
    """Cell that an instance of a subcircuit calls, and the nodes it connects."""
    for path in paths:
        inside = False
        text = (ROOT / path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words and words[0] == name:
                return words[-1], words[1:-1]
    raise AssertionError(f"{' '.join(paths)}: no {name} in {cell}")


@pytest.mark.parametrize("paths", [["spice/sahla.spice", "spice/sahla_amp.spice"], ["model/sahla.spice"]])
def test_model_keeps_the_probed_instance(paths):
    # benches/model/step.sp probes xdut.xamp.outp and xdut.xamp.outn on both netlists
    deck = (ROOT / "benches/model/step.sp").read_text()
    assert "xdut.xamp.outp" in deck and "xdut.xamp.outn" in deck
    cell, _ = instance(paths, "sahla", "xamp")
    _, nodes = instance(paths, cell, "xreservoir")
    assert nodes[:2] == ["outp", "outn"]


def test_power():
    history = {}
    assert power(history, 4.0e6, 3.3e6) == 1.0
    # the figure rose by the square root of the parameter's rise
    assert power(history, 4.4e6, 3.3e6 * 1.1**0.5) == pytest.approx(0.5, rel=1e-9)
    assert power(history, 4.84e6, 3.3e6 * 1.1**0.5) == 0.25
    assert power(history, 5.324e6, 3.3e6 * 1.1**2.5) == 1.0


DECK = """settings of ngspice
v1 a 0 1
r1 a 0 1k
.control
op
set
.endc
.end
"""


def test_bench_sets_its_own_start_up_file(runs, tmp_path, monkeypatch):
    # a start-up file elsewhere, as signoff's or a user's, must not reach the bench's runs
    other = tmp_path / "other"
    other.mkdir()
    (other / ".spiceinit").write_text("set ngbehavior=ps\nset numdgt=3\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(other))
    (tmp_path / "settings.sp").write_text(DECK)
    _, log = runs.simulate("settings", tmp_path / "settings.sp", False)
    variables = dict(line.split(None, 1) for line in log.splitlines() if len(line.split()) == 2)
    assert variables["ngbehavior"] == "hsa"
    assert variables["numdgt"] == "10"
    assert (runs.init / ".spiceinit").read_text().splitlines() == SPICEINIT
