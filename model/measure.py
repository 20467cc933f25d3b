#------------------------------------------------------------
# measure.py   Simulator output readers and waveform figures
#------------------------------------------------------------
"""Read ngspice output and reduce waveforms to figures.

Every reader raises MeasureError on a missing, empty or garbled input, so
that a figure that cannot be read is never taken as zero.
"""
import csv
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot be read, or a figure that cannot be taken."""


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice messages that void a run, though it may still exit with 0
FAILURE_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
]


#------------------------------------------------------------
# Logs and printed figures
#------------------------------------------------------------
def log_failures(text):
    """Lines of an ngspice log that report a failed run."""
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def parse_figures(text):
    """Every "name = value" line, as floats. A value that is no number raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    return figures


def require(figures, names):
    """The named figures, in order. A missing one raises."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


#------------------------------------------------------------
# wrdata tables
#------------------------------------------------------------
def read_wrdata(path):
    """A table written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, the scale (time or frequency)
    included under its own name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"table {path} has no data")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"table {path} repeats a column name")
    try:
        float(names[0])
        raise MeasureError(f"table {path} has no header of vector names")
    except ValueError:
        pass
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"table {path} line {number}: {len(fields)} fields, "
                               f"{len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"table {path} line {number} is garbled") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"table {path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """One column of a table, with a clear error when it is absent."""
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def read_waveform(path, names, points=100):
    """Named columns of a wrdata table that holds a whole waveform."""
    table = read_wrdata(path)
    wave = {name: column(table, name) for name in names}
    if len(wave[names[0]]) < points:
        raise MeasureError(f"table {path} holds fewer than {points} points")
    return wave


#------------------------------------------------------------
# signoff values
#------------------------------------------------------------
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


def _where(where, path, line):
    """Corner, parameters and mismatch sample of a where field."""
    words = where.replace(",", " ").split()
    params, sample = {}, None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise MeasureError(f"{path} line {line}: sample without its number")
            sample = int(number)
        elif "=" in word:
            name, text = word.split("=", 1)
            params[name] = spice_number(text)
        else:
            raise MeasureError(f"{path} line {line}: {word!r} in where is not understood")
    return words[0], params, sample


def read_values(path):
    """signoff's values.csv, one dict a line, with the value as a float.

    Each record also carries what where names: its corner (the first word,
    as in "ss_cold vdd=1.62" or "tt sample 3"), its parameters as numbers
    and its mismatch sample, or None.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no values table {path}")
    records = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        try:
            names = reader.fieldnames or []
            missing = [name for name in VALUE_COLUMNS if name not in names]
            if missing:
                raise MeasureError(f"{path} has no column " + ", ".join(missing))
            for record in reader:
                line = reader.line_num
                if None in record or None in record.values():
                    raise MeasureError(f"{path} line {line} does not hold the "
                                       f"{len(names)} fields of the header")
                if not record["row"] or not record["where"].split():
                    raise MeasureError(f"{path} line {line} has no row or no corner")
                try:
                    number = float(record["value"])
                except ValueError:
                    raise MeasureError(f"{path} line {line}: value {record['value']!r} "
                                       f"of {record['row']} is not a number") from None
                if not math.isfinite(number):
                    raise MeasureError(f"{path} line {line}: value of {record['row']} "
                                       "is not finite")
                corner, params, sample = _where(record["where"], path, line)
                records.append({"row": record["row"], "where": record["where"],
                                "corner": corner, "params": params, "sample": sample,
                                "value": number, "unit": record["unit"],
                                "netlist": record["netlist"]})
        except csv.Error as error:
            raise MeasureError(f"{path} cannot be read: {error}") from None
    if not records:
        raise MeasureError(f"{path} holds no values")
    return records


#------------------------------------------------------------
# Waveform figures
#------------------------------------------------------------
def window(time, values, start, stop):
    """Samples in [start, stop], with both ends interpolated in."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise and hold two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run "
                           f"({time[0]:g} to {time[-1]:g})")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def integral(time, values, start, stop):
    """Integral over [start, stop], trapezoidal."""
    t, v = window(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean(time, values, start, stop):
    """Time average over [start, stop]."""
    return integral(time, values, start, stop) / (stop - start)


def peak_to_peak(time, values, start, stop):
    """Highest minus lowest value over [start, stop]."""
    _, v = window(time, values, start, stop)
    return float(np.max(v) - np.min(v))


def ripple(time, values, period, periods=2):
    """Peak-to-peak over the last whole periods of a run."""
    stop = float(time[-1])
    return peak_to_peak(time, values, stop - periods * period, stop)


def crossings(time, values, level, edge):
    """Times at which values cross level, "rise" or "fall", interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    values = np.asarray(values, dtype=float)
    first, second = values[index], values[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, edge, after):
    """The first crossing after a given time. None found raises."""
    found = crossings(time, values, level, edge)
    found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"no {edge} through {level:g} after {after:g}")
    return float(found[0])


def on_time(time, conditions, start, stop, step):
    """Time in [start, stop] during which every condition holds at once.

    Each condition is (values, level, sense), sense "above" or "below".
    The signals are resampled every step, which bounds the error.
    """
    if step <= 0 or step >= stop - start:
        raise MeasureError("the step must be positive and shorter than the window")
    grid = np.arange(start, stop, step) + step / 2
    window(time, time, start, stop)
    holds = np.ones(len(grid), dtype=bool)
    for values, level, sense in conditions:
        if sense not in ("above", "below"):
            raise MeasureError(f"sense must be above or below, not {sense!r}")
        sampled = np.interp(grid, time, values)
        holds &= sampled > level if sense == "above" else sampled < level
    return float(np.count_nonzero(holds) * step)


def efficiency(pout, vdd, iin):
    """Pout over the supply's power, in percent. The supply current is positive in."""
    if vdd <= 0 or iin <= 0:
        raise MeasureError("supply voltage and current must be positive")
    return 100.0 * pout / (vdd * iin)


#------------------------------------------------------------
# Worst of several
#------------------------------------------------------------
def worst(values, side):
    """The key and value of the worst entry: side "max" picks the highest."""
    if side not in ("max", "min"):
        raise MeasureError(f"side must be max or min, not {side!r}")
    if not values:
        raise MeasureError("nothing to pick the worst of")
    pick = max if side == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


#------------------------------------------------------------
# SPICE numbers
#------------------------------------------------------------
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                          re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix, such as 2n or 1.5meg."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value, suffix = match.groups()
    return float(value) * SCALE[suffix.lower()] if suffix else float(value)
