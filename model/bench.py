#!/usr/bin/env python3
#------------------------------------------------------------
# bench.py   Model against the transistors at one corner
#------------------------------------------------------------
"""Command bench of the behavioural model.

Runs the block decks and the load deck at the corner that signoff sets,
solves the model from the block parameters, and prints agree_mv, the
distance of the model's VOUT at 40 uA from the transistors'. Every
parameter, sweep and figure goes to model_params.json in SIGNOFF_DIR.

Usage: python3 -m model.bench   (from the project root, under signoff)
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, netlists
from model.measure import MeasureError, log_failures, parse_figures, require
from model.pump import Pump

ROOT = Path(__file__).resolve().parent.parent

# sweep ranges of the specification
LOAD_SWEEP = np.linspace(0.0, 80e-6, 17)
SUPPLY_SWEEP = np.linspace(1.62, 1.98, 10)
CLOCK_SWEEP = np.geomspace(0.25e6, 4e6, 13)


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

    # model
    pump = Pump(parameters)
    point = pump.operating_point()
    sweeps = {
        "load": pump.sweep("i_load", LOAD_SWEEP),
        "supply": pump.sweep("vdd", SUPPLY_SWEEP),
        "clock": pump.sweep("f", CLOCK_SWEEP),
    }

    # whole circuit: the load deck on the corner's cells
    # It runs after the block decks, so the bench keeps to one core while
    # the start-up runs of the other corners share the machine.
    top = write(folder, "wilvane_top.spice", netlists.top_copy(ROOT))
    load_deck = write(folder, "load.sp", netlists.load_deck(ROOT, header, cells, top))
    text, cpu_whole = run(load_deck, folder)
    vout_tr, ripple_tr, eff_tr = require(parse_figures(text), ("vout", "ripple_mv", "eff_pct"))

    source = env["source"]
    agree_mv = abs(point["vout"] - vout_tr) * 1e3
    idle = pump.operating_point(i_load=0.0)
    figures = {
        "agree_mv": agree_mv,
        "vout_model": point["vout"],
        f"vout_{source}": vout_tr,
        "vnl_model": idle["vout"],
        "ratio_model": -idle["vout"] / vdd,
        "rout_kohm": point["rout"] / 1e3,
        "rout_drop_kohm": (point["vout"] - idle["vout"]) / point["iload"] / 1e3,
        "ripple_mv": point["ripple"] * 1e3,
        f"ripple_{source}_mv": ripple_tr,
        "eff_pct": point["eff"],
        f"eff_{source}_pct": eff_tr,
        "iq_ua": point["iq"] * 1e6,
        "cfly_pf": parameters["cfly"] * 1e12,
        "phase_gap_ns": float(np.min(parameters["dead"])) * 1e9,
        "cpu_blocks_s": cpu_blocks,
        "cpu_whole_s": cpu_whole,
    }
    record = {
        "corner": env["corner"], "vdd": vdd, "transistors": source,
        "figures": figures, "parameters": parameters, "operating_point": point,
        "sweeps": sweeps,
    }
    write(folder, "model_params.json", json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
