#!/usr/bin/env python3
# ============================================================================
# burst_plot.py   One burst period for the datasheet
# ============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["time", "v(vout)", "v(xdut.det)", "v(xdut.pump_en)"]


def read_wave(path):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run the burst bench first")
    with open(path) as handle:
        names = handle.readline().split()
    if names != COLUMNS:
        sys.exit(f"error: {path} has columns {names}, not {COLUMNS}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or len(data) < 100:
        sys.exit(f"error: {path} holds no usable waveform")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", required=True, help="burst_wave.txt of one run")
    parser.add_argument("--out", default="doc/burst.png")
    parser.add_argument("--title", required=True, help="conditions and the run")
    args = parser.parse_args()

    wave = read_wave(Path(args.wave))
    time_us = wave["time"] * 1e6
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                             gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time_us, wave["v(vout)"], lw=0.8, label="VOUT")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].grid(alpha=0.3)
    axes[1].plot(time_us, wave["v(xdut.det)"], lw=0.8, label="DET")
    axes[1].plot(time_us, wave["v(xdut.pump_en)"], lw=0.8, ls="--", label="pump_en")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3)
    axes[0].set_title(args.title, fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
