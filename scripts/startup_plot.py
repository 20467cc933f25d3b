#!/usr/bin/env python3
# ============================================================================
# startup_plot.py   Start-up waveform plot for the datasheet
# ============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model.measure import MeasureError, read_waveform  # noqa: E402

COLUMNS = ["time", "v(vout)", "v(xdut.vneg)", "v(ready)", "v(rst_n)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/signoff/wilvane/spec/startup")
    parser.add_argument("--out", default="doc/startup.png")
    parser.add_argument("--run", default="", help="the run named in the title")
    args = parser.parse_args()

    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                             gridspec_kw={"height_ratios": [3, 1]})
    for corner in ("tt", "ss_cold", "ff_hot"):
        try:
            wave = read_waveform(Path(args.build) / corner / "startup_wave.txt", COLUMNS)
        except MeasureError as error:
            sys.exit(f"error: {error}; run `make test` first")
        time_us = wave["time"] * 1e6
        axes[0].plot(time_us, wave["v(vout)"], lw=0.8, label=f"VOUT {corner}")
        if corner == "tt":
            axes[0].plot(time_us, wave["v(xdut.vneg)"], lw=0.5, color="0.6", label="VNEG tt")
            axes[1].plot(time_us, wave["v(rst_n)"], lw=0.8, label="RST_N")
            axes[1].plot(time_us, wave["v(ready)"], lw=0.8, label="READY")

    axes[0].axhline(0.2, color="r", lw=0.5, ls="--")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, ncol=2)
    axes[0].grid(alpha=0.3)
    axes[1].set_ylabel("V (tt)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    axes[1].grid(alpha=0.3)
    title = "Start-up from zero into 40 uA and the full well, extracted core"
    axes[0].set_title(f"{title}\n{args.run}" if args.run else title, fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
