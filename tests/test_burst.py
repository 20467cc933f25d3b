#------------------------------------------------------------
# test_burst.py   Burst mode worked by hand and its inputs
#------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import blocks, netlists
from model.bench import burst_bench
from model.burst import (Burst, BurstError, Delay, Output, deck_period, figures, parked_slope,
                         ramp_delay, run)
from model.measure import MeasureError, crossings, parse_figures
from model.pump import Pump
from test_model import parameters

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CLOCK = 1e6
CT = 1e-9


def period(stop, start, delay_stop, delay_start, current, charge, cycle_supply, parked):
    """Settled periods from a start at the restart threshold, delays fixed or tabled."""
    if not isinstance(delay_stop, Delay):
        delay_stop = Delay.constant(delay_stop)
    output = Output(start, current / CT, stop, start, delay_stop, Delay.constant(delay_start))
    result = run(CLOCK, output, CT, lambda m: charge, lambda m: cycle_supply)
    return result, figures(result, CLOCK, parked)


#------------------------------------------------------------
# Comparator delay
#------------------------------------------------------------
def test_delay_interpolates_its_rate_in_the_overdrive():
    # rates 1, 2 and 4 per us at 2, 4 and 16 mV
    delay = Delay([(4e-3, 0.5e-6), (2e-3, 1e-6), (16e-3, 0.25e-6)])
    assert delay.at(3e-3) == pytest.approx(1e-6 / 1.5)
    assert delay.at(10e-3) == pytest.approx(1e-6 / 3)
    # half the smallest overdrive gives half its rate, and beyond the
    # largest the rate is held
    assert delay.at(1e-3) == pytest.approx(2e-6)
    assert delay.at(40e-3) == pytest.approx(0.25e-6)
    assert delay.speed(-3e-3) == pytest.approx(-1.5e6)
    assert delay.speed(0.0) == 0.0


def test_ramp_delay_sums_the_rates_that_the_ramp_passes():
    # a rate of 1 per us at 2 mV and below it in proportion: on a 1 mV/us
    # ramp the progress is t^2 / 4 us^2, which reaches 1 at 2 us
    assert ramp_delay(Delay([(2e-3, 1e-6)]), 1e3) == pytest.approx(2e-6, rel=1e-4)
    assert ramp_delay(Delay.constant(0.3e-6), 40e3) == pytest.approx(0.3e-6, rel=1e-6)


def test_a_delay_with_no_positive_time_raises():
    with pytest.raises(BurstError, match="positive"):
        Delay([(2e-3, 0.0)])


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


def test_a_small_overdrive_runs_a_second_cycle():
    # The band and steps of the one-cycle bursts, with the stop delay
    # tabled: 1 us at 2 mV and 0.25 us at 16 mV, so rates of 1 and 4 per
    # us, and half of 1 per us at 1 mV. The step at 1 us leaves 1.9 mV,
    # falling at 0.1 mV/us, so the comparator's progress is
    # 0.5e9 (1.9e-3 t - 50 t^2), 0.469 at the falling edge at 1.5 us.
    # DET is still high, and phase B at 2 us finds the progress at 0.925
    # and steps to 1.0238 V, 13.8 mV past. The rate there is
    # 1 + 3 x 11.8 / 14 = 3.529 per us, so DET falls 21.3 ns later, ahead of
    # the falling edge at 2.5 us. The output is back at 1.000 V at 240 us,
    # DET rises 0.2 us later, and the next burst begins at 241 us.
    table = Delay([(2e-3, 1e-6), (16e-3, 0.25e-6)])
    result, point = period(1.010, 1.000, table, 0.2e-6, 100e-9, 12e-12, 15e-12, 0.5e-6)
    assert point["cycles"] == 2
    assert point["period"] == pytest.approx(240e-6, rel=1e-9)
    assert point["deepest"] == pytest.approx(1.0238, abs=1e-9)
    assert point["supply"] == pytest.approx(2 * 15e-12 / 240e-6 + 0.5e-6, rel=1e-9)
    assert [burst["start"] for burst in result["bursts"][:2]] == pytest.approx(
        [1e-6, 241e-6], abs=1e-12)

    # the edge itself, from the state after the second step
    output = Output(1.0238, 100.0, 1.010, 1.000, table, Delay.constant(0.2e-6), det=True)
    output.progress = 0.925
    output.advance(0.0, 0.1e-6)
    assert not output.det
    assert output.m == pytest.approx(1.0238 - 1e-5, abs=1e-12)
    output = Output(1.0238, 100.0, 1.010, 1.000, table, Delay.constant(0.2e-6), det=True)
    output.progress = 0.925
    output.advance(0.0, 21.0e-9)
    assert output.det
    output.advance(21.0e-9, 21.6e-9)
    assert not output.det


@pytest.mark.parametrize("delay_stop, cycles, length", [(0.4e-6, 3, 33e-6),
                                                       (0.6e-6, 4, 44e-6)])
def test_stop_delay_past_the_falling_edge_adds_a_cycle(delay_stop, cycles, length):
    # Band 1.000 to 1.025 V, 11 pC steps on 1 nF, 1 uA drain: 1 mV/us.
    # From 0.999 V at 1 us the steps reach 1.030 V at 3 us, 5 mV past the
    # stop threshold. DET falls at 3.4 us, before the falling edge at
    # 3.5 us, or at 3.6 us, after it, which lets one more phase B through
    # at 4 us. The park then ends at the rising edge after the falling
    # edge that follows DET, 0.3 us after the crossing of 1.000 V: 33 or
    # 44 us after the start, not 32.5 or 43.5 us.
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


def test_the_burst_decks_period_from_its_start():
    # Band 1.000 to 1.010 V, 13 pC steps on 1 nF, 1 uA drain: 1 mV/us.
    # Parked at 0.9995 V with DET high and CLK rising at 0.5 us, pump_en
    # rises at the falling edge at 1 us, at 0.9985 V. Phase B at 1.5 us
    # steps from 0.998 to 1.011 V, DET falls at 1.7 us, and the burst is
    # one cycle. The output is back at 1.000 V at 12.5 us, DET rises at
    # 12.7 us, and pump_en rises again at 13 us, at 0.9995 V: a period of
    # 12 us. It ends 1 mV deeper than it began, so the well's 0.5 nF
    # draws 0.5 pC more: (16 pC + 0.5 pC) / 12 us + 0.3 uA.
    output = Output(0.9995, 1e3, 1.010, 1.000, Delay.constant(0.2e-6),
                    Delay.constant(0.2e-6), det=True)
    result = run(CLOCK, output, CT, lambda m: 13e-12, lambda m: 16e-12, first_rise=0.5e-6,
                 periods=1)
    point = deck_period(result, 0.3e-6, 0.5e-9)
    assert [burst["enable"] for burst in result["bursts"]] == pytest.approx([1e-6], abs=1e-12)
    assert result["next"]["enable"] == pytest.approx(13e-6, abs=1e-12)
    assert point["cycles"] == 1
    assert point["period"] == pytest.approx(12e-6, rel=1e-9)
    assert point["supply"] == pytest.approx(16.5e-12 / 12e-6 + 0.3e-6, rel=1e-9)
    assert point["shallowest"] == pytest.approx(0.999, abs=1e-9)
    assert point["ripple"] == pytest.approx(12e-3, abs=1e-9)

    # the second period needs a run that reaches the third burst
    with pytest.raises(BurstError, match="no following burst"):
        deck_period(result, 0.3e-6, 0.5e-9, index=1)
    output = Output(0.9995, 1e3, 1.010, 1.000, Delay.constant(0.2e-6),
                    Delay.constant(0.2e-6), det=True)
    result = run(CLOCK, output, CT, lambda m: 13e-12, lambda m: 16e-12, first_rise=0.5e-6,
                 periods=2)
    # From 0.999 V at 13.5 us the step reaches 1.012 V. The output is back
    # at 1.000 V at 25.5 us, DET rises at 25.7 us and pump_en at 26 us, at
    # 0.9995 V again, so the well draws nothing over the period.
    point = deck_period(result, 0.3e-6, 0.5e-9, index=1)
    assert point["period"] == pytest.approx(13e-6, rel=1e-9)
    assert point["supply"] == pytest.approx(16e-12 / 13e-6 + 0.3e-6, rel=1e-9)


def test_det_edges_charge_the_burst_that_they_end_and_restart():
    # The burst deck's first period above, with 3 pC at each DET rise and
    # at DET's fall 2 pC at 0.5 mV, 1 pC at 1.5 mV. The step at 1.5 us
    # reaches 1.011 V and DET falls 0.2 us later at 1.0108 V, 0.8 mV past:
    # 1.7 pC. DET rises at 12.7 us, ahead of the next burst at 13 us, so
    # its 3 pC ends the first period as well.
    # (16 pC + 1.7 pC + 3 pC + 0.5 pC of the well) / 12 us + 0.3 uA.
    output = Output(0.9995, 1e3, 1.010, 1.000, Delay.constant(0.2e-6),
                    Delay.constant(0.2e-6), det=True,
                    stop_charge=lambda overdrive: np.interp(overdrive, [0.5e-3, 1.5e-3],
                                                            [2e-12, 1e-12]),
                    start_charge=3e-12)
    result = run(CLOCK, output, CT, lambda m: 13e-12, lambda m: 16e-12, first_rise=0.5e-6,
                 periods=1)
    point = deck_period(result, 0.3e-6, 0.5e-9)
    assert result["next"]["enable"] == pytest.approx(13e-6, abs=1e-12)
    assert result["bursts"][0]["charge"] == pytest.approx(20.7e-12, rel=1e-6)
    assert point["period"] == pytest.approx(12e-6, rel=1e-9)
    assert point["supply"] == pytest.approx(21.2e-12 / 12e-6 + 0.3e-6, rel=1e-6)

    # a restart ahead of the first burst belongs to no period
    output = Output(0.9999, 1e3, 1.010, 1.000, Delay.constant(0.2e-6),
                    Delay.constant(0.2e-6), start_charge=3e-12)
    result = run(CLOCK, output, CT, lambda m: 13e-12, lambda m: 16e-12, periods=1)
    assert result["bursts"][0]["charge"] == pytest.approx(19e-12, rel=1e-9)


def test_a_band_in_the_wrong_order_raises():
    with pytest.raises(BurstError, match="not beyond"):
        period(1.000, 1.010, 0.2e-6, 0.2e-6, 100e-9, 12e-12, 15e-12, 0.5e-6)


def test_a_park_with_no_drain_raises():
    with pytest.raises(BurstError, match="never restarts"):
        period(1.010, 1.000, 0.2e-6, 0.2e-6, 0.0, 12e-12, 15e-12, 0.5e-6)


#------------------------------------------------------------
# Against the continuous model
#------------------------------------------------------------
DETECTOR = {"stop_ratio": 0.93, "start_ratio": 0.918, "supply": 0.1e-6, "divider": 0.06e-6,
            "delays": {"fall": [(2e-3, 1.2e-6), (16e-3, 0.45e-6)],
                       "rise": [(2e-3, 1.0e-6), (16e-3, 0.5e-6)]},
            "charges": {"fall": [(2e-3, 2e-12), (16e-3, 1e-12)],
                        "rise": [(2e-3, 1.5e-12), (16e-3, 0.5e-12)],
                        "ramp": {"slope": 3e3, "delay": 0.5e-6, "charge": 2e-12}}}


@pytest.fixture(scope="module")
def burst():
    # The parked current equals the static supply current that the
    # continuous model already holds, 0.15 uA.
    values = parameters(vneg_per_cycle=2e-12)
    values["leak_vdd"] = np.full((3, 4), 0.15e-6).tolist()
    return Burst(Pump(values), DETECTOR, {"supply": 0.05e-6, "leak": 0.02e-6, "well": 0.0})


def test_the_stop_charge_follows_the_overdrive_and_the_restart_the_ramp(burst):
    assert burst.stop_charge(9e-3) == pytest.approx(1.5e-12)
    assert burst.stop_charge(0.0) == pytest.approx(2e-12)
    assert burst.stop_charge(40e-3) == pytest.approx(1e-12)
    assert burst.q_start == 2e-12
    assert burst.delay_start.at(1e-3) == burst.delay_start.at(20e-3) == pytest.approx(0.5e-6)


def test_parked_slope_is_the_drain_on_ct(burst):
    # 2 uA of load, 60 nA of divider and 20 nA of leakage
    assert parked_slope(burst.pump, DETECTOR, {"leak": 0.02e-6}, 2e-6) == pytest.approx(
        2.08e-6 / burst.ct, rel=1e-12)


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
    assert values["ramp_rise"] == pytest.approx(0.64835e-6)
    assert values["supply"] == pytest.approx(184.716e-9)


def delay_table(delays, missing=None):
    """A delay run's table with DET's edges the given delays after each crossing."""
    _, steps = netlists.delay_steps(-1.674, -1.652)
    time = np.arange(0.0, steps[-1]["to"], 5e-9)
    vout = np.full_like(time, -1.55)
    det = np.full_like(time, 1.8)
    for index, step in enumerate(steps):
        falling = step["edge"] == "fall"
        before = step["threshold"] + (netlists.DELAY_MARGIN if falling else
                                      -netlists.DELAY_MARGIN)
        after = step["threshold"] + (-step["overdrive"] if falling else step["overdrive"])
        inside = (time >= step["from"] - 1e-6) & (time < step["to"])
        vout[inside] = np.where(time[inside] < step["from"] + 1e-9, before, after)
        crossing = step["from"]
        edge = crossing + delays[step["edge"]][step["overdrive"]]
        settled = (1.8 if falling else 0.0)
        flipped = (0.0 if falling else 1.8) if index != missing else settled
        det[inside] = np.where(time[inside] < edge, settled, flipped)
    return {"time": time, "v(vout)": vout, "v(det)": det, "v(vdd)": np.full_like(time, 1.8)}, steps


def test_detector_delays_from_steps():
    delays = {"fall": {od: 0.3e-6 + 2e-9 / od for od in netlists.DELAY_OVERDRIVES},
              "rise": {od: 0.4e-6 + 1e-9 / od for od in netlists.DELAY_OVERDRIVES}}
    table, steps = delay_table(delays)
    values = blocks.detector_delays(table, steps)
    for edge in ("fall", "rise"):
        assert [od for od, _ in values[edge]] == list(netlists.DELAY_OVERDRIVES)
        assert [delay for _, delay in values[edge]] == pytest.approx(
            [delays[edge][od] for od in netlists.DELAY_OVERDRIVES], abs=10e-9)


def test_a_step_with_no_det_edge_raises():
    delays = {edge: {od: 0.5e-6 for od in netlists.DELAY_OVERDRIVES} for edge in ("fall", "rise")}
    table, steps = delay_table(delays, missing=2)
    with pytest.raises(MeasureError, match="no DET edge"):
        blocks.detector_delays(table, steps)


def charge_table(delays, charges):
    """A delay run's table with the supply's static levels and a pulse of charge at each edge.

    The supply draws 100 nA with DET high, 160 nA with DET low and 40 nA
    more while VOUT ramps, and each edge adds its charge over 1 us.
    """
    points, steps = netlists.delay_steps(-1.674, -1.652, overdrives=(8e-3,), slope=3e3)
    time = np.arange(0.0, points[-1][0], 2e-9)
    vout = np.interp(time, *zip(*points))
    det = np.full_like(time, 1.8)
    current = np.zeros_like(time)
    for step, delay, charge in zip(steps, delays, charges):
        falling = step["edge"] == "fall"
        inside = (time >= step["from"] - 2e-6) & (time <= step["to"])
        crossed = crossings(time, vout, step["threshold"], step["edge"])
        crossing = crossed[crossed >= step["from"]][0]
        edge = crossing + delay
        high = (time < edge) == falling
        det[inside] = np.where(high[inside], 1.8, 0.0)
        pulse = (time >= edge) & (time < edge + 1e-6)
        current[pulse] += charge / 1e-6
    current += np.where(det > 0.9, 100e-9, 160e-9)
    moving = np.gradient(vout, time) > 1e3
    current[moving & (time > steps[-1]["from"])] += 40e-9
    table = {"time": time, "v(vout)": vout, "v(det)": det, "v(vdd)": np.full_like(time, 1.8),
             "i(vsup)": -current}
    return table, steps


def test_edge_charges_beyond_the_static_current():
    table, steps = charge_table([0.3e-6, 0.3e-6, 0.4e-6], [2e-12, 1e-12, 3e-12])
    values = blocks.edge_charges(table, steps)
    assert values["fall"] == [(8e-3, pytest.approx(2e-12, rel=1e-2))]
    assert values["rise"] == [(8e-3, pytest.approx(1e-12, rel=1e-2))]
    assert values["ramp"]["slope"] == 3e3
    assert values["ramp"]["delay"] == pytest.approx(0.4e-6, abs=5e-9)
    assert values["ramp"]["charge"] == pytest.approx(3e-12, rel=1e-2)
    # the ramp is not a step of the delay table
    delays = blocks.detector_delays(table, steps)
    assert [od for od, _ in delays["rise"]] == [8e-3]


def test_a_run_without_its_ramp_raises():
    table, steps = charge_table([0.3e-6, 0.3e-6, 0.4e-6], [2e-12, 1e-12, 3e-12])
    with pytest.raises(MeasureError, match="no ramp"):
        blocks.edge_charges(table, steps[:-1])


def test_parked_figures():
    values = blocks.parked(parse_figures((CASES / "parked_log.txt").read_text()))
    assert values["supply"] == pytest.approx(625.996e-9)
    assert values["leak"] == pytest.approx(247.688e-9)


@pytest.mark.parametrize("name, reader, message", [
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


def test_delay_deck_steps_past_each_threshold(tmp_path):
    text, steps = netlists.delay_deck(ROOT, "header.spice", "cells.spice", -1.674, -1.652,
                                      str(tmp_path / "delay.txt"))
    assert [step["edge"] for step in steps] == ["fall"] * 6 + ["rise"] * 6
    assert "xdut   vout   det    deep   vdd 0   wv_det" in text
    assert f"wrdata {tmp_path / 'delay.txt'} v(vout) v(det) v(vdd) i(vsup)" in text
    # 2 mV past the stop threshold, from 10 mV short of it
    assert "+ 3.205e-05 -1.664\n+ 3.21e-05 -1.676\n" in text


def test_delay_deck_ramps_through_the_restart_threshold(tmp_path):
    text, steps = netlists.delay_deck(ROOT, "header.spice", "cells.spice", -1.674, -1.652,
                                      str(tmp_path / "delay.txt"), 4e3)
    ramp = steps[-1]
    assert len(steps) == 13 and ramp["slope"] == 4e3
    # from 12 mV short of the threshold at 3 us before it, to 24 mV past
    # it 6 us after, with the static windows on the ramp
    assert ramp["to"] - ramp["from"] == pytest.approx(9e-6)
    assert ramp["before"] == pytest.approx((ramp["from"] + 1e-6, ramp["from"] + 2e-6))
    assert ramp["after"] == pytest.approx((ramp["to"] - 1e-6, ramp["to"]))
    assert f"+ {ramp['from']:.6g} -1.664\n+ {ramp['to']:.6g} -1.628\n" in text
    with pytest.raises(MeasureError, match="positive slope"):
        netlists.delay_deck(ROOT, "header.spice", "cells.spice", -1.674, -1.652,
                            str(tmp_path / "delay.txt"), 0.0)


def test_burst_deck_conditions():
    deck = netlists.burst_conditions(ROOT)
    assert deck["kstart"] == pytest.approx(0.9165)
    assert deck["nperiod"] == 2
    assert deck["first_rise"] == pytest.approx(0.501e-6)
    assert deck["period"] == pytest.approx(1e-6)


def test_burst_deck_takes_the_load(tmp_path):
    text = netlists.bench_copy(ROOT, "burst.sp", "header.spice", "cells.spice",
                               tmp_path / "top.spice", {"iload": "2u"})
    assert ".param iload = 2u" in text
    assert f".include {tmp_path / 'top.spice'}" in text
    with pytest.raises(MeasureError, match="no .param current"):
        netlists.bench_copy(ROOT, "burst.sp", "header.spice", "cells.spice",
                            tmp_path / "top.spice", {"current": "2u"})
