#!/usr/bin/env python3
#------------------------------------------------------------
# bench.py   Model against the transistors at one corner
#------------------------------------------------------------
"""Command bench of the behavioural model.

Usage: python3 -m model.bench   (from the project root, under signoff)
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, netlists
from model.burst import Burst, parked_slope, ramp_delay
from model.measure import MeasureError, log_failures, parse_figures, read_wrdata, require
from model.pump import Pump

ROOT = Path(__file__).resolve().parent.parent

# sweep ranges of the specification
LOAD_SWEEP = np.linspace(0.0, 80e-6, 17)
SUPPLY_SWEEP = np.linspace(1.62, 1.98, 10)
CLOCK_SWEEP = np.geomspace(0.25e6, 4e6, 13)
BURST_STEPS = 20

# ramp of VOUT in the detector's bench, on which the model's delays are checked
DET_RAMP = 40e3

# load of the burst deck, against which the burst model is compared
BURST_LOAD = 2e-6
BURST_LOAD_SPICE = "2u"


class SimulationError(Exception):
    """An ngspice run that failed, by its exit or its log."""


#------------------------------------------------------------
# ngspice runs
#------------------------------------------------------------
def start(deck, folder):
    log = open(folder / (deck.stem + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log):
    """Wait for one run. Returns its log text and CPU seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    text = Path(log.name).read_text(errors="replace")
    failures = log_failures(text)
    if process.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {process.returncode}"
        raise SimulationError(f"{Path(log.name).name}: {reason}")
    return text, usage.ru_utime + usage.ru_stime


def run(deck, folder):
    return finish(*start(deck, folder))


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


#------------------------------------------------------------
# Environment
#------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, cells):
        if not path.is_file():
            raise MeasureError(f"no file {path}")
    first = cells.read_text(errors="replace").splitlines()[:4]
    source = "extracted" if any("extracted" in line for line in first) else "schematic"
    return {"folder": folder, "header": header, "cells": cells, "source": source,
            "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"])}


#------------------------------------------------------------
# Main
#------------------------------------------------------------
def main():
    env = environment()
    folder, header, cells, vdd = env["folder"], env["header"], env["cells"], env["vdd"]
    conditions = netlists.load_conditions(ROOT)
    top = write(folder, "wilvane_top.spice", netlists.top_copy(ROOT))

    # The burst deck is the longest run, so it starts first and runs beside
    # the block decks and the load deck, never more than two at a time.
    burst_deck = write(folder, "burst.sp", netlists.bench_copy(
        ROOT, "burst.sp", header, cells, top, {"iload": BURST_LOAD_SPICE}))
    beside = start(burst_deck, folder)
    try:
        figures, record = serial_runs(env, conditions, top)
    except BaseException:
        beside[0].kill()
        beside[0].wait()
        beside[1].close()
        raise
    text, cpu_burst = finish(*beside)
    burst_bench(record, figures, parse_figures(text), cpu_burst)

    write(folder, "model_params.json", json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def serial_runs(env, conditions, top):
    """Block decks, model and load deck, one run at a time."""
    folder, header, cells, vdd = env["folder"], env["header"], env["cells"], env["vdd"]
    grid = blocks.grid_points()
    static_deck, _ = netlists.static_deck(ROOT, header, cells, grid,
                                          str(folder / "static_{index}.txt"))
    clocked_deck, _ = netlists.clocked_deck(ROOT, header, cells, grid,
                                            str(folder / "clocked_{index}.txt"))
    capacitance_deck, _ = netlists.capacitance_deck(
        ROOT, header, cells, vdd, blocks.WELL_BIAS, str(folder / "capacitance.txt"),
        1.0 / conditions["period"])
    cpu_blocks = 0.0
    for name, text in (("static.sp", static_deck), ("clocked.sp", clocked_deck),
                       ("capacitance.sp", capacitance_deck)):
        cpu_blocks += run(write(folder, name, text), folder)[1]
    parameters = blocks.parameters(
        [folder / f"static_{index}.txt" for index in range(len(grid))],
        [folder / f"clocked_{index}.txt" for index in range(len(grid))],
        folder / "capacitance.txt", conditions, vdd, conditions["iload"])

    # detector alone, then the park at the middle of its band
    text, cpu_det = run(write(folder, "det.sp", netlists.bench_copy(ROOT, "det.sp", header, cells)),
                        folder)
    detector = blocks.detector(parse_figures(text))
    vpark = -(detector["stop_ratio"] + detector["start_ratio"]) / 2 * vdd
    text, cpu_parked = run(write(folder, "parked.sp",
                                 netlists.parked_deck(ROOT, header, cells, vpark)), folder)
    parked = blocks.parked(parse_figures(text))

    # detector's delays and edge charges, its ramp at the parked slope of
    # the burst deck's load
    pump = Pump(parameters)
    slope = parked_slope(pump, detector, parked, BURST_LOAD)
    delay_deck, steps = netlists.delay_deck(ROOT, header, cells, -detector["stop_ratio"] * vdd,
                                            -detector["start_ratio"] * vdd,
                                            str(folder / "delay.txt"), slope)
    cpu_delay = run(write(folder, "delay.sp", delay_deck), folder)[1]
    table = read_wrdata(folder / "delay.txt")
    detector["delays"] = blocks.detector_delays(table, steps)
    detector["charges"] = blocks.edge_charges(table, steps)

    # model
    point = pump.operating_point()
    sweeps = {
        "load": pump.sweep("i_load", LOAD_SWEEP),
        "supply": pump.sweep("vdd", SUPPLY_SWEEP),
        "clock": pump.sweep("f", CLOCK_SWEEP),
    }
    burst = Burst(pump, detector, parked)
    loads = np.union1d(np.linspace(0.0, burst.i_boundary, BURST_STEPS + 1),
                       [*np.geomspace(burst.i_boundary / 400, burst.i_boundary / 20, 6), BURST_LOAD])
    sweeps["burst"] = burst.sweep(loads)
    sweeps["continuous_light"] = [{**point_at, "supply": point_at["iload"] + point_at["iq"]}
                                  for point_at in pump.sweep("i_load", loads)]
    idle = sweeps["burst"][0]
    settled = next(point_at for point_at in sweeps["burst"] if point_at["iload"] == BURST_LOAD)
    if idle["mode"] != "burst" or settled["mode"] != "burst":
        raise MeasureError("the model forms no burst period at no load or at "
                           f"{BURST_LOAD * 1e6:g} uA")

    # the burst deck's own period, counted from its start
    deck = netlists.burst_conditions(ROOT)
    if abs(deck["period"] * burst.clock - 1) > 1e-6:
        raise MeasureError("benches/burst.sp runs CLK at another period than benches/load.sp")
    loaded = burst.deck(BURST_LOAD, deck["kstart"], deck["first_rise"], index=deck["nperiod"] - 1)

    # whole circuit: the load deck on the corner's cells
    load_deck = write(folder, "load.sp", netlists.load_deck(ROOT, header, cells, top))
    text, cpu_whole = run(load_deck, folder)
    vout_tr, ripple_tr, eff_tr = require(parse_figures(text), ("vout", "ripple_mv", "eff_pct"))

    source = env["source"]
    agree_mv = abs(point["vout"] - vout_tr) * 1e3
    continuous_idle = pump.operating_point(i_load=0.0)
    figures = {
        "agree_mv": agree_mv,
        "vout_model": point["vout"],
        f"vout_{source}": vout_tr,
        "vnl_model": continuous_idle["vout"],
        "ratio_model": -continuous_idle["vout"] / vdd,
        "rout_kohm": point["rout"] / 1e3,
        "rout_drop_kohm": (point["vout"] - continuous_idle["vout"]) / point["iload"] / 1e3,
        "ripple_mv": point["ripple"] * 1e3,
        f"ripple_{source}_mv": ripple_tr,
        "eff_pct": point["eff"],
        f"eff_{source}_pct": eff_tr,
        "iq_ua": point["iq"] * 1e6,
        "cfly_pf": parameters["cfly"] * 1e12,
        "phase_gap_ns": float(np.min(parameters["dead"])) * 1e9,
        "burst_idd_ua": idle["supply"] * 1e6,
        "burst_period_us": idle["period"] * 1e6,
        "burst_ripple_mv": idle["ripple"] * 1e3,
        "burst_ratio": idle["ratio"],
        "burst_cycles": idle["cycles"],
        "model_2u_idd_ua": loaded["supply"] * 1e6,
        "model_2u_period_us": loaded["period"] * 1e6,
        "model_2u_ripple_mv": loaded["ripple"] * 1e3,
        "model_2u_ratio": loaded["ratio"],
        "model_2u_ratio_deep": loaded["deepest"] / vdd,
        "model_2u_cycles": loaded["cycles"],
        "model_2u_settled_idd_ua": settled["supply"] * 1e6,
        "model_2u_settled_period_us": settled["period"] * 1e6,
        "model_2u_settled_cycles": settled["cycles"],
        "boundary_ua": burst.i_boundary * 1e6,
        "det_stop_ratio": detector["stop_ratio"],
        "det_start_ratio": detector["start_ratio"],
        **{f"det_{name}_{overdrive * 1e3:g}mv_us": delay * 1e6
           for edge, name in (("fall", "stop"), ("rise", "start"))
           for overdrive, delay in detector["delays"][edge]},
        "det_ramp_stop_us": detector["ramp_fall"] * 1e6,
        "model_ramp_stop_us": ramp_delay(burst.delay_stop, DET_RAMP) * 1e6,
        "det_ramp_start_us": detector["ramp_rise"] * 1e6,
        "model_ramp_start_us": ramp_delay(burst.delay_steps, DET_RAMP) * 1e6,
        "det_slow_slope_mv_us": slope * 1e-3,
        "det_slow_start_us": detector["charges"]["ramp"]["delay"] * 1e6,
        "steps_slow_start_us": ramp_delay(burst.delay_steps, slope) * 1e6,
        "det_slow_start_pc": burst.q_start * 1e12,
        **{f"det_{name}_{overdrive * 1e3:g}mv_pc": charge * 1e12
           for edge, name in (("fall", "stop"), ("rise", "start"))
           for overdrive, charge in detector["charges"][edge]},
        "det_idd_na": detector["supply"] * 1e9,
        "det_divider_na": detector["divider"] * 1e9,
        "parked_na": parked["supply"] * 1e9,
        "parked_leak_na": parked["leak"] * 1e9,
        "parked_well_na": parked["well"] * 1e9,
        "model_2u_nperiod": deck["nperiod"],
        "burst_ct_pf": burst.ct * 1e12,
        "burst_rout_kohm": burst.r_out / 1e3,
        "burst_qo_pc": burst.q_o * 1e12,
        "cpu_blocks_s": cpu_blocks,
        "cpu_det_s": cpu_det,
        "cpu_delay_s": cpu_delay,
        "cpu_parked_s": cpu_parked,
        "cpu_whole_s": cpu_whole,
    }
    record = {
        "corner": env["corner"], "vdd": vdd, "transistors": source,
        "figures": figures, "parameters": parameters, "operating_point": point,
        "detector": detector, "parked": parked, "burst": burst.parameters(),
        "sweeps": sweeps, "burst_deck_2u": loaded,
    }
    return figures, record


def burst_bench(record, figures, bench, cpu_burst):
    """The burst deck's figures at 2 uA, and the model's distance from them."""
    idd = require(bench, ("idd_ua",))[0]
    if not idd > 0:
        raise MeasureError(f"the burst deck's supply current reads {idd:.4g} uA")
    for name, value in bench.items():
        figures[f"bench_2u_{name}"] = value
    figures["burst_agree_pct"] = 100 * abs(figures["model_2u_idd_ua"] - idd) / idd
    figures["cpu_burst_s"] = cpu_burst
    record["bench_2u"] = bench


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
