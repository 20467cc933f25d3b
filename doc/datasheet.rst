=======================================================
Wilvane negative back-bias generator, SKY130 datasheet
=======================================================

1 Design
========

Wilvane is an unregulated 1 : -1 charge-pump inverter that biases the isolated p-wells of a
microcontroller to about -1.3 V under a 40 uA well load from a 1.8 V supply. A 200 pF flying
capacitor is charged to VDD in one phase and turned over onto a 300 pF output capacitor in the
other, both cap_mim_m3_1 arrays on chip. The pump's own rail VNEG reaches the wells (VOUT)
through a bulk switch that holds them at ground while the pump charges, then joins them through
a weak path of 10 to 20 kohm and later through a strong switch whose gate rises slowly. A
sequencer of 42 sky130_fd_sc_hd cells times these stages from the pump clock and reports READY
once the strong switch is on. With BURST high, a level detector (wv_det) lets the sequencer
stop the pump in RUN while VOUT is deeper than -0.93 VDD, so that at light load the pump runs
in short bursts (section 7).

The blocks and their signals are shown below.

::

            +---------+  G1N, G2 (0..VDD)                 +---------+  CFP  +---------+
    CLK -+->| wv_drvp |---------------------------------->|         |-------| wv_cfly |
         |  |         |  PA, PB   +-------+   +---------+ | wv_pump |  CFM  | 200 pF  |
         |  |         |---------->| wv_ls |-->| wv_drvn |>|         |-------|         |
         |  +---------+           |  x2   |   +---------+ +---------+       +---------+
         |       ^ PUMP_EN        +-------+   G3, G4          | VNEG      +---------+
         |       |                            (VNEG..VDD)     +-----------| wv_cout |
         |  +---------+                                       |           | 300 pF  |
         +->|         |  HOLD, WEAK,  +-------+   +---------+ |           +---------+
            | wv_seq  |-------------->| wv_ls |-->| wv_bulk |-+
    RST_N ->|         |  STRONG       |  x3   |   |         |-----+-----> VOUT (wells)
    BURST ->|         |--> READY      +-------+   +---------+     |
            |         |      DET      +--------+                  |
            |         |<--------------| wv_det |<-----------------+
            +---------+   (0..VDD)    +--------+  divider VDD-VOUT

The output is not regulated, so VOUT follows about -0.87 of VDD at 40 uA and about -0.99 of
VDD with no load (extracted core, in the run of section 4). No figure is trimmed.

2 Pins
======

The IP has one supply, one ground and five signal pins, listed in the table below.

=======  =========  ================  =========================================================
Pin      Direction  Level             Function
=======  =========  ================  =========================================================
VDD      supply     1.62 V to 1.98 V  supply, and the tie of every deep n-well
GND      supply     0 V               ground and p-substrate
CLK      input      0/VDD, 1 MHz      pump clock, free-running while VOUT is in use
RST_N    input      0/VDD             low holds VOUT at GND and stops the pump, with no clock
BURST    input      0/VDD             high lets the pump stop in RUN while VOUT is deep enough
READY    output     0/VDD             high once the strong output switch has been turned on
VOUT     output     about -1.3 V      the biased wells, 720 pF well diode and up to 40 uA
=======  =========  ================  =========================================================

3 Operating conditions
======================

Every figure of section 4 is taken at the three corners in the table below, with the load of
section 3.1.

=========  =======  ======  ======  ======================
Corner     Process  VDD     Temp    Resistors, capacitors
=========  =======  ======  ======  ======================
tt         tt       1.80 V  27 C    typical
ss_cold    ss       1.62 V  -40 C   high R, low C
ff_hot     ff       1.98 V  105 C   low R, high C
=========  =======  ======  ======  ======================

3.1 Load and bench conditions
-----------------------------

The load is the kit's p-well to deep n-well diode, sized for 720 pF at 0 V in the steady-state
benches and for 720 pF at its operating bias (1.34 nF at 0 V) in the start-up bench, with a
sink of 40 uA that tapers to zero as VOUT reaches ground (above +0.3 V in the start-up bench). VDD comes through 1 ohm with 10 nF of
decoupling, and CLK and RST_N through 1 kohm with 2 ns edges at 1 MHz. The steady-state
benches start near their final value with the sequencer in RUN and measure once the output
drifts less than 1 mV a period.

4 Electrical characteristics
============================

The whole-circuit figures simulate the drawn core (wv_pump, wv_drvp, wv_drvn and wv_bulk) as
extracted from its layout with capacitance only. The level shifters, the MIM arrays with their
bottom-plate estimates and the sequencer's kit cells stay schematic, as the specification
allows, so signoff's own report labels these rows "on the schematic". Source "extracted core"
in the table means exactly this mix. Binding and stretch rows are the specification's, and
rows marked own are the project's.

.. include:: results.rst

The logic and flow rows run once, outside the analog corners. The logic bench and the reset
test run the RTL and the synthesised gate netlist in Icarus. The flow takes the RTL through
the kit's stock OpenROAD flow to a routed block and times it at the slow (ss, 1.60 V, -40 C and
100 C) and fast (ff, 1.95 V, -40 C and 100 C) Liberty corners with a 5 % derate and CLK at
250 ns. The ramp row is out of reach after three recorded attempts and stays on the list of
open items (section 8). Its figures in the table come from the core before the ramp clamp of
wv_bulk was drawn. With the clamp, the ramp bench on the extracted layout (`signoff sim
signoff/wilvane.toml ramp`, one run a corner) gives 0.427 V at tt, 0.479 V at ss_cold and
0.367 V at ff_hot. The dead-time rows belong to the drawn core's own configuration.

The model bench printed the figures below in the same run, with the model's parameters from
block simulations of the same netlists at each corner (at the corner's own VDD, 40 uA and
1 MHz).

================================  ========  ========  ========
Figure                            tt        ss_cold   ff_hot
================================  ========  ========  ========
VOUT, model (V)                   -1.5710   -1.3656   -1.7685
VOUT, extracted core (V)          -1.5712   -1.3656   -1.7687
Output resistance, model (kohm)   5.01      5.65      4.48
Ripple, model (mV)                53.3      50.8      57.0
Ripple, extracted core (mV)       56.0      53.0      60.4
Efficiency, model (%)             66.0      65.9      63.0
Efficiency, extracted core (%)    65.9      65.9      62.8
Quiescent current, model (uA)     12.9      11.1      16.7
Cfly from its netlist (pF)        201.8     178.5     226.4
================================  ========  ========  ========

The model reads the ripple 2 to 3 mV low, because it takes the transfer in phase B as one
exponential of the switches against Cfly and Ct.

5 Typical curves
================

The curves below come from the behavioural model (model/), with the parameters that its bench
took from block simulations at each corner in the run of section 4. The points are the
transistor figures of the same run at 40 uA. The block simulations cover a grid of supplies
(1.62, 1.8 and 1.98 V) and VNEG values at each corner's process and temperature, and the
model interpolates its switch resistances, conduction times and currents on that grid.

.. image:: curve_load.png

.. image:: curve_supply.png

.. image:: curve_clock.png

The output falls with load along the output resistance of 4.5 to 5.7 kohm, which sits close
to the slow-switching limit 1/(f Cfly) at 1 MHz, since each phase settles over 8 to 16 time
constants. Efficiency peaks near 40 to 70 uA, where the quiescent current of 11 to 17 uA is a
small part of the input. Below about 0.5 MHz the output resistance rises as 1/f, and above
about 2 MHz at ss_cold the dead time and the slow gate edges (about 95 ns of each phase) leave
too little conduction time, so the output turns back up at 4 MHz. The model holds the dead
time in seconds and the switch resistances at their bench-clock values across the clock
sweep. At 1.62 V the model's supply sweep lies within 0.2 mV of the load_vout_1v62 row at
every corner. The
clock range of the curves is the model's, and only 1 MHz is signed off on
transistors.

6 Start-up
==========

The plot below shows the start-up bench of the run of section 4 at each corner, extracted core.
RST_N rises at 5 us. The hold device keeps VOUT near ground through CHARGE while VNEG falls,
WEAK then draws the well down through the weak path, and the strong switch closes at the end
of WEAK, when READY rises.

.. image:: startup.png

7 Layout
========

The drawn core is 188 by 257 um (48,426 um2) with the ramp clamp. The VNEG p-well and the
hold device's VOUT p-well each sit in a deep n-well ringed on VDD, and the ramp clamp shares
the VOUT p-well. The core passes Magic's full rules, the kit's KLayout deck and LVS against
its schematic in the run of section 4, and again with the clamp drawn (`signoff run
signoff/wv_core.toml`). The MIM arrays (about 0.1 mm2 for Cfly and 0.15 mm2 for Cout) are
not drawn.

.. image:: wv_core_layout.png

8 Conditions of use
===================

- RST_N must be low while VDD ramps, because the sequencer has no power-on reset of its own.
- During a supply ramp from 0 V in 10 us with RST_N low, VOUT rises with VDD through the well
  diode until the ramp clamp conducts, to 0.43 V at tt, 0.48 V at ss_cold and 0.37 V at
  ff_hot (ramp bench, extracted layout, the clamp's run of section 4). This is above the
  +0.2 V that the project's own row allows, and the row is recorded as out of reach.
- CLK must keep running while VOUT is in use, because a stopped pump lets the load discharge
  the wells in about 20 us. READY reports the sequence, not the level of VOUT.

9 Noise
=======

The noise of the clocked output is not given. ngspice has no periodic noise analysis and its
devices are silent in a transient, and a .noise run about one switch state reads low or not a
number, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The output's
ripple (section 4) is the disturbance that the wells see from the pump.

10 Verification
===============

CI runs the model's measurement tests with pytest and then `signoff run` on both
configurations. Four planted faults are applied to a copy of the project and must be caught,
as listed below.

=============================  ========  ===========================================  ================
Fault                          Kind      Slip                                         Caught by
=============================  ========  ===========================================  ================
ls_latch_source_gnd            circuit   wv_ls latch device sourced from GND           vneg_step_flips
cfly_bottom_plate_decade       circuit   wv_cfly bottom-plate estimate 17.8 pF         noload_idd
                                         for 1.78 pF, a parameter of the model
layout_latch_gate              layout    drawn phase-B latch gate on the wrong net     LVS of wv_core
seq_state_sync_reset           logic     state register reset synchronously           logic_bench and
                                                                                      logic_reset
=============================  ========  ===========================================  ================

All four were caught in the run of section 4. The clean-clone CI run took 1670 s of wall time
on 8 cores.
