#------------------------------------------------------------
# test_blocks.py   Model parameters from block tables and decks
#------------------------------------------------------------
from pathlib import Path

import pytest

from model import blocks, netlists
from model.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


#------------------------------------------------------------
# Static deck
#------------------------------------------------------------
@pytest.fixture(scope="module")
def static():
    return read_wrdata(CASES / "static_known.txt")


def test_switch_resistances(static):
    values = blocks.switches(static, 1.8, -1.6)
    assert values["r_s1"] == pytest.approx(100.0)
    assert values["r_s3"] == pytest.approx(150.0)
    assert values["r_s2"] == pytest.approx(120.0)
    assert values["r_s4"] == pytest.approx(20.0)
    # 50 ohm in phase A and 45 ohm in phase B
    assert values["r_bulk"] == pytest.approx(47.5)


def test_a_copy_in_the_wrong_phase_raises():
    table = read_wrdata(CASES / "static_wrong_phase.txt")
    with pytest.raises(MeasureError, match="phase A"):
        blocks.switches(table, 1.8, -1.6)


def test_leakage_of_both_phases(static):
    values = blocks.leakage(static)
    assert values["leak_vneg"] == pytest.approx(2e-10)
    assert values["leak_vdd"] == pytest.approx(3e-9)


def test_cfm_parasitic(static):
    assert blocks.cfm_parasitic(static, 1.8, -1.6) == pytest.approx(300e-15, rel=1e-3)


def test_a_missing_column_raises(static):
    table = dict(static)
    del table["v(cfm_sb)"]
    with pytest.raises(MeasureError, match="cfm_sb"):
        blocks.switches(table, 1.8, -1.6)


#------------------------------------------------------------
# Clocked deck
#------------------------------------------------------------
def test_conduction_times_and_currents():
    table = read_wrdata(CASES / "clocked_known.txt")
    values = blocks.clocked(table, 1.8, -1.6, {"period": 1e-6})
    assert values["t_a"] == pytest.approx(440e-9, abs=0.1e-9)
    assert values["t_b"] == pytest.approx(430e-9, abs=0.1e-9)
    assert values["dead"] == pytest.approx(65e-9, abs=0.1e-9)
    assert values["i_vneg_clocked"] == pytest.approx(4e-6)
    assert values["i_vdd_clocked"] == pytest.approx(6e-6)


def test_a_phase_that_never_conducts_raises():
    table = dict(read_wrdata(CASES / "clocked_known.txt"))
    table["v(x_k.xcore.g4)"] = table["v(x_k.xcore.g4)"] * 0 - 1.6
    with pytest.raises(MeasureError):
        blocks.clocked(table, 1.8, -1.6, {"period": 1e-6})


#------------------------------------------------------------
# Capacitance deck
#------------------------------------------------------------
def test_capacitances():
    values = blocks.capacitances(read_wrdata(CASES / "capacitance_known.txt"))
    assert values["cfly"] == pytest.approx(200e-12)
    assert values["cbp"] == pytest.approx(1.8e-12)
    assert values["cout"] == pytest.approx(300e-12)
    assert values["well_c"][0] > values["well_c"][-1]
    assert len(values["well_c"]) == len(blocks.WELL_BIAS)


#------------------------------------------------------------
# Decks cut from the project's netlists
#------------------------------------------------------------
def test_slice_leaves_out_sequencer_and_arrays():
    text = netlists.slice_subckt(ROOT)
    assert "wv_seq" not in text and "wv_cfly" not in text and "wv_cout" not in text
    assert text.count(" wv_ls") == 5
    assert " wv_core" in text


def test_load_deck_includes_the_corner_files():
    text = netlists.load_deck(ROOT, "/run/header.spice", "/run/cells.spice", "/run/top.spice")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:3] == ["/run/header.spice", "/run/cells.spice", "/run/top.spice"]
    assert all(Path(path).is_absolute() for path in includes)
    assert "wilvane.spice" not in text


def test_top_copy_drops_the_cells():
    text = netlists.top_copy(ROOT)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert not any(Path(path).stem in netlists.CELLS for path in includes)
    assert all(Path(path).is_file() for path in includes if "build" not in path)


def test_bench_conditions_of_the_load_deck():
    conditions = netlists.load_conditions(ROOT)
    assert conditions["period"] == pytest.approx(1e-6)
    assert conditions["iload"] == pytest.approx(40e-6)
    assert conditions["load_area"] == pytest.approx(1.883e6)
