#------------------------------------------------------------
# burst.py   Equations of the pump in burst mode
#------------------------------------------------------------
"""Burst mode, worked clock period by clock period.

The output is followed as its magnitude m = -VOUT. Rising edges of CLK
come at whole periods and falling edges half a period later. pump_en is
the level of DET at each falling edge, and with pump_en high the next
rising edge starts a phase B, which lands its charge on Ct a dead time
after the edge. Between phase B steps m falls at the parked slope
(I_load + I_div + I_leak) / Ct.
"""
from scipy.optimize import brentq

STEADY = 8
WARM_UP = 4
MAX_BURST = 4000
MAX_TIME = 0.5


class BurstError(ValueError):
    """A burst period that cannot form, or parameters that forbid one."""


#------------------------------------------------------------
# One output, period by period
#------------------------------------------------------------
class Output:
    """Magnitude of VOUT and the detector's state between phase B steps."""

    def __init__(self, m, slope, start, delay_start):
        self.m = m
        self.slope = slope
        self.start = start
        self.delay_start = delay_start
        self.det = False
        self.pending = None

    def advance(self, begin, end):
        """Fall from begin to end, DET edges applied as they come due."""
        time = begin
        while True:
            if self.pending is not None and self.pending <= end:
                due = max(self.pending, time)
                self.m -= self.slope * (due - time)
                time = due
                self.det = not self.det
                self.pending = None
                continue
            if not self.det and self.pending is None:
                crossing = time + max(0.0, self.m - self.start) / self.slope
                if crossing <= end:
                    self.pending = crossing + self.delay_start
                    continue
            break
        self.m -= self.slope * (end - time)


def run(clock, stop, start, delay_stop, delay_start, ct, current, charge, cycle_supply,
        dead=0.0, periods=WARM_UP + STEADY):
    """Bursts from a start parked at the restart threshold on a rising edge.

    stop and start are the thresholds as magnitudes of VOUT, current the
    drain on Ct. charge(m) is the charge that one phase B lands on Ct from
    a magnitude m before it, and cycle_supply(m) what that cycle draws
    from VDD beyond the parked current. Returns each burst's first phase
    B, cycle count, supply charge, magnitude before its first step and
    deepest magnitude, with the magnitude before the first step of the
    burst that follows the last; or the settled cycle when the pump never
    stops.

    The stop threshold is compared with the output's mean over the cycle
    after a step, half a period's drain short of the step. A comparator
    slower than the ripple sees that mean, so the pump runs on every clock
    from the boundary load up.
    """
    if not stop > start:
        raise BurstError(f"the stop threshold {stop:g} V is not beyond the start one {start:g} V")
    if not current > 0:
        raise BurstError("a parked output with no drain never restarts")
    period = 1.0 / clock
    if not 0 <= dead < period / 2:
        raise BurstError(f"the dead time {dead:g} s does not fit half a period")
    out = Output(start, current / ct, start, delay_start)
    half_drain = out.slope * period / 2
    out.pending = delay_start
    bursts = []
    enable = previous = False
    for cycle in range(int(MAX_TIME * clock)):
        time = cycle * period
        out.advance(time, time + dead)

        # phase B
        if enable:
            if not previous:
                if len(bursts) == periods:
                    return {"continuous": False, "bursts": bursts, "end": time, "low": out.m}
                bursts.append({"start": time, "cycles": 0, "charge": 0.0, "low": out.m,
                               "high": out.m})
            burst = bursts[-1]
            if burst["cycles"] >= MAX_BURST:
                return {"continuous": True, "m": out.m, "charge": cycle_supply(out.m)}
            burst["charge"] += cycle_supply(out.m)
            out.m += charge(out.m) / ct
            burst["cycles"] += 1
            burst["high"] = max(burst["high"], out.m)
            if out.det and out.pending is None and out.m - half_drain >= stop:
                out.pending = time + dead + delay_stop
        previous = enable

        # pump_en from DET at the falling edge
        out.advance(time + dead, time + period / 2)
        enable = out.det
        out.advance(time + period / 2, time + period)
    raise BurstError(f"no burst period within {MAX_TIME:g} s")


#------------------------------------------------------------
# Figures over the settled periods
#------------------------------------------------------------
def figures(result, clock, parked_supply):
    """Mean period, cycles and supply, largest ripple, shallowest output."""
    if result["continuous"]:
        return {"mode": "continuous", "period": 1.0 / clock, "cycles": None,
                "supply": result["charge"] * clock + parked_supply,
                "shallowest": result["m"], "deepest": result["m"], "ripple": 0.0}
    bursts = result["bursts"]
    ends = [burst["start"] for burst in bursts[1:]] + [result["end"]]
    lows = [burst["low"] for burst in bursts[1:]] + [result["low"]]
    steady = list(zip(bursts, ends, lows))[-STEADY:]
    span = steady[-1][1] - steady[0][0]["start"]
    return {
        "mode": "burst",
        "period": span / len(steady),
        "cycles": sum(burst["cycles"] for burst, _, _ in steady) / len(steady),
        "supply": sum(burst["charge"] for burst, _, _ in steady) / span + parked_supply,
        "shallowest": min(low for _, _, low in steady),
        "deepest": max(burst["high"] for burst, _, _ in steady),
        "ripple": max(burst["high"] - low for burst, _, low in steady),
    }


#------------------------------------------------------------
# Burst mode at one corner
#------------------------------------------------------------
class Burst:
    """The continuous model at one corner with its detector and park.

    detector holds the thresholds as ratios of VDD, the delay from each
    crossing to its DET edge, the detector's supply and divider currents.
    parked holds the supply current of the logic and drivers with pump_en
    low and the leakage into VOUT and VNEG at the middle of the band.
    """

    def __init__(self, pump, detector, parked):
        self.pump = pump
        self.vdd = pump.vdd0
        self.clock = pump.f0
        self.stop = detector["stop_ratio"] * self.vdd
        self.start = detector["start_ratio"] * self.vdd
        self.delay_stop = detector["delay_stop"]
        self.delay_start = detector["delay_start"]
        self.i_div = detector["divider"]
        self.i_leak = parked["leak"]
        self.i_parked = parked["supply"] + detector["supply"]

        self.i_boundary = self.boundary()
        self.v_nl = self.phase_end(0.0)
        self.r_out = (self.v_nl - self.phase_end(self.i_boundary)) / self.i_boundary

        # Ct, dead time and overhead at the middle of the band
        middle = (self.stop + self.start) / 2
        t_a, t_b = pump.conduction(self.vdd, middle, self.clock)
        self.dead = (1.0 / self.clock - t_a - t_b) / 2
        self.ct = pump.cout + float(pump.cwell(self.vdd + middle))
        self.i_static = pump.at(pump.leak_vdd, self.vdd, middle)
        running = (pump.vneg_current(self.vdd, middle, self.clock)
                   + pump.vdd_current(self.vdd, middle, self.clock))
        self.q_o = (running - self.i_static) / self.clock + pump.cbp * self.vdd

    def phase_end(self, i_load):
        """Magnitude of VOUT at the end of phase B in the continuous model."""
        point = self.pump.operating_point(i_load=i_load)
        w_end = self.vdd - point["r_pump"] * (i_load + point["i_vneg"])
        return w_end - i_load * point["r_bulk"]

    def boundary(self):
        """Load at which the continuous output reaches the stop threshold."""
        def gap(i_load):
            return -self.pump.operating_point(i_load=i_load)["vout"] - self.stop

        if not gap(0.0) > 0:
            raise BurstError("the no-load output never reaches the stop threshold "
                             f"{self.stop:.4g} V")
        high = 1e-6
        while gap(high) > 0:
            high *= 2
            if high > 1e-3:
                raise BurstError("no load up to 1 mA brings the output to the stop threshold")
        return brentq(gap, 0.0, high, xtol=1e-10)

    def step(self, m):
        """Phase B from a magnitude m: the charge on Ct and the one the load gets.

        The continuous model gives (V_nl - |VOUT|) / (R_out f) at the output
        that the phase leaves, so that charge is solved for with the drain's
        share of the cycle landing on Ct as well.
        """
        conductance = 1.0 / (self.r_out * self.clock)
        drain = (self.i_div + self.i_leak) / self.clock
        rise = (conductance * (self.v_nl - m) + drain) / (self.ct + conductance)
        return self.ct * rise, conductance * (self.v_nl - m - rise)

    def at(self, i_load):
        result = run(self.clock, self.stop, self.start, self.delay_stop, self.delay_start,
                     self.ct, i_load + self.i_div + self.i_leak,
                     lambda m: self.step(m)[0],
                     lambda m: self.step(m)[1] + self.q_o, self.dead)
        point = figures(result, self.clock, self.i_parked)
        if point["mode"] == "continuous":
            continuous = self.pump.operating_point(i_load=i_load)
            point["shallowest"] = point["deepest"] = -continuous["vout"]
            point["ripple"] = continuous["ripple"]
            point["supply"] = i_load + continuous["iq"] + self.i_parked - self.i_static
        point["iload"] = i_load
        point["ratio"] = point["shallowest"] / self.vdd
        return point

    def sweep(self, loads):
        return [self.at(float(i_load)) for i_load in loads]

    def parameters(self):
        return {"stop": self.stop, "start": self.start, "delay_stop": self.delay_stop,
                "delay_start": self.delay_start, "i_div": self.i_div, "i_leak": self.i_leak,
                "i_parked": self.i_parked, "i_static": self.i_static, "v_nl": self.v_nl,
                "r_out": self.r_out, "ct": self.ct, "dead": self.dead, "q_o": self.q_o,
                "i_boundary": self.i_boundary, "clock": self.clock}
