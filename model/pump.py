#------------------------------------------------------------
# pump.py   Equations of the 1:-1 charge-pump inverter
#------------------------------------------------------------
"""Behavioural model of Wilvane's charge pump and bulk switch.

Symbols follow the schematic. Cfly is charged to VDD through S1 and S3 in
phase A (conduction time tA, pair resistance RA) and laid across Ct
through S2 and S4 in phase B (tB, RB). W is the magnitude of VNEG, and
the bulk switch joins VNEG to VOUT through Rbulk.
"""
import math

import numpy as np
from scipy.interpolate import RegularGridInterpolator, interp1d
from scipy.optimize import brentq


#------------------------------------------------------------
# Output resistance
#------------------------------------------------------------
def coth(x):
    return 1.0 / math.tanh(x)


def slow_limit(cfly, f):
    """Slow-switching limit: every phase settles, 1 / (f Cfly)."""
    return 1.0 / (f * cfly)


def fast_limit(f, r_a, t_a, r_b, t_b):
    """Fast-switching limit: constant current in each phase."""
    return r_a / (f * t_a) + r_b / (f * t_b)


def pump_resistance(cfly, f, r_a, t_a, r_b, t_b):
    """Output resistance of the two-phase inverter, both limits joined.

    Each phase moves Cfly's voltage by (1 - exp(-t / RC)) of its distance
    to the phase's target, and the periodic solution gives
    R = (1 / f Cfly) (coth(tA / 2 RA Cfly) + coth(tB / 2 RB Cfly)) / 2.
    Cout is taken as large against Cfly. The terms of a finite Ct follow
    below and hold in the slow limit, where this pump runs at its bench
    clock (each phase lasts 9 to 15 time constants).
    """
    tau_a = r_a * cfly
    tau_b = r_b * cfly
    return slow_limit(cfly, f) * 0.5 * (coth(t_a / (2 * tau_a)) + coth(t_b / (2 * tau_b)))


#------------------------------------------------------------
# Ripple
#------------------------------------------------------------
def ripple_steps(i_load, i_edge, f, t_b, ct, cfly):
    """The two slopes of VNEG over one period, as voltage steps.

    While Cfly is joined (tB), the load draws on Ct + Cfly. For the rest of
    the period it draws on Ct alone, and so does the charge that reaches
    VNEG at the phase edges from the negative driver, the shifters and CFM.
    """
    joined = i_load * t_b / (ct + cfly)
    alone = (i_load * (1.0 / f - t_b) + i_edge / f) / ct
    return joined, alone


def ripple(i_load, i_edge, f, t_b, ct, cfly, r_b=0.0):
    """Peak-to-peak ripple of W.

    The two steps add up to (q/2)(1/Ct + 1/(Ct + Cfly)), q = Iload / f,
    with tB = T/2 and no edge charge. With RB, the peak comes only once
    the transfer has settled to within the load's slope, so the load has
    already taken a slice a (1 + ln(jump / a)), a = Iload tau / (Ct + Cfly).
    """
    jump = sum(ripple_steps(i_load, i_edge, f, t_b, ct, cfly))
    tau = r_b * cfly * ct / (cfly + ct)
    settling = i_load * tau / (ct + cfly)
    if settling <= 0:
        return jump
    if settling >= jump:
        return 0.0
    return jump - settling * (1 + math.log(jump / settling))


def mean_offset(joined, alone, f, t_b):
    """Mean of W over the period less its value at the end of phase B."""
    period = 1.0 / f
    return (t_b * joined / 2 - (period - t_b) * alone / 2) / period


def transfer_offset(i_load, r_b, cfly, ct, jump, f):
    """Two effects of a finite Ct in phase B, which vanish as Ct grows.

    The load's share from Cfly flows through RB, so W ends the phase below
    Cfly's voltage by Iload RB Cfly / (Cfly + Ct). The jump of W at the
    start of the phase takes the time constant RB of Cfly in series with
    Ct, which costs the mean the jump times that time constant over T.
    """
    share = i_load * r_b * cfly / (cfly + ct)
    tau = r_b * cfly * ct / (cfly + ct)
    return -share - jump * tau * f


#------------------------------------------------------------
# Efficiency
#------------------------------------------------------------
def efficiency(vout, i_load, vdd, i_q):
    """Pout / (VDD (Iload + Iq)), in percent."""
    return 100.0 * (-vout * i_load) / (vdd * (i_load + i_q))


#------------------------------------------------------------
# Pump at one corner
#------------------------------------------------------------
class Pump:
    """The model at one corner, from the parameters of its block runs.

    Grid quantities were simulated at each supply of the grid and each
    VNEG, and are interpolated linearly between them. Outside the VNEG
    grid they are extrapolated from its last two points.
    """

    def __init__(self, parameters):
        p = parameters
        self.p = p
        self.vdd0 = p["vdd"]
        self.f0 = 1.0 / p["period"]
        self.i_load0 = p["iload"]
        self.cfly = p["cfly"]
        self.cbp = p["cbp"]
        self.cout = p["cout"]
        # CFM's parasitic is taken at the corner's own supply and held
        # across the supply sweep
        self.cm = p["cm"]
        axes = (np.array(p["grid_vdd"]), np.array(p["grid_w"]))

        def table(name):
            return RegularGridInterpolator(axes, np.array(p[name]), bounds_error=False,
                                           fill_value=None)

        self.r_a = table("r_a")
        self.r_b = table("r_b")
        self.r_bulk = table("r_bulk")
        self.leak_vneg = table("leak_vneg")
        self.leak_vdd = table("leak_vdd")
        self.vneg_clocked = table("i_vneg_clocked")
        self.vdd_clocked = table("i_vdd_clocked")
        self.t_a0 = table("t_a")
        self.t_b0 = table("t_b")
        self.cwell = interp1d(p["well_bias"], p["well_c"], fill_value="extrapolate")

    def at(self, interpolator, vdd, w):
        return float(interpolator([[vdd, w]])[0])

    # The dead time is held at its bench-clock value, in seconds, when the
    # clock moves. Only the conduction time per phase changes with f.
    def conduction(self, vdd, w, f):
        t_a = self.at(self.t_a0, vdd, w) - 0.5 / self.f0 + 0.5 / f
        t_b = self.at(self.t_b0, vdd, w) - 0.5 / self.f0 + 0.5 / f
        if t_a <= 0 or t_b <= 0:
            raise ValueError(f"no conduction time left at {f:g} Hz")
        return t_a, t_b

    # Leakage holds with the clock, and the charge per cycle scales with it.
    # That charge is the negative driver's and the shifters' plus CFM's,
    # whose parasitic swings between GND and VNEG. CFM's part alone gives
    # the division VDD Cfly / (Cfly + Cm) in the slow limit.
    def vneg_current(self, vdd, w, f):
        leak = self.at(self.leak_vneg, vdd, w)
        return leak + (self.at(self.vneg_clocked, vdd, w) - leak) * f / self.f0

    def vdd_current(self, vdd, w, f):
        leak = self.at(self.leak_vdd, vdd, w)
        return leak + (self.at(self.vdd_clocked, vdd, w) - leak) * f / self.f0

    def resistances(self, vdd, w, f):
        t_a, t_b = self.conduction(vdd, w, f)
        r_a = self.at(self.r_a, vdd, w)
        r_b = self.at(self.r_b, vdd, w)
        return r_a, t_a, r_b, t_b

    def operating_point(self, i_load=None, vdd=None, f=None):
        """Mean VOUT, output resistance, ripple and efficiency."""
        i_load = self.i_load0 if i_load is None else i_load
        vdd = self.vdd0 if vdd is None else vdd
        f = self.f0 if f is None else f

        def balance(w):
            r_a, t_a, r_b, t_b = self.resistances(vdd, w, f)
            i_vneg = self.vneg_current(vdd, w, f)
            ct = self.cout + float(self.cwell(vdd + w))
            w_end = vdd - pump_resistance(self.cfly, f, r_a, t_a, r_b, t_b) * (i_load + i_vneg)
            joined, alone = ripple_steps(i_load, i_vneg, f, t_b, ct, self.cfly)
            return (w_end + mean_offset(joined, alone, f, t_b)
                    + transfer_offset(i_load, r_b, self.cfly, ct, joined + alone, f) - w)

        low, high = 1e-3, vdd
        if balance(low) <= 0:
            raise ValueError(f"the pump cannot hold {i_load:g} A at {vdd:g} V and {f:g} Hz")
        w = brentq(balance, low, high, xtol=1e-7)

        r_a, t_a, r_b, t_b = self.resistances(vdd, w, f)
        i_vneg = self.vneg_current(vdd, w, f)
        ct = self.cout + float(self.cwell(vdd + w))
        r_pump = pump_resistance(self.cfly, f, r_a, t_a, r_b, t_b)
        r_bulk = self.at(self.r_bulk, vdd, w)
        vout = -w + i_load * r_bulk
        i_q = i_vneg + self.vdd_current(vdd, w, f) + self.cbp * vdd * f
        return {
            "iload": i_load, "vdd": vdd, "f": f,
            "vout": vout, "vneg": -w,
            "rout": r_pump + r_bulk, "r_pump": r_pump, "r_bulk": r_bulk,
            "r_slow": slow_limit(self.cfly, f), "r_fast": fast_limit(f, r_a, t_a, r_b, t_b),
            "r_a": r_a, "r_b": r_b, "t_a": t_a, "t_b": t_b,
            "settling_a": t_a / (r_a * self.cfly), "settling_b": t_b / (r_b * self.cfly),
            "ct": ct, "ripple": ripple(i_load, i_vneg, f, t_b, ct, self.cfly, r_b),
            "i_vneg": i_vneg, "i_leak": self.at(self.leak_vneg, vdd, w),
            "i_cfm": self.cm * w * f, "iq": i_q,
            "division": vdd * self.cfly / (self.cfly + self.cm),
            "eff": efficiency(vout, i_load, vdd, i_q),
        }

    def sweep(self, name, values, **fixed):
        """Operating points over one variable: iload, vdd or f."""
        points = []
        for value in values:
            point = self.operating_point(**{**fixed, name: float(value)})
            points.append(point)
        return points
