#!/usr/bin/env python3
#------------------------------------------------------------
# curves.py   Model curves with the transistor points
#------------------------------------------------------------
"""Plot VOUT, ripple, efficiency and supply current against load, supply and clock.

Usage: python3 -m model.curves [--runs DIR ...] [--values CSV] [--out DIR]
                               [--run NAME] [--noload DIR --noload-run NAME]
"""
import argparse
import json
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedFormatter, FixedLocator, NullLocator  # noqa: E402

from model.measure import MeasureError, parse_figures, read_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/wilvane/spec/model"
VALUES = ROOT / "build/signoff/wilvane/spec/values.csv"
NOLOAD = ROOT / "build/burst_noload"
LIMITS = ROOT / "signoff/wilvane.limits.toml"
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class InputError(Exception):
    """A run folder or a table that is missing or cannot be read."""


#------------------------------------------------------------
# Inputs
#------------------------------------------------------------
def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def model_runs(folders, names):
    runs = {}
    for name in names:
        found = [folder / name / "model_params.json" for folder in folders
                 if (folder / name / "model_params.json").is_file()]
        if not found:
            raise InputError(f"no model_params.json for corner {name} under "
                             + ", ".join(str(folder) for folder in folders))
        try:
            runs[name] = json.loads(found[0].read_text())
        except json.JSONDecodeError as error:
            raise InputError(f"{found[0]} cannot be read: {error}") from None
        for key in ("sweeps", "figures", "vdd", "transistors"):
            if key not in runs[name]:
                raise InputError(f"{found[0]} has no {key}")
    return runs


def transistor_values(path):
    """values.csv as {(row, corner, vdd or None): (value, netlist)}."""
    try:
        records = read_values(path)
    except MeasureError as error:
        raise InputError(str(error)) from None
    table = {}
    for record in records:
        vdd = record["params"].get("vdd")
        table[(record["row"], record["corner"], vdd)] = (record["value"], record["netlist"])
    return table


def value(table, row, corner, vdd=None):
    key = (row, corner, vdd)
    if key not in table:
        raise InputError(f"values.csv has no {row} at {corner}"
                         + (f" vdd={vdd:g}" if vdd is not None else ""))
    return table[key]


#------------------------------------------------------------
# Plots
#------------------------------------------------------------
def axes(title, xlabel):
    figure, panels = plt.subplots(3, 1, figsize=(5.2, 7.0), sharex=True)
    figure.suptitle(title, fontsize=10)
    for panel, label in zip(panels, ("VOUT (V)", "ripple (mV)", "efficiency (%)")):
        panel.set_ylabel(label, fontsize=8)
        panel.grid(True, linewidth=0.4)
        panel.tick_params(labelsize=7)
    panels[-1].set_xlabel(xlabel, fontsize=8)
    return figure, panels


def model_lines(panels, runs, sweep, x_of):
    for name, run in runs.items():
        points = run["sweeps"][sweep]
        x = [x_of(point) for point in points]
        colour = COLOURS.get(name)
        panels[0].plot(x, [point["vout"] for point in points], color=colour,
                       linewidth=1.2, label=f"{name} model")
        panels[1].plot(x, [point["ripple"] * 1e3 for point in points], color=colour, linewidth=1.2)
        panels[2].plot(x, [point["eff"] for point in points], color=colour, linewidth=1.2)


def points(panel, name, xs, ys, label, marker):
    panel.plot(xs, ys, linestyle="none", marker=marker, markersize=5,
               markerfacecolor="none", color=COLOURS.get(name), label=f"{name} {label}")


SIGNOFF_LABEL = "extracted core, sign-off"


def operating_points(panels, runs, table, x_of_run):
    """Transistor figures at each corner's own supply, 40 uA and clock.

    Circles come from the model bench's own load run, squares from the
    sign-off table. signoff's table calls the whole circuit "schematic"
    because its shifters and MIM arrays are, so the squares are labelled
    by the core, which is extracted in every whole-circuit bench.
    """
    for name, run in runs.items():
        source = run["transistors"]
        figures = run["figures"]
        x = x_of_run(run)
        label = f"{source}, model bench"
        points(panels[0], name, [x], [figures[f"vout_{source}"]], label, "o")
        points(panels[1], name, [x], [figures[f"ripple_{source}_mv"]], label, "o")
        points(panels[2], name, [x], [figures[f"eff_{source}_pct"]], label, "o")
        ripple, _ = value(table, "ripple", name)
        points(panels[1], name, [x], [ripple], SIGNOFF_LABEL, "s")
        if ("efficiency", name, None) in table:
            efficiency, _ = value(table, "efficiency", name)
            points(panels[2], name, [x], [efficiency], SIGNOFF_LABEL, "s")


def finish(figure, panels, path, columns=3, bottom=0.1):
    legend = {}
    for panel in panels:
        for handle, label in zip(*panel.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    figure.legend(list(legend.values()), list(legend), fontsize=6, ncol=columns,
                  loc="lower center", frameon=False)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def load_curve(runs, table, out):
    figure, panels = axes("Against load current, each corner's own supply, 1 MHz",
                          "load current (uA)")
    model_lines(panels, runs, "load", lambda point: point["iload"] * 1e6)
    operating_points(panels, runs, table, lambda run: run["operating_point"]["iload"] * 1e6)
    for name, run in runs.items():
        ratio, _ = value(table, "noload_ratio", name)
        points(panels[0], name, [0.0], [-ratio * run["vdd"]], SIGNOFF_LABEL, "s")
    finish(figure, panels, out / "curve_load.png")


def supply_curve(runs, table, out):
    figure, panels = axes("Against supply, 40 uA, 1 MHz", "VDD (V)")
    model_lines(panels, runs, "supply", lambda point: point["vdd"])
    operating_points(panels, runs, table, lambda run: run["vdd"])
    for name in runs:
        vout, _ = value(table, "load_vout_1v62", name, 1.62)
        points(panels[0], name, [1.62], [vout], SIGNOFF_LABEL, "s")
    finish(figure, panels, out / "curve_supply.png")


def clock_curve(runs, table, out):
    figure, panels = axes("Against clock, 40 uA, each corner's own supply", "clock (MHz)")
    model_lines(panels, runs, "clock", lambda point: point["f"] / 1e6)
    operating_points(panels, runs, table, lambda run: run["operating_point"]["f"] / 1e6)
    ticks = [0.25, 0.5, 1, 2, 4]
    for panel in panels:
        panel.set_xscale("log")
        panel.xaxis.set_major_locator(FixedLocator(ticks))
        panel.xaxis.set_major_formatter(FixedFormatter([f"{tick:g}" for tick in ticks]))
        panel.xaxis.set_minor_locator(NullLocator())
    finish(figure, panels, out / "curve_clock.png")


#------------------------------------------------------------
# Burst mode
#------------------------------------------------------------
def noload_runs(folder, names):
    """Supply current of the burst bench at no load, one run a corner."""
    found = {}
    for name in names:
        logs = sorted(Path(folder).glob(f"{name}/spec/burst/{name}_*/run.log"))
        if len(logs) != 1:
            raise InputError(f"{len(logs)} burst runs at no load for corner {name} under "
                             f"{folder}, not one (make burst-noload writes them)")
        try:
            figures = parse_figures(logs[0].read_text(errors="replace"))
        except MeasureError as error:
            raise InputError(f"{logs[0]}: {error}") from None
        if "idd_ua" not in figures:
            raise InputError(f"{logs[0]} has no idd_ua")
        found[name] = figures["idd_ua"]
    return found


def burst_curve(runs, table, noload, out, run_name, noload_name):
    """Supply current against load up to the boundary, both modes."""
    for name, run in runs.items():
        for key in ("burst", "continuous_light"):
            if key not in run["sweeps"]:
                raise InputError(f"the model run of {name} has no {key} sweep")
        if "bench_2u_idd_ua" not in run["figures"]:
            raise InputError(f"the model run of {name} has no bench_2u_idd_ua")
    figure, panel = plt.subplots(figsize=(5.6, 5.2))
    sources = {run["transistors"] for run in runs.values()}
    lines = ["Supply current against load, each corner's own supply, 1 MHz",
             f"circles: burst deck at 2 uA, {', '.join(sorted(sources))} core, model bench"
             f"{' of ' + run_name if run_name else ''}"]
    if noload is not None:
        lines.append("squares: burst deck at no load, make burst-noload"
                     f"{' of ' + noload_name if noload_name else ''}")
    if any(("noload_idd", name, None) in table for name in runs):
        lines.append(f"triangles: noload bench with BURST low, sign-off"
                     f"{' of ' + run_name if run_name else ''}")
    figure.suptitle("\n".join(lines), fontsize=7)
    for name, run in runs.items():
        colour = COLOURS.get(name)
        burst = run["sweeps"]["burst"]
        continuous = run["sweeps"]["continuous_light"]
        panel.plot([point["iload"] * 1e6 for point in burst],
                   [point["supply"] * 1e6 for point in burst], color=colour, linewidth=1.2,
                   label=f"{name} model, burst mode")
        panel.plot([point["iload"] * 1e6 for point in continuous],
                   [point["supply"] * 1e6 for point in continuous], color=colour,
                   linewidth=1.0, linestyle="--", label=f"{name} model, continuous")
        points(panel, name, [2.0], [run["figures"]["bench_2u_idd_ua"]], "burst deck, 2 uA",
               "o")
        if noload is not None:
            points(panel, name, [0.0], [noload[name]], "burst deck, no load", "s")
        if ("noload_idd", name, None) in table:
            current, _ = value(table, "noload_idd", name)
            points(panel, name, [0.0], [current], "noload bench", "^")
    panel.set_yscale("log")
    panel.set_xlabel("load current (uA)", fontsize=8)
    panel.set_ylabel("supply current (uA)", fontsize=8)
    panel.grid(True, which="both", linewidth=0.4)
    panel.tick_params(labelsize=7)
    finish(figure, [panel], out / "burst_supply.png", columns=3, bottom=0.12)


#------------------------------------------------------------
# Main
#------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", nargs="+", type=Path, default=[RUNS],
                        help="folders that hold CORNER/model_params.json")
    parser.add_argument("--values", type=Path, default=VALUES, help="signoff's values.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--run", default="", help="the run that made the model folders")
    parser.add_argument("--noload", type=Path, help="folder of the burst bench at no load")
    parser.add_argument("--noload-run", default="", help="the run that made that folder")
    options = parser.parse_args()
    try:
        runs = model_runs(options.runs, corners())
        table = transistor_values(options.values)
        noload = None if options.noload is None else noload_runs(options.noload, list(runs))
        options.out.mkdir(parents=True, exist_ok=True)
        load_curve(runs, table, options.out)
        supply_curve(runs, table, options.out)
        clock_curve(runs, table, options.out)
        burst_curve(runs, table, noload, options.out, options.run, options.noload_run)
    except InputError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
