#------------------------------------------------------------
# test_seq_ic.py   Flop states solved from the kit netlist
#------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import seq_run_ic  # noqa: E402
from seq2spice import KIT_SPICE, NetlistError, kit_subckts  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    return kit_subckts(KIT_SPICE)


def flop_types(kit):
    return sorted(name for name in kit if re.fullmatch(seq_run_ic.SUPPORTED_FLOPS, name))


def pins_of(kit_ports, clock, value):
    inputs = {"D": value}
    for pin in ("CLK", "CLK_N"):
        if pin in kit_ports:
            inputs[pin] = clock
    for pin in ("RESET_B", "SET_B"):
        if pin in kit_ports:
            inputs[pin] = True
    outputs = {"Q": value}
    if "Q_N" in kit_ports:
        outputs["Q_N"] = not value
    return inputs, outputs


#------------------------------------------------------------
# Every edge-triggered flop of the kit
#------------------------------------------------------------
def test_every_family_and_drive_is_found(kit):
    names = flop_types(kit)
    for family in ("dfrtp", "dfrtn", "dfrbp", "dfstp", "dfsbp", "dfxtp", "dfxbp", "dfbbp", "dfbbn"):
        assert any(f"__{family}_" in name for name in names), family


@pytest.mark.parametrize("clock", [False, True])
@pytest.mark.parametrize("value", [False, True])
def test_one_static_state_per_level(kit, clock, value):
    for name in flop_types(kit):
        inputs, outputs = pins_of(kit[name][0], clock, value)
        levels = seq_run_ic.solve_flop(name, kit[name], inputs, outputs)
        assert levels, name
        assert not set(levels) & set(kit[name][0]), name


def test_both_states_differ_inside(kit):
    for name in flop_types(kit):
        low = seq_run_ic.solve_flop(name, kit[name], *pins_of(kit[name][0], False, False))
        high = seq_run_ic.solve_flop(name, kit[name], *pins_of(kit[name][0], False, True))
        assert any(low.get(node) != high.get(node) for node in low), name


#------------------------------------------------------------
# States that cannot be set
#------------------------------------------------------------
def test_a_reset_flop_cannot_hold_one_in_reset(kit):
    name = "sky130_fd_sc_hd__dfrtp_1"
    inputs, outputs = pins_of(kit[name][0], False, True)
    inputs["RESET_B"] = False
    with pytest.raises(NetlistError, match="dfrtp_1 has 0 static states"):
        seq_run_ic.solve_flop(name, kit[name], inputs, outputs)


def test_a_latch_is_refused_by_name():
    with pytest.raises(NetlistError, match=r"sky130_fd_sc_hd__dlxtp_1 \(latch_cell\)"):
        seq_run_ic.check_flop_type("sky130_fd_sc_hd__dlxtp_1", "latch_cell")
