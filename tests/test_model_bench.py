import math

import pytest

from model.bench import ROOT, BenchError, Runs, echoed
from model.sweeps import FREQUENCIES, PERIOD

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
    lines = runs.deck("benches/ac.sp", False).splitlines()
    assert lines[0] == "closed-loop gain at 1 kHz and gain-8 bandwidth"
    assert lines[1:3] == [f".include {runs.header}", f".include {runs.netlist}"]
    assert f".include {ROOT}/spice/sahla.spice" in lines
    assert not any("pre_osdi" in line for line in lines)


def test_deck_on_the_model(runs):
    lines = runs.deck("benches/ac.sp", True).splitlines()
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
