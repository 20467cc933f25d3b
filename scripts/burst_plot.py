#!/usr/bin/env python3
# ============================================================================
# burst_plot.py   One burst period for the datasheet
# ============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.measure import MeasureError, read_waveform  # noqa: E402

COLUMNS = ["time", "v(vout)", "v(xdut.det)", "v(xdut.pump_en)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", required=True, help="burst_wave.txt of one run")
    parser.add_argument("--out", default="doc/burst.png")
    parser.add_argument("--title", required=True, help="conditions and the run")
    args = parser.parse_args()

    try:
        wave = read_waveform(Path(args.wave), COLUMNS)
    except MeasureError as error:
        sys.exit(f"error: {error}; run the burst bench first")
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
