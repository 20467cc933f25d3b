#------------------------------------------------------------
# blocks.py   Model parameters from the block runs
#------------------------------------------------------------
"""Reduce the tables of the block decks to the model's parameters."""
import numpy as np

from model.measure import (MeasureError, column, crossings, integral, mean, on_time,
                           read_wrdata, require)
from model.netlists import BULK_TEST, QUIET, RAMP, STATIC_STOP, SWITCH_TEST

# Supply grid: the specification's range and its middle. VNEG grid: the
# magnitudes W that the sweeps reach, from a starved pump to no load.
GRID_VDD = (1.62, 1.80, 1.98)
GRID_W = (0.6, 1.1, 1.6, 2.1)
WELL_BIAS = tuple(np.round(np.arange(0.5, 4.51, 0.25), 3))

SETTLED = STATIC_STOP * 2 / 3
STEP = 20e-12


def grid_points():
    return [(vdd, -w) for vdd in GRID_VDD for w in GRID_W]


#------------------------------------------------------------
# Static deck
#------------------------------------------------------------
def settled(table, name):
    time = column(table, "time")
    return mean(time, column(table, name), SETTLED, STATIC_STOP)


def check_phase(table, copy, vdd, vneg, phase):
    """Both switches of the phase on and both of the other off."""
    mid = (vdd + vneg) / 2
    g1n, g2, g3, g4 = (settled(table, f"v(x_{copy}.xcore.{gate})")
                       for gate in ("g1n", "g2", "g3", "g4"))
    on_a = g1n < vdd / 2 and g3 > mid and g2 < vdd / 2 and g4 < mid
    on_b = g1n > vdd / 2 and g3 < mid and g2 > vdd / 2 and g4 > mid
    if not (on_a if phase == "a" else on_b):
        raise MeasureError(f"copy {copy} at {vdd:g} V and VNEG {vneg:g} V is not in phase "
                           f"{phase.upper()}: g1n {g1n:.3g}, g2 {g2:.3g}, g3 {g3:.3g}, g4 {g4:.3g}")


def switches(table, vdd, vneg):
    """On-resistance of S1 to S4 and of the bulk switch in RUN."""
    check_phase(table, "sa", vdd, vneg, "a")
    check_phase(table, "sb", vdd, vneg, "b")
    r1 = (settled(table, "v(vd_sa)") - settled(table, "v(cfp_sa)")) / SWITCH_TEST
    r3 = settled(table, "v(cfm_sa)") / SWITCH_TEST
    r2 = settled(table, "v(cfp_sb)") / SWITCH_TEST
    r4 = (settled(table, "v(vn_sb)") - settled(table, "v(cfm_sb)")) / SWITCH_TEST
    bulk = [(settled(table, f"v(vo_{copy})") - settled(table, f"v(vn_{copy})")) / BULK_TEST
            for copy in ("sa", "sb")]
    values = {"r_s1": r1, "r_s2": r2, "r_s3": r3, "r_s4": r4, "r_bulk": float(np.mean(bulk))}
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"{name} is {value:.4g} ohm at {vdd:g} V and VNEG {vneg:g} V")
    return values


def leakage(table):
    """Static current into VNEG and out of VDD, both phases averaged."""
    into_vneg = np.mean([settled(table, f"i(vneg_{copy})") for copy in ("la", "lb")])
    out_of_vdd = -np.mean([settled(table, f"i(vsup_{copy})") for copy in ("la", "lb")])
    return {"leak_vneg": float(into_vneg), "leak_vdd": float(out_of_vdd)}


def cfm_parasitic(table, vdd, vneg):
    """Charge that CFM gives up on its way from 0 V to VNEG, over the step."""
    mid = (vdd + vneg) / 2
    for gate in ("g3", "g4"):
        level = settled(table, f"v(xcore_c.{gate})")
        if level > mid:
            raise MeasureError(f"{gate} is {level:.3g} V while S3 and S4 should be off")
    time = column(table, "time")
    charge = integral(time, column(table, "i(vcfm_c)"), RAMP[0] / 2, SETTLED)
    value = -charge / vneg
    if not value > 0:
        raise MeasureError(f"the CFM parasitic reads {value:.4g} F")
    return value


#------------------------------------------------------------
# Clocked deck
#------------------------------------------------------------
def clocked(table, vdd, vneg, conditions):
    """Mean currents over the last period and each phase's conduction time.

    A switch counts as on while its gate is past the middle of its
    driver's swing, 0 to VDD for S1 and S2 and VNEG to VDD for S3 and S4.
    """
    period = conditions["period"]
    time = column(table, "time")
    stop = float(time[-1])
    start = stop - period
    gate = {name: column(table, f"v(x_k.xcore.{name})") for name in ("g1n", "g2", "g3", "g4")}
    half, mid = vdd / 2, (vdd + vneg) / 2
    t_a = on_time(time, [(gate["g1n"], half, "below"), (gate["g3"], mid, "above")],
                  start, stop, STEP)
    t_b = on_time(time, [(gate["g2"], half, "above"), (gate["g4"], mid, "above")],
                  start, stop, STEP)
    if t_a <= 0 or t_b <= 0:
        raise MeasureError(f"a phase never conducts at {vdd:g} V and VNEG {vneg:g} V")
    return {
        "i_vneg_clocked": mean(time, column(table, "i(vneg_k)"), start, stop),
        "i_vdd_clocked": -mean(time, column(table, "i(vsup_k)"), start, stop),
        "t_a": t_a, "t_b": t_b, "dead": (period - t_a - t_b) / 2,
    }


#------------------------------------------------------------
# Capacitance deck
#------------------------------------------------------------
def capacitances(table):
    cfly = float(column(table, "c_fly")[0])
    cout = float(column(table, "c_out")[0])
    cbp = float(column(table, "c_fly_all")[0]) - cfly
    wells = [float(column(table, f"c_well{k}")[0]) for k in range(len(WELL_BIAS))]
    for name, value in (("cfly", cfly), ("cout", cout), ("cbp", cbp), *zip(WELL_BIAS, wells)):
        if not value > 0:
            raise MeasureError(f"capacitance {name} reads {value:.4g} F")
    return {"cfly": cfly, "cout": cout, "cbp": cbp,
            "well_bias": list(WELL_BIAS), "well_c": wells}


#------------------------------------------------------------
# All parameters
#------------------------------------------------------------
def parameters(static_tables, clocked_tables, capacitance_table, conditions, vdd, iload):
    """The model's parameters, grid quantities as [supply][W] arrays."""
    points = grid_points()
    if len(static_tables) != len(points) or len(clocked_tables) != len(points):
        raise MeasureError("one table per grid point is needed")
    shape = (len(GRID_VDD), len(GRID_W))
    grids = {}
    cm = []
    for index, (supply, vneg) in enumerate(points):
        static = read_wrdata(static_tables[index])
        row = {**switches(static, supply, vneg), **leakage(static),
               **clocked(read_wrdata(clocked_tables[index]), supply, vneg, conditions)}
        row["r_a"] = row["r_s1"] + row["r_s3"]
        row["r_b"] = row["r_s2"] + row["r_s4"]
        for name, value in row.items():
            grids.setdefault(name, np.zeros(shape))[np.unravel_index(index, shape)] = value
        if abs(supply - vdd) < 1e-6:
            cm.append(cfm_parasitic(static, supply, vneg))
    if not cm:
        raise MeasureError(f"the corner's supply {vdd:g} V is not on the grid")
    return {
        "vdd": vdd, "period": conditions["period"], "iload": iload,
        "grid_vdd": list(GRID_VDD), "grid_w": list(GRID_W),
        **{name: value.tolist() for name, value in grids.items()},
        "cm": float(np.mean(cm)),
        **capacitances(read_wrdata(capacitance_table)),
    }


#------------------------------------------------------------
# Detector and park
#------------------------------------------------------------
DETECTOR_FIGURES = ("stop_ratio", "start_ratio", "ramp_fall_us", "ramp_rise_us", "idd_na",
                    "divider_na")
PARKED_FIGURES = ("parked_na", "parked_first_na", "parked_last_na", "leak_na", "well_na",
                  "pump_en_max")


def detector(figures):
    """Thresholds, ramp delays and currents of wv_det from its bench's figures."""
    stop, start, fall, rise, supply, divider = require(figures, DETECTOR_FIGURES)
    if not 0 < start < stop < 1:
        raise MeasureError(f"detector thresholds out of order: stop {stop:.5g}, "
                           f"start {start:.5g} of VDD")
    for name, value in (("stop delay on a ramp", fall), ("restart delay on a ramp", rise),
                        ("supply current", supply), ("divider current", divider)):
        if not value > 0:
            raise MeasureError(f"detector {name} reads {value:.4g}")
    return {"stop_ratio": stop, "start_ratio": start, "ramp_fall": fall * 1e-6,
            "ramp_rise": rise * 1e-6, "supply": supply * 1e-9, "divider": divider * 1e-9}


def det_edge(time, vout, det, half, step):
    """VOUT's crossing of the record's threshold and DET's edge after it."""
    edge, begin, end = step["edge"], step["from"], step["to"]
    label = (f"the {step['overdrive'] * 1e3:g} mV step to DET's {edge}" if "overdrive" in step
             else f"the {step['slope'] * 1e-3:g} mV/us ramp to DET's {edge}")
    level = float(np.interp(begin, time, det))
    if (level < half) if edge == "fall" else (level > half):
        raise MeasureError(f"DET is already past its edge before {label}")
    crossed = crossings(time, vout, step["threshold"], edge)
    crossed = crossed[(crossed >= begin) & (crossed <= end)]
    if len(crossed) == 0:
        raise MeasureError(f"VOUT does not cross the threshold in {label}")
    edges = crossings(time, det, half, edge)
    edges = edges[(edges > crossed[0]) & (edges <= end)]
    if len(edges) == 0:
        raise MeasureError(f"no DET edge within {(end - begin) * 1e6:.3g} us of {label}")
    if edges[0] > step["after"][0] - QUIET:
        raise MeasureError(f"DET's edge in {label} leaves no settled current after it")
    return float(crossed[0]), float(edges[0]), label


def detector_delays(table, steps):
    """Delay from each step's VOUT crossing to its DET edge, by edge and overdrive.

    DET must be in the state that the step ends before it, and its edge
    must come within the step's hold. Ramps are left to edge_charges.
    """
    time = column(table, "time")
    vout = column(table, "v(vout)")
    det = column(table, "v(det)")
    half = float(np.mean(column(table, "v(vdd)"))) / 2
    delays = {"fall": [], "rise": []}
    for step in steps:
        if "overdrive" not in step:
            continue
        crossed, edge, _ = det_edge(time, vout, det, half, step)
        delays[step["edge"]].append((step["overdrive"], edge - crossed))
    return {edge: sorted(pairs) for edge, pairs in delays.items()}


def edge_charges(table, steps):
    """Supply charge of wv_det at each DET edge, beyond its static current.

    The static current is the mean over the record's window before the
    edge up to the edge, and the mean over its window after the edge from
    there on. Steps give the charge against overdrive for each edge, and
    the ramp its charge and delay.
    """
    time = column(table, "time")
    vout = column(table, "v(vout)")
    det = column(table, "v(det)")
    current = -column(table, "i(vsup)")
    half = float(np.mean(column(table, "v(vdd)"))) / 2
    charges = {"fall": [], "rise": [], "ramp": None}
    for step in steps:
        crossed, edge, label = det_edge(time, vout, det, half, step)
        before = mean(time, current, *step["before"])
        after = mean(time, current, *step["after"])
        if edge <= step["charge_from"]:
            raise MeasureError(f"DET's edge in {label} comes before its charge is taken")
        charge = (integral(time, current - before, step["charge_from"], edge)
                  + integral(time, current - after, edge, step["after"][0]))
        if "overdrive" in step:
            charges[step["edge"]].append((step["overdrive"], charge))
        else:
            charges["ramp"] = {"slope": step["slope"], "delay": edge - crossed,
                               "charge": charge}
    if charges["ramp"] is None:
        raise MeasureError("the delay run holds no ramp through the restart threshold")
    return {**charges, "fall": sorted(charges["fall"]), "rise": sorted(charges["rise"])}


def parked(figures):
    """Supply current and leakage of the parked logic, drivers and core."""
    supply, first, last, leak, well, enable = require(figures, PARKED_FIGURES)
    if enable > 0.5:
        raise MeasureError(f"pump_en rose to {enable:.3g} VDD in the parked run")
    if abs(first - last) > 0.05 * abs(last) + 2.0:
        raise MeasureError(f"parked supply current not settled: {first:.4g} nA, then "
                           f"{last:.4g} nA")
    if not supply > 0:
        raise MeasureError(f"parked supply current reads {supply:.4g} nA")
    return {"supply": supply * 1e-9, "leak": leak * 1e-9, "well": well * 1e-9}
