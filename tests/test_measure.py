#------------------------------------------------------------
# test_measure.py   Readers and waveform figures of the model
#------------------------------------------------------------
from pathlib import Path

import pytest

from model.measure import (MeasureError, crossings, efficiency, first_crossing, integral,
                           log_failures, mean, on_time, parse_figures, peak_to_peak,
                           read_values, read_waveform, read_wrdata, require, ripple,
                           spice_number, worst)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def known():
    return read_wrdata(CASES / "wrdata_known.txt")


#------------------------------------------------------------
# Printed figures and logs
#------------------------------------------------------------
def test_figures_of_the_load_log():
    figures = parse_figures((CASES / "load_log.txt").read_text())
    vout, ripple_mv, eff_pct = require(figures, ("vout", "ripple_mv", "eff_pct"))
    assert vout == -1.57122
    assert ripple_mv == 56.039
    assert eff_pct == 65.9487
    assert "vout_mean" not in figures


def test_a_clean_log_has_no_failure():
    assert log_failures((CASES / "load_log.txt").read_text()) == []


def test_a_failed_run_is_reported():
    text = (CASES / "load_log_ready.txt").read_text()
    assert log_failures(text) == ["error: READY fell during the run"]
    with pytest.raises(MeasureError, match="vout"):
        require(parse_figures(text), ("vout", "ripple_mv"))


def test_a_failed_measure_is_reported():
    failures = log_failures((CASES / "meas_failed_log.txt").read_text())
    assert len(failures) == 3
    assert any("failed" in line for line in failures)


def test_a_garbled_figure_raises():
    with pytest.raises(MeasureError, match="vout"):
        parse_figures((CASES / "load_log_garbled.txt").read_text())


def test_a_figure_that_is_not_finite_raises():
    with pytest.raises(MeasureError):
        parse_figures("agree_mv = nan\n")


#------------------------------------------------------------
# Tables
#------------------------------------------------------------
def test_table_columns(known):
    assert list(known) == ["time", "v(vout)", "v(gate_a)", "v(gate_b)", "i(vsup)"]
    assert len(known["time"]) == 401
    assert known["time"][-1] == pytest.approx(4e-6)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_no_header.txt", "absent.txt"])
def test_a_bad_table_raises(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_a_waveform_of_three_points_raises():
    with pytest.raises(MeasureError, match="fewer than 100 points"):
        read_waveform(CASES / "wrdata_short_wave.txt", ["time", "v(vout)"])


def test_a_waveform_without_its_column_raises():
    with pytest.raises(MeasureError, match="no column v.xdut.vneg."):
        read_waveform(CASES / "wrdata_short_wave.txt", ["time", "v(xdut.vneg)"], points=2)


#------------------------------------------------------------
# signoff values
#------------------------------------------------------------
def test_values_of_the_known_table():
    records = read_values(CASES / "values.csv")
    assert len(records) == 10
    assert records[0] == {"row": "noload_ratio", "where": "tt", "corner": "tt",
                          "params": {}, "sample": None,
                          "value": 0.9871, "unit": "V/V", "netlist": "extracted"}
    assert records[4]["where"] == "ss_cold vdd=1.62"
    assert records[4]["corner"] == "ss_cold"
    assert records[4]["params"] == {"vdd": 1.62}
    assert records[4]["value"] == -1.3656
    assert [record["value"] for record in records if record["row"] == "ripple"] == \
        [56.04, 53.00, 60.40]
    assert (records[-1]["row"], records[-1]["value"], records[-1]["unit"]) == \
        ("efficiency", 65.95, "%")


def test_values_of_mismatch_samples():
    records = read_values(CASES / "values_samples.csv")
    assert [record["corner"] for record in records] == ["tt", "ss_cold", "ff_hot", "tt", "tt", "tt"]
    assert records[1]["value"] == 39.667
    assert records[4]["where"] == "tt sample 2"
    assert records[4]["sample"] == 2
    assert records[4]["value"] == 26.191
    assert {record["netlist"] for record in records} == {"layout"}


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "0.98x71"),
                                           ("values_no_netlist.csv", "netlist"),
                                           ("values_short_row.csv", "line 3"),
                                           ("load_log.txt", "no column"),
                                           ("absent.csv", "no values table")])
def test_a_bad_values_table_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        read_values(CASES / name)


#------------------------------------------------------------
# Waveform figures
#------------------------------------------------------------
def test_mean_of_the_sawtooth(known):
    # -1.56 V rising by 60 mV each period, mean -1.53 V; the sampled jump
    # costs 0.3 mV
    value = mean(known["time"], known["v(vout)"], 1e-6, 3e-6)
    assert value == pytest.approx(-1.53, abs=1e-3)


def test_mean_of_the_supply_current(known):
    assert mean(known["time"], known["i(vsup)"], 0.5e-6, 3.5e-6) == pytest.approx(-52e-6)


def test_integral_is_not_a_mean(known):
    charge = integral(known["time"], known["i(vsup)"], 1e-6, 3e-6)
    assert charge == pytest.approx(-104e-12)


def test_ripple_over_the_last_two_periods(known):
    value = ripple(known["time"], known["v(vout)"], period=1e-6)
    assert value == pytest.approx(0.0594, abs=1e-9)
    assert peak_to_peak(known["time"], known["v(vout)"], 2e-6, 4e-6) == pytest.approx(value)


def test_ripple_of_a_window_inside_one_ramp(known):
    # 300 ns of a 60 mV-per-us ramp
    assert peak_to_peak(known["time"], known["v(vout)"], 1.1e-6, 1.4e-6) == pytest.approx(0.018)


def test_crossings_by_edge(known):
    rises = crossings(known["time"], known["v(gate_a)"], 0.9, "rise")
    falls = crossings(known["time"], known["v(gate_a)"], 0.9, "fall")
    assert rises == pytest.approx([0.995e-6, 1.995e-6, 2.995e-6, 3.995e-6], abs=1e-12)
    assert falls == pytest.approx([0.395e-6, 1.395e-6, 2.395e-6, 3.395e-6], abs=1e-12)
    assert first_crossing(known["time"], known["v(gate_b)"], 0.9, "rise", 1e-6) == \
        pytest.approx(1.495e-6, abs=1e-12)
    assert first_crossing(known["time"], known["v(gate_b)"], 0.9, "fall", 1e-6) == \
        pytest.approx(1.945e-6, abs=1e-12)


def test_no_crossing_raises(known):
    with pytest.raises(MeasureError):
        first_crossing(known["time"], known["v(vout)"], 0.0, "rise", 0.0)
    with pytest.raises(MeasureError):
        crossings(known["time"], known["v(gate_a)"], 0.9, "both")


def test_on_time_of_each_phase(known):
    t = known["time"]
    a = (known["v(gate_a)"], 0.9, "above")
    b = (known["v(gate_b)"], 0.9, "above")
    a_off = (known["v(gate_a)"], 0.9, "below")
    assert on_time(t, [a], 1e-6, 2e-6, 1e-10) == pytest.approx(400e-9, abs=0.2e-9)
    assert on_time(t, [b], 1e-6, 2e-6, 1e-10) == pytest.approx(450e-9, abs=0.2e-9)
    assert on_time(t, [a_off, b], 1e-6, 2e-6, 1e-10) == pytest.approx(450e-9, abs=0.2e-9)
    assert on_time(t, [a, b], 1e-6, 2e-6, 1e-10) == 0.0


def test_a_window_outside_the_run_raises(known):
    with pytest.raises(MeasureError):
        mean(known["time"], known["v(vout)"], 3e-6, 5e-6)


def test_efficiency():
    # 1.57 V x 40 uA from 1.8 V x 53 uA
    assert efficiency(1.57 * 40e-6, 1.8, 53e-6) == pytest.approx(65.828, abs=1e-3)
    with pytest.raises(MeasureError):
        efficiency(1.57 * 40e-6, 1.8, -53e-6)


#------------------------------------------------------------
# Worst of several
#------------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_in_both_orders(order):
    values = {"tt": 12.5, "ff_hot": 48.0}
    values = {name: values[name] for name in order}
    assert worst(values, "max") == ("ff_hot", 48.0)
    assert worst(values, "min") == ("tt", 12.5)


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError):
        worst({}, "max")


#------------------------------------------------------------
# SPICE numbers
#------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("2n", 2e-9), ("498n", 498e-9), ("1u", 1e-6),
                                         ("1meg", 1e6), ("1m", 1e-3), ("1.883e6", 1.883e6),
                                         ("40u", 40e-6), ("10nF", 10e-9), ("-1.5", -1.5)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_a_bad_spice_number_raises():
    with pytest.raises(MeasureError):
        spice_number("{vdd}")
