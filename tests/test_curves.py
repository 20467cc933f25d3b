#------------------------------------------------------------
# test_curves.py   Inputs and pictures of the model curves
#------------------------------------------------------------
import json
from pathlib import Path

import pytest

from model import curves
from model.pump import Pump
from test_model import parameters

CASES = Path(__file__).parent / "cases"


@pytest.fixture()
def runs(tmp_path):
    pump = Pump(parameters(vneg_per_cycle=3e-12))
    for name in ("tt", "ss_cold", "ff_hot"):
        point = pump.operating_point()
        record = {"corner": name, "vdd": 1.8, "transistors": "extracted",
                  "figures": {"vout_extracted": point["vout"] + 0.002,
                              "ripple_extracted_mv": point["ripple"] * 1e3 + 2,
                              "eff_extracted_pct": point["eff"] - 0.5},
                  "operating_point": point,
                  "sweeps": {"load": pump.sweep("i_load", [0.0, 40e-6, 80e-6]),
                             "supply": pump.sweep("vdd", [1.62, 1.8, 1.98]),
                             "clock": pump.sweep("f", [0.5e6, 1e6, 2e6])}}
        (tmp_path / name).mkdir()
        (tmp_path / name / "model_params.json").write_text(json.dumps(record))
    return tmp_path


def test_values_by_row_corner_and_supply():
    table = curves.transistor_values(CASES / "values.csv")
    assert curves.value(table, "load_vout_1v62", "ss_cold", 1.62) == (-1.3656, "extracted")
    assert curves.value(table, "ripple", "ff_hot") == (60.40, "extracted")
    with pytest.raises(curves.InputError, match="efficiency at ss_cold"):
        curves.value(table, "efficiency", "ss_cold")


@pytest.mark.parametrize("name", ["values_garbled.csv", "absent.csv", "load_log.txt"])
def test_a_bad_values_table_raises(name):
    with pytest.raises(curves.InputError):
        curves.transistor_values(CASES / name)


def test_a_missing_corner_raises(runs):
    (runs / "ff_hot" / "model_params.json").unlink()
    with pytest.raises(curves.InputError, match="ff_hot"):
        curves.model_runs([runs], ["tt", "ss_cold", "ff_hot"])


def test_pictures_are_written(runs, tmp_path):
    found = curves.model_runs([runs], ["tt", "ss_cold", "ff_hot"])
    table = curves.transistor_values(CASES / "values.csv")
    out = tmp_path / "doc"
    out.mkdir()
    curves.load_curve(found, table, out)
    curves.supply_curve(found, table, out)
    curves.clock_curve(found, table, out)
    for name in ("curve_load.png", "curve_supply.png", "curve_clock.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


#------------------------------------------------------------
# Burst mode
#------------------------------------------------------------
@pytest.fixture()
def burst_runs(runs):
    from model.burst import Burst
    from test_burst import DETECTOR

    burst = Burst(Pump(parameters(vneg_per_cycle=3e-12)), DETECTOR,
                  {"supply": 0.2e-6, "leak": 0.01e-6, "well": 0.0})
    loads = [0.0, 2e-6, burst.i_boundary]
    for name in ("tt", "ss_cold", "ff_hot"):
        path = runs / name / "model_params.json"
        record = json.loads(path.read_text())
        record["sweeps"]["burst"] = burst.sweep(loads)
        record["sweeps"]["continuous_light"] = [
            {**point, "supply": point["iload"] + point["iq"]}
            for point in burst.pump.sweep("i_load", loads)]
        record["figures"]["bench_2u_idd_ua"] = 4.1
        path.write_text(json.dumps(record))
    return runs


def test_burst_picture_is_written(burst_runs, tmp_path):
    found = curves.model_runs([burst_runs], ["tt", "ss_cold", "ff_hot"])
    table = curves.transistor_values(CASES / "values.csv")
    noload = {"tt": 0.655, "ss_cold": 0.496, "ff_hot": 2.20}
    curves.burst_curve(found, table, noload, tmp_path, "ci-run", "noload-run")
    assert (tmp_path / "burst_supply.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_burst_picture_without_its_sweep_raises(runs, tmp_path):
    found = curves.model_runs([runs], ["tt", "ss_cold", "ff_hot"])
    table = curves.transistor_values(CASES / "values.csv")
    with pytest.raises(curves.InputError, match="burst sweep"):
        curves.burst_curve(found, table, None, tmp_path, "", "")


def test_missing_noload_runs_raise(tmp_path):
    with pytest.raises(curves.InputError, match="burst-noload"):
        curves.noload_runs(tmp_path, ["tt"])
