#------------------------------------------------------------
# test_model.py   Equations of the pump against a switched RC
#------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.linalg import expm

from model.pump import (Pump, efficiency, fast_limit, mean_offset, pump_resistance, ripple,
                        ripple_steps, slow_limit, transfer_offset)

CFLY = 200e-12
VDD = 1.8
F = 1e6


#------------------------------------------------------------
# Reference: the ideal switched network, solved period by period
#------------------------------------------------------------
def switched_rc(vdd, f, cfly, ct, r_a, t_a, r_b, t_b, i_load, samples=4000):
    """Periodic steady state of the inverter with ideal switches.

    State: Cfly's voltage u, the magnitude w of VNEG and the running
    integral of w. Phase A charges Cfly from VDD through r_a, phase B lays
    it across Ct through r_b, and the load draws i_load from Ct throughout.
    Returns the mean and the peak-to-peak of w.
    """
    period = 1.0 / f
    dead = (period - t_a - t_b) / 2

    def system(phase):
        m = np.zeros((4, 4))
        m[2, 1] = 1.0
        m[1, 3] = -i_load / ct
        if phase == "a":
            m[0, 0] = -1.0 / (r_a * cfly)
            m[0, 3] = vdd / (r_a * cfly)
        elif phase == "b":
            m[0, 0], m[0, 1] = -1.0 / (r_b * cfly), 1.0 / (r_b * cfly)
            m[1, 0], m[1, 1] = 1.0 / (r_b * ct), -1.0 / (r_b * ct)
        return m

    steps = [("a", t_a), ("dead", dead), ("b", t_b), ("dead", dead)]
    transfer = np.eye(4)
    for phase, length in steps:
        transfer = expm(system(phase) * length) @ transfer

    # fixed point of u and w, the integral starting from zero
    a = transfer[:2, :2]
    b = transfer[:2, 3]
    start = np.linalg.solve(np.eye(2) - a, b)
    state = np.array([start[0], start[1], 0.0, 1.0])
    trace = []
    for phase, length in steps:
        count = max(2, int(samples * length / period))
        step = expm(system(phase) * length / count)
        for _ in range(count):
            state = step @ state
            trace.append(state[1])
    assert state[:2] == pytest.approx(start, rel=1e-9)
    return state[2] / period, max(trace) - min(trace)


#------------------------------------------------------------
# Output resistance
#------------------------------------------------------------
def test_slow_limit_is_one_over_f_c():
    assert slow_limit(CFLY, F) == pytest.approx(5000.0)
    assert pump_resistance(CFLY, F, 10.0, 450e-9, 10.0, 450e-9) == pytest.approx(5000.0, rel=1e-9)


def test_fast_limit_with_short_phases():
    # 50 kohm switches: tA / RC = 0.045
    r = pump_resistance(CFLY, F, 50e3, 450e-9, 50e3, 450e-9)
    assert r == pytest.approx(fast_limit(F, 50e3, 450e-9, 50e3, 450e-9), rel=1e-3)
    assert fast_limit(F, 50e3, 450e-9, 50e3, 450e-9) == pytest.approx(2 * 50e3 / 0.45)


def test_phases_enter_separately():
    both = pump_resistance(CFLY, F, 2e3, 400e-9, 500.0, 450e-9)
    swapped = pump_resistance(CFLY, F, 500.0, 450e-9, 2e3, 400e-9)
    assert both == pytest.approx(swapped)
    assert pump_resistance(CFLY, F, 2e3, 300e-9, 500.0, 450e-9) > both


@pytest.mark.parametrize("r_switch", [150.0, 1e3, 3e3, 20e3])
def test_resistance_matches_the_switched_network(r_switch):
    t_a, t_b, i_load = 430e-9, 440e-9, 40e-6
    mean_w, _ = switched_rc(VDD, F, CFLY, 1e4 * CFLY, r_switch, t_a, 0.7 * r_switch, t_b, i_load)
    drop = VDD - mean_w
    model = pump_resistance(CFLY, F, r_switch, t_a, 0.7 * r_switch, t_b) * i_load
    assert drop == pytest.approx(model, rel=2e-3)


#------------------------------------------------------------
# Ripple and the mean within it
#------------------------------------------------------------
def test_ripple_formula_at_half_period():
    ct, i_load = 700e-12, 40e-6
    q = i_load / F
    expected = q / 2 * (1 / ct + 1 / (ct + CFLY))
    assert ripple(i_load, 0.0, F, 0.5 / F, ct, CFLY) == pytest.approx(expected)
    assert expected == pytest.approx(0.05079, abs=1e-5)


def test_edge_charge_lands_on_ct_alone():
    joined, alone = ripple_steps(0.0, 4e-6, F, 440e-9, 700e-12, CFLY)
    assert joined == 0.0
    assert alone == pytest.approx(4e-12 / 700e-12)


@pytest.mark.parametrize("ct", [400e-12, 700e-12, 2e-9])
def test_mean_and_ripple_with_a_finite_ct(ct):
    r_a, r_b, t_a, t_b, i_load = 240.0, 150.0, 434e-9, 438e-9, 40e-6
    mean_w, peak = switched_rc(VDD, F, CFLY, ct, r_a, t_a, r_b, t_b, i_load)
    joined, alone = ripple_steps(i_load, 0.0, F, t_b, ct, CFLY)
    model = (VDD - pump_resistance(CFLY, F, r_a, t_a, r_b, t_b) * i_load
             + mean_offset(joined, alone, F, t_b)
             + transfer_offset(i_load, r_b, CFLY, ct, joined + alone, F))
    assert mean_w == pytest.approx(model, abs=2e-4)
    assert peak == pytest.approx(ripple(i_load, 0.0, F, t_b, ct, CFLY, r_b), rel=0.02)
    assert peak < joined + alone


def test_mean_offset_of_an_even_split():
    assert mean_offset(0.02, 0.03, F, 0.5 / F) == pytest.approx((0.02 - 0.03) / 4)


#------------------------------------------------------------
# Efficiency
#------------------------------------------------------------
def test_efficiency_of_the_typical_point():
    assert efficiency(-1.5712, 40e-6, 1.8, 13e-6) == pytest.approx(65.88, abs=0.01)
    assert efficiency(-1.5712, 0.0, 1.8, 13e-6) == 0.0


#------------------------------------------------------------
# Pump at one corner
#------------------------------------------------------------
def parameters(vneg_per_cycle=0.0, leak=0.0, cm=0.3e-12, r_switch=100.0):
    """A corner whose VNEG current is the CFM charge and a known remainder."""
    supplies, magnitudes = [1.62, 1.8, 1.98], [0.6, 1.1, 1.6, 2.1]
    shape = (len(supplies), len(magnitudes))
    w = np.broadcast_to(np.array(magnitudes), shape)
    return {
        "vdd": 1.8, "period": 1e-6, "iload": 40e-6,
        "grid_vdd": supplies, "grid_w": magnitudes,
        "r_a": np.full(shape, 2 * r_switch).tolist(), "r_b": np.full(shape, r_switch).tolist(),
        "r_bulk": np.full(shape, 50.0).tolist(),
        "leak_vneg": np.full(shape, leak).tolist(), "leak_vdd": np.zeros(shape).tolist(),
        "i_vneg_clocked": (leak + (cm * w + vneg_per_cycle) * 1e6).tolist(),
        "i_vdd_clocked": np.full(shape, 5e-6).tolist(),
        "t_a": np.full(shape, 435e-9).tolist(), "t_b": np.full(shape, 438e-9).tolist(),
        "cm": cm, "cfly": CFLY, "cbp": 1.8e-12, "cout": 300e-12,
        "well_bias": [0.5, 4.5], "well_c": [600e-12, 350e-12],
    }


def test_no_load_output_is_the_cfm_division():
    pump = Pump(parameters())
    point = pump.operating_point(i_load=0.0)
    # the CFM charge ripples W by 0.6 mV, which takes 0.25 mV off the mean
    assert -point["vout"] == pytest.approx(VDD * CFLY / (CFLY + 0.3e-12), abs=5e-4)
    assert VDD - (-point["vout"]) == pytest.approx(VDD * 0.3e-12 / CFLY, rel=0.15)
    assert point["division"] == pytest.approx(VDD * CFLY / (CFLY + 0.3e-12))


def test_output_falls_by_the_output_resistance():
    # the ripple's shape adds about 6 mV at 40 uA
    pump = Pump(parameters(vneg_per_cycle=2e-12))
    idle = pump.operating_point(i_load=0.0)
    loaded = pump.operating_point(i_load=40e-6)
    assert loaded["vout"] > idle["vout"]
    assert loaded["vout"] - idle["vout"] == pytest.approx(40e-6 * loaded["rout"], rel=0.05)
    assert loaded["rout"] == pytest.approx(5000.0 + 50.0, rel=2e-3)


def test_leakage_does_not_scale_with_the_clock():
    leaky = Pump(parameters(leak=1e-6))
    tight = Pump(parameters())
    at_low, at_high = (leaky.vneg_current(1.8, 1.7, f) - tight.vneg_current(1.8, 1.7, f)
                       for f in (0.25e6, 4e6))
    assert at_low == pytest.approx(1e-6)
    assert at_high == pytest.approx(1e-6)
    assert tight.vneg_current(1.8, 1.7, 2e6) == pytest.approx(2 * tight.vneg_current(1.8, 1.7, 1e6))


def test_quiescent_current_holds_the_bottom_plate():
    pump = Pump(parameters())
    point = pump.operating_point()
    assert point["iq"] == pytest.approx(point["i_vneg"] + 5e-6 + 1.8e-12 * 1.8 * 1e6)


def test_higher_clock_lowers_the_slow_limit():
    pump = Pump(parameters())
    low, high = pump.sweep("f", [0.5e6, 2e6])
    assert low["rout"] > high["rout"]
    assert low["r_slow"] == pytest.approx(4 * high["r_slow"])
    assert low["vout"] > high["vout"]


def test_a_load_beyond_reach_raises():
    pump = Pump(parameters())
    with pytest.raises(ValueError):
        pump.operating_point(i_load=1e-3)


def test_no_time_left_for_conduction_raises():
    pump = Pump(parameters())
    with pytest.raises(ValueError):
        pump.operating_point(f=30e6)


def test_coth_is_symmetric_in_its_use():
    assert math.isclose(pump_resistance(CFLY, F, 1e3, 400e-9, 1e3, 400e-9),
                        slow_limit(CFLY, F) / math.tanh(400e-9 / (2 * 1e3 * CFLY)))
