#!/usr/bin/env python3
#------------------------------------------------------------
# det_edges.py   DET's fall after each stop crossing in bursts
#------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import MeasureError, read_values, read_waveform  # noqa: E402

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def crossings(time, signal, level, falling):
    """Times where signal passes level, linearly interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays(wave, vdd, stop_ratio):
    """For each fall of DET, the time since VOUT first crossed the stop threshold."""
    time, vout, det = (np.asarray(wave[name]) for name in ("time", "v(vout)", "v(xdut.det)"))
    falls = crossings(time, det, vdd / 2, True)
    rises = crossings(time, det, vdd / 2, False)
    deep = crossings(time, vout, -stop_ratio * vdd, True)
    found = []
    for fall in falls:
        armed = max([rise for rise in rises if rise < fall], default=0.0)
        first = [cross for cross in deep if armed <= cross < fall]
        if first:
            found.append((fall, fall - first[0]))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="model bench folder with one folder a corner")
    parser.add_argument("--values", required=True, help="values.csv of the same run")
    args = parser.parse_args()
    try:
        values = read_values(args.values)
        for corner, vdd in SUPPLY.items():
            stop = [row for row in values if row["row"] == "det_stop_ratio" and row["corner"] == corner
                    and row["sample"] is None]
            if len(stop) != 1:
                raise MeasureError(f"{args.values}: no single det_stop_ratio at {corner}")
            wave = read_waveform(Path(args.runs) / corner / "burst_wave.txt",
                                 ["time", "v(vout)", "v(xdut.det)"])
            found = delays(wave, vdd, stop[0]["value"])
            if not found:
                raise MeasureError(f"{corner}: no DET fall after a stop crossing")
            shown = ", ".join(f"{delay * 1e6:.2f} us at {fall * 1e6:.1f} us" for fall, delay in found)
            print(f"{corner}: {shown}")
    except (MeasureError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
