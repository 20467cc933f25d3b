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
     - startup bench, startup.vmax at every corner (at most 0.082 V, extracted core, CI run).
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
       and bounded by a goal at 1 V/us (at most 0.33 V/us, ss_cold, extracted core, CI
       run). The VNEG-step bench of wv_ls and wv_drvn (1 V in 10 ns, both directions,
       0 V to -1.98 V) is the row vneg_step_flips at every corner in CI (0 flips), and was
       also run at the six crossings (0 flips).
   * - R3
     - major
     - First phase B at ff_hot with VNEG at 0 V: S2 closes before S4, CFM falls toward
       -1.98 V against a p-well at 0 V and the parasitic npn draws milliamps from VDD.
     - S4 closes before S2 (the positive turn-on is delayed past the shifter and negative
       driver). S4 at VNEG = 0 V is 5 times stronger than S2 at every corner (DC block bench of
       wv_pump, schematic).
     - startup and load benches print cfm_drop_v, the largest drop of CFM below VNEG (at
       most 0.117 V, startup at ff_hot, extracted core, CI run), bounded by goals at 0.4 V.
   * - R4
     - major
     - Power-up with RST_N low and no clock, or CLK stopped in RUN and then RST_N low: a
       synchronous reset leaves hold off while strong or READY is on.
     - Every flip-flop resets asynchronously, hold is decoded from RST_N through gates,
       release passes two flip-flops on CLK, unused codes return to RESET and the counter
       stops by its enable.
     - logic bench (logic.failures: reset in every phase with CLK running, stopped low and
       stopped high) and the Icarus reset test on the RTL and the gate netlist
       (logic.unknown_bits), both 0 in the CI run. The planted fault seq_state_sync_reset
       is caught by both. The startup bench shows hold from the first nanosecond of reset.
   * - R5
     - major
     - Ripple at ff_hot and 40 uA with 200 pF of Cout: 66 mV against a 60 mV budget, by hand.
     - Cout is 300 pF. Each bench takes the harder reading of 720 pF.
     - load bench, load.ripple_mv at every corner (60.4 mV at ff_hot, extracted core, CI run).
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
     - CI wall time in the README (966 s on 8 cores). The start-up bench now ends at 120 us
       once settled (design notes, section 8).
   * - R8
     - major
     - Supply ramp from 0 V in 10 us with RST_N low: hold cannot conduct below about 1 V of
       supply, so the well diode carries VOUT up with VDD.
     - Out of reach. The deep n-well stays on VDD (R10). Three attempts in wv_bulk brought
       the peak to 0.48 V at best (design notes, section 9). With the deep n-well on VDD a
       path from VOUT to GND must carry about 270 uA at +0.2 V while VDD is near 0.2 V, and
       stay off in RUN with its gate no lower than VOUT. A 100 um device run as a diode in
       the ramp gave (ss_cold, tt, ff_hot) 0.72, 0.64, 0.51 V for nfet_g5v0d10v5, 0.59, 0.56,
       0.51 V for nfet_01v8 and 0.52, 0.48, 0.43 V for nfet_01v8_lvt, which passes only
       7e-6 uA/um at 0.2 V and ss_cold. Only the 5 V native device reaches 0.2 V, and an
       800 um native diode gave 0.192, 0.117 and 0.050 V but 27.1 uA of no-load supply
       current at tt (limit 20 uA) and a no-load ratio of 0.479 at ff_hot (limit 0.85).
       The datasheet states the peak as a condition of use.
     - ramp bench, ramp.vmax at every corner (at most 0.843 V, extracted core, CI run), with out_of_reach and the three
       attempts on the row, listed in signoff/pending.
   * - R9
     - major
     - The start-up sink vanishes at 0 V, so startup.vmax passes even with no working hold
       device.
     - The start-up bench's sink carries the full 40 uA up to +0.3 V and tapers above it
       (knee at +0.5 V).
     - startup bench, startup.vmax at every corner.

2 Review of the Deep n-Well Pin
-------------------------------

A deep n-well pin with a slow switch was drafted against R8 and worked through by hand. Its
first finding withdrew it, and the later ones bound any future deep n-well switch.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - R10
     - blocker
     - A microcontroller of sky130_fd_sc_hd cells has an n-well in every 2.72 um row, and the
       kit needs 4.5 um from a deep n-well to an n-well on another net, so the deep n-well
       under the wells merges with the PMOS n-wells and bypasses any switch.
     - Change withdrawn. The deep n-well stays on VDD, the pins are unchanged, and the ramp
       row is out of reach after three attempts in wv_bulk (R8).
     - ramp bench, ramp.vmax at every corner, and the three attempts on the row
   * - R11
     - major
     - A deep n-well tied through 1 kohm in RUN puts the well in series during charge
       transfer, and ripple at ff_hot rises to 83 to 94 mV.
     - Moot with R10. A later switch ties it through about 50 ohm or less.
     - none needed
   * - R12
     - major
     - In GAP the sink can lift the deep n-well and VOUT together to about 0.19 to 0.27 V.
     - Moot with R10. A later switch must be closed before hold opens.
     - none needed
   * - R13
     - minor
     - A reset from RUN lifts an open deep n-well toward 3.5 V, above the thin-oxide rule.
     - Moot with R10.
     - none needed
   * - R14
     - minor
     - CHARGE of 48 cycles is shorter than the slowest ramp, and a shared terminal count
       would double WEAK.
     - Moot with R10. CHARGE, GAP and WEAK keep their lengths.
     - logic bench, logic.failures (the lengths 16, 1 and 32 are counted)

3 Findings of the Logic Bench
-----------------------------

The self-checking bench of the sequencer forces every unused state code between clock edges
and asserts RST_N in every phase with the clock running and stopped. The findings below came
from its runs and from reading the gate netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - R15
     - major
     - The state register upset to the unused code 111 with RST_N high. STRONG was decoded
       from bits 2 and 1 alone, so STRONG and READY rose until the next edge returned the
       state to RESET, and a single upset from GAP (011) would have closed the strong switch
       without the weak stage.
     - STRONG (and READY with it) is decoded from all three bits. Reachable steps change one
       bit at a time, so the decode adds no glitch there.
     - logic bench, logic.failures (READY only in RUN, every unused code)
   * - R16
     - minor
     - The state register recovers from an unused code with the counter at any value, so
       the first CHARGE after that recovery lasts 1 to 32 cycles instead of 16.
     - No fix. Only an upset reaches it, and the start-up still ends in RUN with the hold
       and weak stages in order. Clearing the count in RESET would cure it.
     - logic bench, which checks that RUN is reached after each unused code
   * - R17
     - minor
     - RST_N asserted from WEAK or RUN at gate level. HOLD rises about one gate delay before
       WEAK falls, and STRONG falls only after the flip-flop's reset delay, so hold and a bulk
       switch overlap for a few hundred picoseconds ahead of the level shifters.
     - No fix. The overlap joins VNEG to ground through about 1.1 kohm for nanoseconds, under
       1 pC against about 400 pC on the output capacitor.
     - none, since the RTL bench cannot show gate delays
