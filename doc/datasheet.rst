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
sequencer of 41 sky130_fd_sc_hd cells times these stages from the pump clock and reports READY
once the strong switch is on. With BURST high, a level detector (wv_det) lets the sequencer
stop the pump in RUN while VOUT is deeper than -0.93 VDD, so that at light load the pump runs
in short bursts, and run it again while VOUT is deeper than -1.02 VDD after a fall of the
supply (section 7).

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
            |         |  DET, DEEP    +--------+                  |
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
open items (section 9), with the ramp clamp of wv_bulk drawn. The two rows on the clamp's
oxide in a supply fall came after that run and are given in section 7.3. The detector rows
simulate wv_det alone from its schematic. The burst rows run the burst bench with BURST high, at 2 uA
and at one load near each corner's boundary load (section 7), and the load deck with BURST
high at 40 uA and 1.62 V. The dead-time rows belong to the drawn core's own configuration.

The model bench printed the figures below in the same run, with the model's parameters from
block simulations of the same netlists at each corner (at the corner's own VDD, 40 uA and
1 MHz).

================================  ========  ========  ========
Figure                            tt        ss_cold   ff_hot
================================  ========  ========  ========
VOUT, model (V)                   -1.5704   -1.3650   -1.7676
VOUT, extracted core (V)          -1.5708   -1.3652   -1.7681
Output resistance, model (kohm)   5.01      5.65      4.48
Ripple, model (mV)                53.4      50.9      57.3
Ripple, extracted core (mV)       55.3      52.4      59.4
Efficiency, model (%)             65.6      65.6      62.6
Efficiency, extracted core (%)    65.5      65.5      62.2
Quiescent current, model (uA)     13.2      11.4      17.1
Cfly from its netlist (pF)        201.8     178.5     226.4
================================  ========  ========  ========

The model reads the ripple about 2 mV low, because it takes the transfer in phase B as one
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

7 Burst mode
============

With BURST high, the pump stops in RUN while VOUT is deeper than a threshold that follows VDD
and restarts once VOUT has risen past a second one, so that at light load it runs in short
bursts. wv_det compares the tap of a compensated res_high_po divider from VDD to VOUT against
GND, and its output DET is high while VOUT is above the stop threshold. A second comparator on
a tap of the same divider gives DEEP, high while VOUT is deeper than -1.02 VDD, which only a
fall of VDD under a parked pump can cause. The sequencer samples DET or DEEP on each falling
edge of CLK into pump_en, which gates the positive driver's clock, so a stopped pump rests in
phase A with Cfly held at VDD and each burst starts with a whole phase B at the next rising
edge. READY stays high. The detector runs whenever VDD is up, and BURST acts in the sequencer
alone, so no analog node changes state at a mode change. With BURST low the pump runs on
every clock, and every row of section 4 other than the burst rows is taken in that mode.

The two modes are compared below at tt (extracted core). The no-load figure in burst mode
comes from the model in the run of section 4 and from `make burst-noload` on transistors
(section 7.2). The figures at 2 uA come from the burst deck that the model bench runs in the
run of section 4, and those at 40 uA from the load deck at 1.62 V in that run, through which
DET stays high, so the pump runs on every clock in both modes.

==============================  ====================  ==============================
Figure                          BURST low             BURST high
==============================  ====================  ==============================
Pump clocked                    every cycle           while DET or DEEP is high
Supply current, no load (uA)    13.84                 0.717 (transistors), 0.475 (model)
Supply current, 2 uA (uA)       not run               4.19
Supply current, 40 uA (uA)      51.79 at 1.62 V       51.79 at 1.62 V
Output at 40 uA, 1.62 V (V)     -1.392                -1.392
Output ripple (mV)              55.3 at 40 uA         58.5 at 2 uA
==============================  ====================  ==============================

7.1 Thresholds
--------------

The detector bench drives VOUT slowly across both thresholds and DEEP's point and back, then
ramps it at 40 mV/us and steps it by 30 mV in 50 ns across each threshold, and steps it to
15 mV past DEEP's point at tap2. The table below gives its figures in the run of section 4
(detector schematic). The delay is the worse of the two edges, from the crossing of the
threshold found in the slow sweep to DET at VDD/2.

================================  ========  ========  ========
Figure                            tt        ss_cold   ff_hot
================================  ========  ========  ========
Stop threshold, -VOUT/VDD         0.9300    0.9292    0.9304
Restart threshold, -VOUT/VDD      0.9179    0.9162    0.9188
Hysteresis (mV)                   21.6      21.1      22.9
Delay, 30 mV step (us)            0.439     0.554     0.375
Delay, 40 mV/us ramp (us)         0.632     0.801     0.537
DEEP's point, -VOUT/VDD           1.0201    1.0211    1.0201
DEEP's delay, 15 mV at tap2 (us)  1.47      1.85      1.27
Divider current (nA)              88        74        105
Comparator current (nA)           75        46        111
DEEP's comparator current (nA)    13.0      8.2       18.8
Detector supply current (nA)      176       128       235
================================  ========  ========  ========

Over 10 mismatch samples at tt the stop threshold lies between 0.9226 and 0.9366 of VDD and
DEEP's point between 1.0110 and 1.0299 of VDD. The hysteresis is a resistor ratio, since two
switches give the comparator the tap while DET is high and a point 110 um lower on the
divider while it is low, so it stays between 0.0115 and 0.0131 VDD at the three corners.
DEEP's point lies 0.033 VDD beyond the pump's own no-load output, so it never holds the pump
on at no load, and it has no hysteresis. DEEP's comparator is biased through about 85 Mohm,
so after VDD rises its tail takes about 0.1 ms to settle (DEEP's power-up block bench,
benches/blocks/det_powerup.sp, outside CI). An unbiased DEEP can only run the pump.

The comparator's delay grows as the overdrive shrinks. The model bench steps VOUT to 1 to
32 mV past each threshold, and at tt DET falls 2.16, 1.13, 0.50 and 0.33 us after steps to
1, 4, 16 and 32 mV past the stop threshold (the model bench's delay deck on the detector
schematic, run of section 4).

7.2 Supply current against load
-------------------------------

Every whole-circuit bench starts the detector at its operating point at the bench's corner,
supply and starting VOUT (build/det, written by scripts/det_ic.py). The burst bench starts
parked just above the restart threshold and runs one transient. It measures the second
burst period, from the second burst start to the third, because the first carries the
settling of nodes that uic starts at 0 V. It prints the supply current over that period, the
shallowest and deepest VOUT, the peak-to-peak, the clock cycles in the burst, and the parked
current and the charge per burst from the IP's own supply pin, without the load's well
diode. In the model bench's burst runs at 2 uA, DET falls 0.47 to 1.14 us, 0.49 to 0.86 us
and 0.31 to 0.66 us after VOUT crosses the stop threshold of the detector bench at tt, ss_cold
and ff_hot (scripts/det_edges.py on the run of section 4), as the detector's delay at the
overdrive that each phase B step leaves (section 7.1).
The first version of section 7.2 put a 2 to 3 us delay down to the circuit. It came from the
bench, which started the comparator unbiased.

One no-load period takes up to 32 minutes of CPU, so the no-load figures in CI come from the
model in burst mode, and `make burst-noload` runs the transistor bench once a corner outside
CI. The table below gives both. The no-load runs were made on commit 15a33b4, whose bench
measured the first period as `--at nperiod=1` does now, with the detector of this release
(`make burst-noload`, extracted core), the rest in the run of section 4.

===================================  ========  ========  ========
Figure                               tt        ss_cold   ff_hot
===================================  ========  ========  ========
No load, burst period (us)           247       403       72
No load, supply current (uA)         0.717     0.444     2.573
No load, parked current of IP (uA)   0.424     0.236     1.163
No load, charge a burst (pC)         67.7      80.7      84.6
No load, cycles a burst              2         3         2
No load, shallowest -VOUT/VDD        0.9144    0.9133    0.9144
No load, deepest -VOUT/VDD           0.9426    0.9482    0.9458
No load, ripple (mV)                 50.7      56.5      62.4
No load, CPU of the run (s)          781       1936      393
Model, no load, supply current (uA)  0.475     0.359     1.573
Model, no load, burst period (us)    393       399       112
2 uA, burst period (us)              17        20        17
2 uA, supply current (uA)            4.190     4.182     6.000
2 uA, model (uA)                     4.186     4.174     5.443
2 uA, model against bench (%)        0.1       0.2       9.3
2 uA, cycles a burst                 2         3         2
2 uA, ripple (mV)                    58.5      60.2      71.6
Ripple load (uA)                     17        13        20
Ripple load, burst period (us)       9         9.6       8
Ripple load, ripple (mV)             79.2      77.3      99.8
===================================  ========  ========  ========

The model reproduces the bench's period at 2 uA within 0.2 % at tt and ss_cold and 9.3 % at ff_hot, where VOUT rises by about 2.9 mV at the
falling CLK edge that ends each phase B and the model's park is 1 us longer (design notes,
section 23). At no load it gives a
lower supply current than the transistor runs (0.467 against 0.717 uA at tt), because the
parked output in the whole circuit rises faster than the divider and the measured leakage
account for (a 247 us period against the model's 395 us at tt), and the IP's parked current
is higher than the sum of its block runs. The cause has not been found. Every no-load row is
met by both, with the transistor figure the higher. The ripple rows take about 0.85 of each
corner's boundary load (15.9, 19.8 and 23.9 uA at ss_cold, tt and ff_hot, where the continuous
output reaches the stop threshold), where the bursts come closest together.

The plot below gives the supply current against load in both modes at each corner, the model
as lines and the transistor runs as points, each naming its run.

.. image:: burst_supply.png

The plot below shows the bursts at 2 uA and tt in the model bench's burst deck in the run of
section 4, with VOUT, DET and pump_en.

.. image:: burst.png

7.3 Supply falls
----------------

The load's well diode ties VOUT to VDD, so a fall of VDD carries a parked VOUT deeper, and
with the pump parked nothing but the divider and the leakage lifts it. DEEP runs the pump
until VOUT is back above -1.02 VDD. The supply-fall bench takes VDD from 1.98 to 1.62 V in
1 us with the well at its start-up size (720 pF at its operating bias), places the fall so
that DEEP reaches the sequencer just after a falling edge of CLK, and runs one transient.
Case (a) starts in burst mode at the continuous no-load output, as right after a change from
continuous mode, and must park before the fall and again after it. Case (b) runs in
continuous mode. Case (c) starts at -0.95 VDD and falls to 1.77 V, which just takes VOUT to
about -2.0 V. The table below gives the run of section 4.

====================================  ========  ========  ========
Figure                                tt        ss_cold   ff_hot
====================================  ========  ========  ========
(a) deepest VOUT (V)                  -2.194    -2.214    -2.162
(a) back above -1.98 V after (us)     4.32      5.21      3.37
(a) parked again after the fall (us)  17.7      20.7      14.7
(b) deepest VOUT (V)                  not run   not run   -2.097
(b) back above -1.98 V after (us)     not run   not run   2.59
(c) deepest VOUT (V)                  not run   not run   -1.996
(c) back above -1.98 V after (us)     not run   not run   2.83
====================================  ========  ========  ========

Before DEEP, case (a) at ff_hot stayed below -1.98 V for more than 40 us after the fall
(supply-fall bench on the netlists of commit 0191f36). Each burst-mode case parked before the fall and after
it with one burst.

The ramp clamp's gate sits on VOUT and its drain on GND, so its thin oxide sees the deepest
-VOUT of each case, against the 1.98 V that a thin oxide may see. The table below gives that
voltage for cases (a) and (b) in the clean-clone CI run at commit 8575bf2 (extracted core),
where case (b) runs at every corner for these rows. Both rows are out of reach after three
recorded attempts, a thick-oxide clamp and two cascodes (Wilvane Design Notes, section 25),
and stay on the list of open items.

====================================  ========  ========  ========
Figure                                tt        ss_cold   ff_hot
====================================  ========  ========  ========
(a) ramp clamp's oxide (V)            2.194     2.214     2.162
(b) ramp clamp's oxide (V)            2.132     2.157     2.097
(b) back above -1.98 V after (us)     2.66      3.62      2.59
====================================  ========  ========  ========

7.4 Conditions of use in burst mode
-----------------------------------

- BURST may change at any time. It passes two flip-flops on CLK and takes effect in RUN only.
- The thresholds follow VDD for a steady supply. A step of VDD reaches the tap about 9 % short
  and shifts the thresholds for about 400 us (hand calculation with the 40 Mohm divider).
- Loads above each corner's boundary load (about 15.9 uA at ss_cold, 19.8 uA at tt and
  23.9 uA at ff_hot, from the model in the run of section 4) keep the pump running on every
  clock, as with BURST low.
- For about 0.1 ms after VDD rises DEEP's bias settles, and DEEP may read high, which only
  runs the pump.

8 Layout
========

The drawn core is 188 by 257 um (48,426 um2) with the ramp clamp. The VNEG p-well and the
hold device's VOUT p-well each sit in a deep n-well ringed on VDD, and the ramp clamp shares
the VOUT p-well. The core passes Magic's full rules, the kit's KLayout deck and LVS against
its schematic in the run of section 4, and again with the clamp drawn (`signoff run
signoff/wv_core.toml`). The MIM arrays (about 0.1 mm2 for Cfly and 0.15 mm2 for Cout) are
not drawn.

.. image:: wv_core_layout.png

9 Conditions of use
===================

- RST_N must be low while VDD ramps, because the sequencer has no power-on reset of its own.
- During a supply ramp with RST_N low, VOUT rises with VDD through the well diode until the
  ramp clamp conducts. With a ramp from 0 V in 10 us it peaks at 0.43 V at tt, 0.48 V at
  ss_cold and 0.37 V at ff_hot (ramp bench, extracted layout, the run of section 4), and a
  faster ramp peaks higher. This is above the +0.2 V that the project's own row allows, and
  the row is recorded as out of reach.
- RST_N must be low before VDD falls below the supply range. With RST_N high the well diode
  carries VOUT down with a supply falling to 0 V, to about -3 V (hand calculation), beyond what
  the ramp clamp's thin oxide may see. VOUT is back above -1.98 V within 10 us of a fall inside
  the supply range in both modes, but until then the clamp's thin oxide sees up to 2.214 V
  (ss_cold, burst mode, section 7.3), above its 1.98 V. This is a listed miss, out of reach
  after three recorded attempts.
- CLK must keep running while VOUT is in use, because a stopped pump lets the load discharge
  the wells in about 20 us. READY reports the sequence, not the level of VOUT.
- CLK must have edges of about 2 ns, as in every bench. pump_en changes just after the falling
  edge, while the clock gate's input is still falling, and no timing run covers that path.
- Burst mode has conditions of its own (section 7.4).

10 Noise
========

The noise of the clocked output is not given. ngspice has no periodic noise analysis and its
devices are silent in a transient, and a .noise run about one switch state reads low or not a
number, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The output's
ripple (section 4) is the disturbance that the wells see from the pump.

11 Verification
===============

CI runs the model's measurement tests with pytest and then `signoff run` on both
configurations. Seven planted faults are applied to a copy of the project and must be caught,
as listed below.

=============================  ========  ===========================================  ================
Fault                          Kind      Slip                                         Caught by
=============================  ========  ===========================================  ================
ls_latch_source_gnd            circuit   wv_ls latch device sourced from GND           vneg_step_flips
cfly_bottom_plate_decade       circuit   wv_cfly bottom-plate estimate 17.8 pF         noload_idd
                                         for 1.78 pF, a parameter of the model
det_compensation_swapped       circuit   wv_det compensation capacitors swapped        det_delay_us
                                         (12 units above the tap, 11 below)
det_deep_tap_swapped           circuit   wv_det tap2 split from the wrong end of       det_deep_ratio
                                         its segment, DEEP's point near -1.09 VDD
layout_latch_gate              layout    drawn phase-B latch gate on the wrong net     LVS of wv_core
seq_state_sync_reset           logic     state register reset synchronously           logic_bench and
                                                                                      logic_reset
seq_pump_en_rising             logic     pump_en register on the rising edge of CLK    logic_bench
=============================  ========  ===========================================  ================

All seven were caught in the run of section 4. The clean-clone CI run took 1736 s of wall
time and 10,361 s of CPU time (user plus system) on 8 cores (README, section 4).
