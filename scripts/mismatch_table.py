#!/usr/bin/env python3
#------------------------------------------------------------
# mismatch_table.py   Spread of the load bench over samples
#------------------------------------------------------------
"""Tabulate the per-sample figures of a signoff mismatch run.

Usage: mismatch_table.py RUN_FOLDER [BENCH]   (bench default: load)
"""
import re
import statistics
import sys
from pathlib import Path

FIGURES = [("vout", "V"), ("ripple_mv", "mV"), ("eff_pct", "%"), ("cfm_drop_v", "V")]
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def sample_number(folder):
    match = re.search(r"sample_(\d+)$", folder.name)
    return int(match[1]) if match else None


def read(folder):
    """Figures and error lines of one sample's run.log."""
    log = folder / "run.log"
    if not log.is_file():
        return {}, ["no run.log"]
    figures, errors = {}, []
    for line in log.read_text(errors="replace").splitlines():
        if match := LINE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                errors.append(line.strip())
        elif re.match(r"^\s*(error|Error)\b", line):
            errors.append(line.strip())
    return figures, errors


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    bench = sys.argv[2] if len(sys.argv) > 2 else "load"
    folders = sorted((one for one in (run / "spec" / bench).glob("*sample_*") if one.is_dir()),
                     key=sample_number)
    if not folders:
        sys.exit(f"error: no samples of bench {bench} under {run}/spec")

    samples, failed = [], []
    for folder in folders:
        figures, errors = read(folder)
        missing = [name for name, _ in FIGURES[:3] if name not in figures]
        if errors or missing:
            reason = "; ".join(errors[:2]) or "no " + ", ".join(missing)
            failed.append((sample_number(folder), reason))
        samples.append((sample_number(folder), figures))

    #------------------------------------------------------------
    # Table
    #------------------------------------------------------------
    lines = [f"# Mismatch spread of the {bench} bench", "",
             f"{len(folders)} samples at tt, one fixed seed each (sample N uses seed N).", "",
             "| Figure | Unit | Samples | Mean | Sigma | Min | Max |", "|---|---|---|---|---|---|---|"]
    for name, unit in FIGURES:
        values = [figures[name] for _, figures in samples if name in figures]
        if len(values) < 2:
            lines.append(f"| {name} | {unit} | {len(values)} | - | - | - | - |")
            continue
        lines.append(f"| {name} | {unit} | {len(values)} | {statistics.fmean(values):.6g} | "
                     f"{statistics.stdev(values):.3g} | {min(values):.6g} | {max(values):.6g} |")
    lines += ["", "## Per sample", "", "| Sample | " + " | ".join(name for name, _ in FIGURES) + " |",
              "|---|" + "---|" * len(FIGURES)]
    for number, figures in samples:
        lines.append(f"| {number} | " + " | ".join(f"{figures[name]:.4g}" if name in figures else "-"
                                                  for name, _ in FIGURES) + " |")
    lines += ["", "## Failed samples", ""]
    lines += [f"- sample {number}: {reason}" for number, reason in failed] or ["None."]
    table = run / "table.md"
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
