#------------------------------------------------------------
# burst.py   Equations of the pump in burst mode
#------------------------------------------------------------
"""Burst mode, worked clock period by clock period.

The output is followed as its magnitude m = -VOUT. Rising edges of CLK
come at whole periods from the first and falling edges half a period
later. Parked, m falls at (I_load + I_div + I_leak) / Ct. pump_en is the
level of DET at each falling edge, and with pump_en high the next rising
edge starts a phase B, which lands its charge on Ct a dead time after the
edge. Each DET edge draws a charge of its own from VDD, beyond the
detector's static current, which is booked to the burst in progress.

DET's comparator moves toward its next edge at 1 / delay(overdrive),
with the delay that a step of VOUT to that overdrive gives, and back at
the same rate while the output is on the near side of its threshold. A
step held at one overdrive thus gives that step's delay, and an output
that creeps past a threshold or is stepped twice gets the sum of its
parts.
"""
import bisect

import numpy as np
from scipy.optimize import brentq

STEADY = 8
WARM_UP = 4
MAX_BURST = 4000
MAX_TIME = 0.5
TIME_STEP = 10e-9


class BurstError(ValueError):
    """A burst period that cannot form, or parameters that forbid one."""


#------------------------------------------------------------
# Comparator delay against overdrive
#------------------------------------------------------------
class Delay:
    """Delay from a threshold crossing to DET's edge, against the overdrive.

    pairs holds (overdrive, delay) from steps of VOUT, overdrive in volts
    of VOUT. The rate 1 / delay is interpolated linearly in the overdrive
    and falls to zero at none, as a comparator's slewing current does. It
    is held beyond the largest overdrive measured.
    """

    def __init__(self, pairs):
        pairs = sorted(pairs)
        if not pairs:
            raise BurstError("a delay needs at least one step")
        if any(delay <= 0 for _, delay in pairs) or pairs[0][0] < 0:
            raise BurstError(f"delays must be positive at overdrives from 0 V: {pairs}")
        if len({overdrive for overdrive, _ in pairs}) != len(pairs):
            raise BurstError(f"an overdrive is given twice: {pairs}")
        self.pairs = pairs
        self.overdrive = [overdrive for overdrive, _ in pairs]
        self.rate = [1.0 / delay for _, delay in pairs]
        if self.overdrive[0] > 0:
            self.overdrive.insert(0, 0.0)
            self.rate.insert(0, 0.0)

    @classmethod
    def constant(cls, delay):
        """One delay at every overdrive."""
        return cls([(0.0, delay)])

    def speed(self, overdrive):
        """Progress toward the edge per second, negative on the near side."""
        size = abs(overdrive)
        if size >= self.overdrive[-1]:
            rate = self.rate[-1]
        else:
            k = bisect.bisect_right(self.overdrive, size)
            low, high = self.overdrive[k - 1], self.overdrive[k]
            rate = self.rate[k - 1] + (self.rate[k] - self.rate[k - 1]) * (size - low) / (high - low)
        if overdrive > 0:
            return rate
        return -rate if overdrive < 0 else 0.0

    def at(self, overdrive):
        """Delay after a step to this overdrive."""
        return 1.0 / self.speed(overdrive)


def ramp_delay(delay, rate, longest=1e-3):
    """Delay after a crossing on a ramp of VOUT at rate, in V/s."""
    progress = time = 0.0
    while time < longest:
        gain = delay.speed(rate * (time + TIME_STEP / 2)) * TIME_STEP
        if progress + gain >= 1.0:
            return time + TIME_STEP * (1.0 - progress) / gain
        progress += gain
        time += TIME_STEP
    raise BurstError(f"no DET edge within {longest:g} s on a ramp of {rate:g} V/s")


#------------------------------------------------------------
# One output, period by period
#------------------------------------------------------------
class Output:
    """Magnitude of VOUT, DET and the comparator's progress between phase B steps.

    DET high means the output is shallower than the stop threshold was
    last seen, so the overdrive is m - stop while DET is high and
    start - m while it is low. stop_charge(overdrive) is the supply charge
    of DET's fall at the overdrive where it falls, and start_charge that of
    its rise. drawn sums them until the caller takes it.
    """

    def __init__(self, m, slope, stop, start, delay_stop, delay_start, det=False,
                 stop_charge=None, start_charge=0.0):
        self.m = m
        self.slope = slope
        self.stop = stop
        self.start = start
        self.delay_stop = delay_stop
        self.delay_start = delay_start
        self.det = det
        self.progress = 0.0
        self.stop_charge = stop_charge or (lambda overdrive: 0.0)
        self.start_charge = start_charge
        self.drawn = 0.0

    def take(self):
        """Edge charge drawn since the last call."""
        drawn, self.drawn = self.drawn, 0.0
        return drawn

    def overdrive(self):
        return self.m - self.stop if self.det else self.start - self.m

    def advance(self, begin, end):
        """Fall from begin to end at the parked slope, DET edges applied as they come."""
        time = begin
        while end - time > 1e-15:
            overdrive = self.overdrive()

            # idle comparator: jump to the crossing, if the output reaches it
            if self.progress == 0.0 and overdrive <= 0:
                if self.det:
                    break
                crossing = time - overdrive / self.slope
                if crossing >= end:
                    break
                self.m -= self.slope * (crossing - time)
                time = crossing
                overdrive = 0.0

            # the overdrive moves by the slope, up while DET is low
            step = min(TIME_STEP, end - time)
            moving = -self.slope if self.det else self.slope
            delay = self.delay_stop if self.det else self.delay_start
            gain = delay.speed(overdrive + moving * step / 2) * step
            if self.progress + gain >= 1.0:
                step *= (1.0 - self.progress) / gain
                self.m -= self.slope * step
                time += step
                if self.det:
                    self.drawn += self.stop_charge(self.m - self.stop)
                else:
                    self.drawn += self.start_charge
                self.det = not self.det
                self.progress = 0.0
                continue
            self.progress = max(0.0, self.progress + gain)
            self.m -= self.slope * step
            time += step
        self.m -= self.slope * (end - time)


def run(clock, output, ct, charge, cycle_supply, dead=0.0, first_rise=0.0,
        periods=WARM_UP + STEADY):
    """Bursts from the output's state at time 0, with CLK rising at first_rise.

    charge(m) is the charge that one phase B lands on Ct from a magnitude
    m before it, and cycle_supply(m) what that cycle draws from VDD beyond
    the parked current. DET's edge charges go to the latest burst, so a
    burst holds its own stop and the restart that ends its period; those
    ahead of the first burst are dropped. Each burst holds the falling edge
    where pump_en rose and the magnitude there, its first phase B, cycle
    count, supply charge, magnitude before its first step and deepest
    magnitude. The burst that follows the last is returned as next, up to
    its first phase B; or the settled cycle when the pump never stops.
    """
    if not output.stop > output.start:
        raise BurstError(f"the stop threshold {output.stop:g} V is not beyond the start one "
                         f"{output.start:g} V")
    if not output.slope > 0:
        raise BurstError("a parked output with no drain never restarts")
    period = 1.0 / clock
    if not 0 <= dead < period / 2:
        raise BurstError(f"the dead time {dead:g} s does not fit half a period")
    bursts = []
    enable = False
    time = 0.0

    def advance(end):
        nonlocal time
        output.advance(time, end)
        time = end
        drawn = output.take()
        if bursts:
            bursts[-1]["charge"] += drawn

    for cycle in range(int(MAX_TIME * clock)):
        rise = first_rise + cycle * period
        advance(rise + dead)

        # phase B
        if enable:
            burst = bursts[-1]
            if burst["cycles"] == 0:
                burst["start"] = rise
                burst["low"] = burst["high"] = output.m
                if len(bursts) > periods:
                    return {"continuous": False, "bursts": bursts[:-1], "next": burst}
            if burst["cycles"] >= MAX_BURST:
                return {"continuous": True, "m": output.m, "charge": cycle_supply(output.m)}
            burst["charge"] += cycle_supply(output.m)
            output.m += charge(output.m) / ct
            burst["cycles"] += 1
            burst["high"] = max(burst["high"], output.m)

        # pump_en from DET at the falling edge
        fall = rise + period / 2
        advance(fall)
        if output.det and not enable:
            bursts.append({"enable": fall, "enable_m": output.m, "cycles": 0, "charge": 0.0})
        enable = output.det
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
    bursts = result["bursts"] + [result["next"]]
    steady = list(zip(bursts[:-1], bursts[1:]))[-STEADY:]
    span = steady[-1][1]["start"] - steady[0][0]["start"]
    return {
        "mode": "burst",
        "period": span / len(steady),
        "cycles": sum(burst["cycles"] for burst, _ in steady) / len(steady),
        "supply": sum(burst["charge"] for burst, _ in steady) / span + parked_supply,
        "shallowest": min(after["low"] for _, after in steady),
        "deepest": max(burst["high"] for burst, _ in steady),
        "ripple": max(burst["high"] - after["low"] for burst, after in steady),
    }


#------------------------------------------------------------
# Figures of one period, as the burst deck takes them
#------------------------------------------------------------
def deck_period(result, parked_supply, cwell, index=0):
    """One burst's period, from its pump_en rise to the next one, counted from 0.

    The supply holds the charge that the load's well diode draws from VDD
    as the output ends the period deeper than it began it, since the
    period does not return to its starting level.
    """
    if result["continuous"]:
        raise BurstError("the pump runs on every clock, so no burst period ends")
    bursts = result["bursts"] + [result["next"]]
    if index + 1 >= len(bursts):
        raise BurstError(f"burst {index} has no following burst in the run")
    burst, after = bursts[index], bursts[index + 1]
    span = after["enable"] - burst["enable"]
    well = cwell * (after["enable_m"] - burst["enable_m"])
    return {
        "mode": "burst",
        "period": span,
        "cycles": burst["cycles"],
        "supply": (burst["charge"] + well) / span + parked_supply,
        "shallowest": after["low"],
        "deepest": burst["high"],
        "ripple": burst["high"] - after["low"],
    }


#------------------------------------------------------------
# Burst mode at one corner
#------------------------------------------------------------
def capacitance(pump, vdd, middle):
    """Well and total capacitance on VOUT at a magnitude in the band."""
    cwell = float(pump.cwell(vdd + middle))
    return cwell, pump.cout + cwell


def parked_slope(pump, detector, parked, i_load):
    """Fall of the parked magnitude in V/s at the middle of the band."""
    vdd = pump.vdd0
    middle = (detector["stop_ratio"] + detector["start_ratio"]) / 2 * vdd
    return (i_load + detector["divider"] + parked["leak"]) / capacitance(pump, vdd, middle)[1]


class Burst:
    """The continuous model at one corner with its detector and park.

    detector holds the thresholds as ratios of VDD, the delays from each
    crossing to its DET edge against the overdrive ("fall" for the stop
    threshold, "rise" for the restart one), the detector's supply and
    divider currents, and its supply charge at each edge ("fall" against
    the overdrive, and "ramp" with the delay and charge of a restart on a
    slow ramp). parked holds the supply current of the logic and drivers
    with pump_en low and the leakage into VOUT and VNEG at the middle of
    the band.

    The restart takes the delay measured on the ramp at every load, since
    the step delays put a restart on a slow ramp two to four times later
    than the ramp itself does.
    """

    def __init__(self, pump, detector, parked):
        self.pump = pump
        self.vdd = pump.vdd0
        self.clock = pump.f0
        self.stop = detector["stop_ratio"] * self.vdd
        self.start = detector["start_ratio"] * self.vdd
        self.delay_stop = Delay(detector["delays"]["fall"])
        self.delay_steps = Delay(detector["delays"]["rise"])
        ramp = detector["charges"]["ramp"]
        self.delay_start = Delay.constant(ramp["delay"])
        self.ramp_slope = ramp["slope"]
        self.q_stop = sorted(detector["charges"]["fall"])
        self.q_start = ramp["charge"]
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
        self.cwell, self.ct = capacitance(pump, self.vdd, middle)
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

    def stop_charge(self, overdrive):
        """Supply charge of DET's fall, held beyond the overdrives measured."""
        overdrives, charges = zip(*self.q_stop)
        return float(np.interp(overdrive, overdrives, charges))

    def output(self, i_load, m, det):
        slope = (i_load + self.i_div + self.i_leak) / self.ct
        return Output(m, slope, self.stop, self.start, self.delay_stop, self.delay_start, det,
                      self.stop_charge, self.q_start)

    def bursts(self, output, first_rise=0.0, periods=WARM_UP + STEADY):
        return run(self.clock, output, self.ct, lambda m: self.step(m)[0],
                   lambda m: self.step(m)[1] + self.q_o, self.dead, first_rise, periods)

    def at(self, i_load):
        """Settled periods, from a start parked at the restart threshold on a rising edge."""
        result = self.bursts(self.output(i_load, self.start, det=False))
        point = figures(result, self.clock, self.i_parked)
        if point["mode"] == "continuous":
            continuous = self.pump.operating_point(i_load=i_load)
            point["shallowest"] = point["deepest"] = -continuous["vout"]
            point["ripple"] = continuous["ripple"]
            point["supply"] = i_load + continuous["iq"] + self.i_parked - self.i_static
        point["iload"] = i_load
        point["ratio"] = point["shallowest"] / self.vdd
        return point

    def deck(self, i_load, ratio, first_rise, index=0):
        """A period of the burst deck, parked at ratio VDD with DET high, CLK rising at first_rise."""
        m = ratio * self.vdd
        if not m < self.stop:
            raise BurstError(f"a start at {ratio:g} VDD is not shallower than the stop threshold")
        result = self.bursts(self.output(i_load, m, det=True), first_rise, periods=index + 1)
        point = deck_period(result, self.i_parked, self.cwell, index)
        point["iload"] = i_load
        point["ratio"] = point["shallowest"] / self.vdd
        return point

    def sweep(self, loads):
        return [self.at(float(i_load)) for i_load in loads]

    def parameters(self):
        return {"stop": self.stop, "start": self.start,
                "delay_stop": self.delay_stop.pairs, "delay_steps": self.delay_steps.pairs,
                "delay_start": self.delay_start.pairs[0][1], "ramp_slope": self.ramp_slope,
                "q_stop": self.q_stop, "q_start": self.q_start,
                "i_div": self.i_div, "i_leak": self.i_leak, "i_parked": self.i_parked,
                "i_static": self.i_static, "v_nl": self.v_nl, "r_out": self.r_out,
                "ct": self.ct, "cwell": self.cwell, "dead": self.dead, "q_o": self.q_o,
                "i_boundary": self.i_boundary, "clock": self.clock}
