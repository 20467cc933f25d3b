#!/usr/bin/env python3
#------------------------------------------------------------
# crossings.py   Block benches at the corner crossings
#------------------------------------------------------------
"""Run each block bench once at every corner crossing and tabulate it.

Usage: crossings.py [OUT]   (default build/crossings)
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from kit_cards import KIT, SPICEINIT, header  # noqa: E402

MINUTES = 5

#------------------------------------------------------------
# Corners
#------------------------------------------------------------
# name, transistors, temperature, supply, resistors, MIM capacitors
CORNERS = [
    ("tt",         "tt", 27,  1.80, "nom",  "nom"),
    ("ss_cold",    "ss", -40, 1.62, "high", "low"),
    ("ff_hot",     "ff", 105, 1.98, "low",  "high"),
    ("ss_cold_hv", "ss", -40, 1.98, "high", "low"),
    ("ff_hot_lv",  "ff", 105, 1.62, "low",  "high"),
    ("tt_hh",      "tt", 27,  1.80, "high", "high"),
    ("tt_ll",      "tt", 27,  1.80, "low",  "low"),
    ("ss_lh",      "ss", -40, 1.62, "low",  "high"),
    ("ff_hl",      "ff", 105, 1.98, "high", "low"),
]
BASE = {"tt", "ss_cold", "ff_hot"}

#------------------------------------------------------------
# Benches and budgets
#------------------------------------------------------------
# bench, figure, unit, least, greatest, corners where the budget holds
TT_ONLY = {"tt", "tt_hh", "tt_ll"}
BUDGETS = [
    ("pump_switch", "pair_a",           "ohm", None,  500,   None),
    ("pump_switch", "pair_b",           "ohm", None,  500,   None),
    ("pump_switch", "s4_over_s2",       "",    None,  0.25,  None),
    ("pump_switch", "pair_a_vneg0",     "ohm", None,  None,  None),
    ("pump_switch", "pair_b_vneg0",     "ohm", None,  None,  None),
    ("pump_switch", "r_s1",             "ohm", None,  None,  None),
    ("pump_switch", "r_s2",             "ohm", None,  None,  None),
    ("pump_switch", "r_s3",             "ohm", None,  None,  None),
    ("pump_switch", "r_s4",             "ohm", None,  None,  None),
    ("drv_dead",    "dead_ns",          "ns",  3,     None,  None),
    ("drv_dead",    "dead_ns",          "ns",  10,    30,    TT_ONLY),
    ("drv_dead",    "dead_ns_vneg0",    "ns",  None,  None,  None),
    ("drv_dead",    "dead_ns_vneg1v6",  "ns",  None,  None,  None),
    ("ls_delay",    "delay_ns_vneg0",   "ns",  None,  8,     None),
    ("ls_delay",    "delay_ns_vneg1v6", "ns",  None,  None,  None),
    ("bulk_res",    "r_hold",           "ohm", None,  1000,  None),
    ("bulk_res",    "r_weak",           "ohm", 10e3,  20e3,  None),
    ("bulk_res",    "r_strong",         "ohm", None,  100,   None),
    ("mim_cap",     "cfly_pf",          "pF",  None,  None,  None),
    ("mim_cap",     "cout_pf",          "pF",  None,  None,  None),
    ("vneg_step",   "flips",            "",    None,  0,     None),
    ("vneg_step",   "margin_min",       "V",   None,  None,  None),
    ("vneg_step",   "excursion_mv",     "mV",  None,  None,  None),
    ("det_powerup", "deep_tail_na",     "nA",  None,  None,  None),
    ("det_powerup", "deep_bias_us",     "us",  None,  None,  None),
    ("det_powerup", "deep_valid_us",    "us",  None,  None,  None),
    ("det_powerup", "deep_false_us",    "us",  None,  None,  None),
    ("det_powerup", "det_bias_us",      "us",  None,  None,  None),
]
DECKS = {
    "pump_switch": "benches/blocks/pump_switch.sp",
    "drv_dead":    "benches/blocks/drv_dead.sp",
    "ls_delay":    "benches/blocks/ls_delay.sp",
    "bulk_res":    "benches/blocks/bulk_res.sp",
    "mim_cap":     "benches/blocks/mim_cap.sp",
    "vneg_step":   "benches/vneg_step.sp",
    "det_powerup": "benches/blocks/det_powerup.sp",
}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"^(error|Error)\b|cannot open|failed to|Too (few|many) parameters")


#------------------------------------------------------------
# Deck assembly
#------------------------------------------------------------
def expand(path, seen=None):
    """A project file with its project includes written out in place, each once."""
    seen = set() if seen is None else seen
    text = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if not match:
            text.append(line)
            continue
        target = (path.parent / match[1].strip("\"'")).resolve()
        if not target.is_file():
            raise FileNotFoundError(f"{path} includes {target}, which is missing (run make netlist models)")
        if target in seen:
            continue
        seen.add(target)
        if ROOT in target.parents:
            text.append(f"* from {target.relative_to(ROOT)}")
            text.extend(expand(target, seen).splitlines())
        else:
            text.append(f".include {target}")
    return "\n".join(text) + "\n"


#------------------------------------------------------------
# Runs
#------------------------------------------------------------
def run(bench, corner, out):
    name, process, temp, vdd, res, cap = corner
    folder = out / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = expand(ROOT / DECKS[bench])
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(process, temp, vdd, res, cap)}{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=MINUTES * 60)
        log = done.stdout + done.stderr
        status = done.returncode
    except subprocess.TimeoutExpired:
        log, status = f"error: no result within {MINUTES} minutes\n", -1
    (folder / "run.log").write_text(log)
    figures, errors = {}, []
    for line in log.splitlines():
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                errors.append(line)
        elif ERROR.search(line):
            errors.append(line.strip())
    if status:
        errors.append(f"ngspice exit status {status}")
    return figures, errors


def provenance():
    """Command, commit and simulator of this run, for the table."""
    def output(*command):
        try:
            return subprocess.run(command, cwd=ROOT, capture_output=True, text=True).stdout.strip()
        except OSError:
            return "unknown"
    commit = output("git", "describe", "--always", "--dirty") or "unknown"
    version = re.search(r"ngspice-\S+", output("ngspice", "-v")) or ["ngspice, version unknown"]
    command = " ".join(["python3", "scripts/crossings.py", *sys.argv[1:]])
    return (f"Made by `{command}` at commit {commit} with {version[0]}, one thread, seed 1, "
            f"schematic leaf netlists from build/xschem and the models of {KIT}.")


def judged(value, least, greatest):
    return (least is None or value >= least) and (greatest is None or value <= greatest)


def limits(least, greatest, unit):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g} {unit}".strip()
    if greatest is not None:
        return f"<= {greatest:g} {unit}".strip()
    if least is not None:
        return f">= {least:g} {unit}".strip()
    return ""


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/crossings"
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for bench in DECKS:
        for corner in CORNERS:
            figures, errors = run(bench, corner, out)
            results[bench, corner[0]] = figures, errors
            shown = ", ".join(f"{key}={value:.4g}" for key, value in figures.items())
            print(f"{bench} {corner[0]}: {shown or 'no figures'}" + "".join(f"\n  {one}" for one in errors[:3]),
                  flush=True)

    #------------------------------------------------------------
    # Table
    #------------------------------------------------------------
    names = [corner[0] for corner in CORNERS]
    lines = ["# Block benches at the corner crossings", "", provenance(), "",
             "Corners: " + "; ".join(f"{n} = {p}, {t} C, {v} V, res {r}, cap {c}"
                                      for n, p, t, v, r, c in CORNERS) + ".", "",
             "A value marked * misses its budget there, and - means no figure.", "",
             "| Bench | Figure | Budget | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    misses, failures = [], []
    for bench, figure, unit, least, greatest, where in BUDGETS:
        cells = []
        for name in names:
            figures, errors = results[bench, name]
            if figure not in figures:
                cells.append("-")
                continue
            value = figures[figure]
            applies = where is None or name in where
            bad = applies and not judged(value, least, greatest)
            cells.append(f"{value:.4g}" + ("*" if bad else ""))
            if bad:
                misses.append(f"{bench}.{figure} = {value:.4g} {unit} at {name} (budget {limits(least, greatest, unit)})")
        budget = limits(least, greatest, unit)
        if where is not None and budget:
            budget += " (tt only)"
        lines.append(f"| {bench} | {figure} | {budget} | " + " | ".join(cells) + " |")
    for (bench, name), (figures, errors) in results.items():
        wanted = {figure for one, figure, *_ in BUDGETS if one == bench}
        if errors or not wanted <= figures.keys():
            failures.append(f"{bench} at {name}: " + ("; ".join(errors[:2]) or
                            "missing " + ", ".join(sorted(wanted - figures.keys()))))
    lines += ["", "## Misses", ""] + ([f"- {one}" for one in misses] or ["None."])
    lines += ["", "## Failed runs", ""] + ([f"- {one}" for one in failures] or ["None."])
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print(f"table: {out / 'table.md'}; {len(misses)} misses, {len(failures)} failed runs")
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())
