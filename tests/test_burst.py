#------------------------------------------------------------
# test_burst.py   Burst mode worked by hand and its inputs
#------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import blocks, netlists
from model.bench import burst_bench
from model.burst import Burst, BurstError, figures, run
from model.measure import MeasureError, parse_figures
from model.pump import Pump
from test_model import parameters

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CLOCK = 1e6
CT = 1e-9


def period(stop, start, delay_stop, delay_start, current, charge, cycle_supply, parked):
    result = run(CLOCK, stop, start, delay_stop, delay_start, CT, current,
                 lambda m: charge, lambda m: cycle_supply)
    return result, figures(result, CLOCK, parked)


#------------------------------------------------------------
# Periods worked by hand
#------------------------------------------------------------
def test_one_cycle_bursts():
    # Band 1.000 to 1.010 V, 12 pC steps on 1 nF, 100 nA drain: 0.1 mV/us.
    # The crossing at 0 us raises DET at 0.2 us, the falling edge at 0.5 us
    # enables, and phase B at 1 us steps from 0.9999 to 1.0119 V. DET falls
    # at 1.2 us, so the burst is one cycle. The output is back at 1.000 V
    # at 120 us, DET rises at 120.2 us, and the next phase B is at 121 us.
    result, point = period(1.010, 1.000, 0.2e-6, 0.2e-6, 100e-9, 12e-12, 15e-12, 0.5e-6)
    assert point["mode"] == "burst"
    assert point["cycles"] == 1
    assert point["period"] == pytest.approx(120e-6, rel=1e-9)
    assert point["shallowest"] == pytest.approx(0.9999, abs=1e-9)
    assert point["ripple"] == pytest.approx(12e-3, abs=1e-9)
    # (1 x 15 pC + 0.5 uA x 120 us) / 120 us
    assert point["supply"] == pytest.approx(0.625e-6, rel=1e-9)
    assert [burst["start"] for burst in result["bursts"][:3]] == pytest.approx(
        [1e-6, 121e-6, 241e-6], abs=1e-12)


@pytest.mark.parametrize("delay_stop, cycles, length", [(0.4e-6, 3, 33e-6),
                                                       (0.6e-6, 4, 44e-6)])
def test_stop_delay_past_the_falling_edge_adds_a_cycle(delay_stop, cycles, length):
    # Band 1.000 to 1.025 V, 11 pC steps on 1 nF, 1 uA drain: 1 mV/us.
    # From 0.999 V at 1 us the steps reach 1.030 V at 3 us, a mean of
    # 1.0295 V past the stop threshold. DET falls at 3.4 us, before the
    # falling edge at 3.5 us, or at 3.6 us, after it, which lets one more
    # phase B through at 4 us. The park then ends at the rising edge after
    # the falling edge that follows DET, 0.3 us after the crossing of
    # 1.000 V: 33 or 44 us after the start, not 32.5 or 43.5 us.
    _, point = period(1.025, 1.000, delay_stop, 0.3e-6, 1e-6, 11e-12, 14e-12, 0.3e-6)
    assert point["cycles"] == cycles
    assert point["period"] == pytest.approx(length, rel=1e-9)
    assert point["shallowest"] == pytest.approx(0.999, abs=1e-9)
    # deepest 1.030 or 1.040 V, after the last step
    deepest = 0.999 + cycles * 11e-3 - (cycles - 1) * 1e-3
    assert point["deepest"] == pytest.approx(deepest, abs=1e-9)
    assert point["ripple"] == pytest.approx(deepest - 0.999, abs=1e-9)
    # (cycles x 14 pC + 0.3 uA x length) / length
    assert point["supply"] == pytest.approx(cycles * 14e-12 / length + 0.3e-6, rel=1e-9)


def test_a_band_in_the_wrong_order_raises():
    with pytest.raises(BurstError, match="not beyond"):
        period(1.000, 1.010, 0.2e-6, 0.2e-6, 100e-9, 12e-12, 15e-12, 0.5e-6)


def test_a_park_with_no_drain_raises():
    with pytest.raises(BurstError, match="never restarts"):
        period(1.010, 1.000, 0.2e-6, 0.2e-6, 0.0, 12e-12, 15e-12, 0.5e-6)


#------------------------------------------------------------
# Against the continuous model
#------------------------------------------------------------
DETECTOR = {"stop_ratio": 0.93, "start_ratio": 0.918, "delay_stop": 0.45e-6,
            "delay_start": 0.6e-6, "supply": 0.1e-6, "divider": 0.06e-6}


@pytest.fixture(scope="module")
def burst():
    # The parked current equals the static supply current that the
    # continuous model already holds, 0.15 uA.
    values = parameters(vneg_per_cycle=2e-12)
    values["leak_vdd"] = np.full((3, 4), 0.15e-6).tolist()
    return Burst(Pump(values), DETECTOR, {"supply": 0.05e-6, "leak": 0.02e-6, "well": 0.0})


def test_boundary_load_puts_the_output_at_the_stop_threshold(burst):
    point = burst.pump.operating_point(i_load=burst.i_boundary)
    assert -point["vout"] == pytest.approx(0.93 * 1.8, abs=1e-6)
    assert 10e-6 < burst.i_boundary < 40e-6


def test_above_the_boundary_the_pump_runs_on_every_clock(burst):
    i_load = 1.2 * burst.i_boundary
    point = burst.at(i_load)
    continuous = burst.pump.operating_point(i_load=i_load)
    assert point["mode"] == "continuous"
    assert point["supply"] == pytest.approx(i_load + continuous["iq"], rel=1e-9)
    assert point["ripple"] == pytest.approx(continuous["ripple"])


def test_below_the_boundary_bursts_form(burst):
    light, heavy = burst.at(0.0), burst.at(0.9 * burst.i_boundary)
    assert light["mode"] == heavy["mode"] == "burst"
    assert light["period"] > heavy["period"]
    assert light["supply"] < heavy["supply"]
    assert 0.918 * 1.8 - 1e-3 < light["shallowest"] < 0.918 * 1.8
    # a burst period costs less than running on every clock at no load
    continuous = burst.pump.operating_point(i_load=0.0)
    assert light["supply"] < continuous["iq"] / 5


#------------------------------------------------------------
# Block runs
#------------------------------------------------------------
def test_detector_figures():
    values = blocks.detector(parse_figures((CASES / "det_log.txt").read_text()))
    assert values["stop_ratio"] == 0.930078
    assert values["delay_stop"] == pytest.approx(0.42728e-6)
    assert values["delay_start"] == pytest.approx(0.64835e-6)
    assert values["supply"] == pytest.approx(184.716e-9)


def test_parked_figures():
    values = blocks.parked(parse_figures((CASES / "parked_log.txt").read_text()))
    assert values["supply"] == pytest.approx(625.996e-9)
    assert values["leak"] == pytest.approx(247.688e-9)


@pytest.mark.parametrize("name, reader, message", [
    ("det_log_no_delay.txt", blocks.detector, "ramp_rise_us"),
    ("det_log_garbled.txt", blocks.detector, "start_ratio is not a number"),
    ("parked_log_cut.txt", blocks.parked, "leak_na"),
    ("parked_log_enabled.txt", blocks.parked, "pump_en rose"),
    ("parked_log_unsettled.txt", blocks.parked, "not settled"),
])
def test_a_bad_block_run_raises(name, reader, message):
    with pytest.raises(MeasureError, match=message):
        reader(parse_figures((CASES / name).read_text()))


def test_a_burst_deck_without_its_supply_current_raises():
    bench = parse_figures((CASES / "burst_log_no_supply.txt").read_text())
    with pytest.raises(MeasureError, match="idd_ua"):
        burst_bench({}, {"model_2u_idd_ua": 4.0}, bench, 0.0)


#------------------------------------------------------------
# Decks
#------------------------------------------------------------
def test_parked_deck_takes_the_detector_outputs_as_ports(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt wv_det VOUT DET DEEP VDD GND\n.ends\n")
    text = netlists.parked_deck(ROOT, "header.spice", cells, -1.66)
    assert ".subckt model_parked VDD GND CLK RST_N BURST READY VOUT det_d deep_d" in text
    assert "xdut   vdd 0 clk rst_n burst ready vout det_d_h deep_d_h  model_parked" in text
    assert "wv_det\n" not in text


def test_parked_deck_with_a_port_count_that_differs_raises(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt wv_det VOUT DET VDD GND\n.ends\n")
    with pytest.raises(MeasureError, match="4 ports"):
        netlists.parked_deck(ROOT, "header.spice", cells, -1.66)


def test_burst_deck_takes_the_load(tmp_path):
    text = netlists.bench_copy(ROOT, "burst.sp", "header.spice", "cells.spice",
                               tmp_path / "top.spice", {"iload": "2u"})
    assert ".param iload = 2u" in text
    assert f".include {tmp_path / 'top.spice'}" in text
    with pytest.raises(MeasureError, match="no .param current"):
        netlists.bench_copy(ROOT, "burst.sp", "header.spice", "cells.spice",
                            tmp_path / "top.spice", {"current": "2u"})
