..
   ------------------------------------------------------------
   design_review.rst   Review findings, fixes and their tests
   ------------------------------------------------------------

Wilvane Design Review
=====================

1 Findings
----------

Before design work, concrete cases were worked through the plan by hand against the
specification. A second reading of the plan added R8 and R9, which were then simulated. Each finding
is listed below with its failing case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Start-up from 0 V everywhere: the VDD node rises in nanoseconds and the 720 pF well
       diode lifts VOUT with it to +1.6 V or more, before any gate can conduct.
     - The VDD net and its 10 nF start at the supply by initial condition, every other node
       at 0 V. RST_N asserts hold through gates alone.
     - startup bench, startup.vmax at every corner (at most 0.083 V, schematic, CI run).
       The supply ramp is R8.
   * - R2
     - major
     - Join at ss_cold with 40 uA: closing a 100 ohm strong device at once steps VNEG by
       about 0.6 V in 13 ns, and a 5 kohm weak device slews VNEG at 1.8 V/us.
     - Weak path of 10 to 20 kohm (switch plus res_high_po). Strong gate raised through
       about 1.5 Mohm into 4.5 pF, so its resistance falls over 3.3 to 3.8 us (block
       bench of wv_bulk, schematic). Shifters
       and negative driver keep state through 1 V steps of VNEG in 10 ns.
     - startup bench prints startup.vneg_slew_vus, VNEG sampled once a period after WEAK
       (at most 0.43 V/us, ss_cold, schematic, CI run). A
       block run of wv_ls and wv_drvn with 1 V steps of VNEG in 10 ns at the three corners
       flipped no output while the shifter was designed. That bench is not in CI yet
       (signoff/pending).
   * - R3
     - major
     - First phase B at ff_hot with VNEG at 0 V: S2 closes before S4, CFM falls toward
       -1.98 V against a p-well at 0 V and the parasitic npn draws milliamps from VDD.
     - S4 closes before S2 (the positive turn-on is delayed past the shifter and negative
       driver). S4 at VNEG = 0 V is 5 times stronger than S2 at every corner (DC block bench of
       wv_pump, schematic).
     - startup and load benches print cfm_drop_v, the largest drop of CFM below VNEG (at
       most 0.117 V, startup at ff_hot, schematic, CI run).
   * - R4
     - major
     - Power-up with RST_N low and no clock, or CLK stopped in RUN and then RST_N low: a
       synchronous reset leaves hold off while strong or READY is on.
     - Every flip-flop resets asynchronously, hold is decoded from RST_N through gates,
       release passes two flip-flops on CLK, unused codes return to RESET and the counter
       stops by its enable.
     - Sequencer logic bench and Icarus reset test, not built yet (signoff/pending). The
       startup bench shows hold from the first nanosecond of reset.
   * - R5
     - major
     - Ripple at ff_hot and 40 uA with 200 pF of Cout: 66 mV against a 60 mV budget, by hand.
     - Cout is 300 pF. Each bench takes the harder reading of 720 pF.
     - load bench, load.ripple_mv at every corner (53.4 mV at ff_hot, schematic, CI run).
   * - R6
     - minor
     - Steady-state bench brought up through RST_N runs a full start-up, and without a
       reset the flip-flops settle in an arbitrary code.
     - Steady-state benches start the sequencer's flip-flops in RUN by initial condition
       with RST_N high, and print no row figure unless READY stays high.
     - noload and load benches print ready_min (READY stayed high at every corner in the
       CI run).
   * - R7
     - minor
     - CPU time of the 300 us start-up transient, 5 to 25 minutes a corner.
     - Corners run side by side, the largest step is set (10 ns), faults aim at short
       benches.
     - CI wall time in the README.
   * - R8
     - major
     - Supply ramp from 0 V in 10 us with RST_N low: hold cannot conduct below about 1 V of
       supply, so the well diode carries VOUT up with VDD.
     - Not fixed. The fix (feeding the wells' deep n-well through its own pin and a slow
       PMOS switch) changes the pins and needs its own review.
     - ramp bench, ramp.vmax at every corner (0.64 to 0.87 V, schematic, CI run), listed as
       unmet in signoff/pending.
   * - R9
     - major
     - The start-up sink vanishes at 0 V, so startup.vmax passes even with no working hold
       device.
     - The start-up bench's sink carries the full 40 uA up to +0.3 V and tapers above it
       (knee at +0.5 V).
     - startup bench, startup.vmax at every corner.
