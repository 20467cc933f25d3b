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

4 Review of Burst Mode
----------------------

Burst mode was drafted after the specification had been built and signed off in continuous
mode, and its plan was reviewed by hand against the kit's numbers before any design work.
The four findings and their fixes are listed below. Figures in the table come from the
clean-clone CI run at commit a474f8d (detector bench on the schematic, whole-circuit benches
on the extracted core) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - major
     - A 29 Mohm divider of res_high_po carries about 3.7 pF to its body, so the tap lags
       VOUT by about 13 us, and the ripple in bursts at 10 uA reaches 200 to 280 mV.
     - wv_det compensates its divider with cap_mim_m3_1 from VDD to the tap (11 units of
       30 by 30 um) and from the tap to VOUT (12 units), in the inverse ratio of the
       resistors with their body capacitance counted.
     - det bench, det.delay_us at every corner (40 mV/us ramp and 30 mV step), and the
       planted fault det_compensation_swapped, caught by det_delay_us
   * - B2
     - major
     - Near the boundary load at ff_hot the parked output rises at 39 mV/us, and two
       synchroniser flops on DET with the comparator's delay give 150 to 220 mV of ripple.
     - DET is sampled once by the falling-edge pump_en flip-flop, whose output drives only
       the clock gate. BURST keeps its two-flop synchroniser.
     - logic bench (pump_en follows DET at the next falling edge); burst bench at 15, 20
       and 25 uA at ss_cold, tt and ff_hot, rows burst_ripple_*
   * - B3
     - major
     - At no load one burst period lasts 0.5 ms or more, and three periods would cost about
       35 minutes of CPU a corner.
     - The burst bench covers one period, from a start at the upper threshold to the second
       burst start. One no-load period cost 1366 s of CPU at tt (burst bench with no load,
       extracted core, commit 5be2af9), above the 12 minutes
       allowed, so the no-load run is `make burst-noload` and CI runs the bench at 2 uA.
     - burst bench's cpu_s; CI wall and CPU time in the README
   * - B4
     - minor
     - The plan's budgets were low for the divider, the clocked flip-flops and the totals.
     - Budgets rewritten. The divider is 32 Mohm, 131 nA at ff_hot.
     - det bench, det.idd_na at every corner; `make burst-noload` (supply and parked
       current, charge per burst)

5 Review of the Burst-Mode Build
--------------------------------

Before the pins changed, the build of burst mode (the BURST pin, wv_det, the sequencer's
falling-edge pump_en, the ramp clamp and the planned benches) was read against the
specification and the plan by a reviewer with no part in it. The findings that held are
listed below. Figures come from the clean-clone CI run at commit a474f8d (detector bench on
the schematic, whole-circuit benches on the extracted core), and those marked as hand
calculations from no run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - C1
     - major
     - With uic the detector's tap starts at 0 V and its error decays over about 320 us,
       so in a deck with BURST high the detector trips where the deck started.
     - The load deck and the burst bench start the tap on its divider line.
     - superseded by D1, which starts every node of the detector at its operating point
   * - C2
     - major
     - The load deck's drift test never settles in bursts, and its two-period ripple
       window is shorter than a burst period.
     - The ripple rows in bursts use the burst bench over a whole period. The load deck
       takes BURST high only at 40 uA, where the pump runs on every clock, and its load
       stays a literal that the model reads.
     - burst_ripple_* rows; model bench
   * - C3
     - major
     - The boundary load follows the stop threshold, about 20.3 uA at tt and 24 uA at
       ff_hot by hand from the continuous figures, so a fixed load per corner may lie at or
       above it, where no burst ends.
     - The loads of the plan are kept. A load at or above its corner's boundary is printed
       as a miss with the output that the bench reached instead.
     - burst_ripple_* rows, with signoff/pending
   * - C4
     - major
     - A comparator's own hysteresis at tens of nA scales with temperature, not with VDD,
       and cannot stay within 0.01 to 0.015 VDD at every corner.
     - The hysteresis is a resistor ratio. Two g5v0d10v5 switches give the comparator the
       tap while DET is high and a point 88 um lower on the divider while it is low.
     - det bench, det.hysteresis_mv (0.0115 to 0.0131 VDD at the three corners)
   * - C5
     - major
     - The ramp clamp's thin oxide sees the magnitude of VOUT. By charge conservation a
       fast fall of VDD from 1.98 to 1.62 V takes VOUT from -1.95 to about -2.15 V until
       the pump recovers, a parked output in burst mode stays there for milliseconds, and
       VDD falling to 0 V with RST_N high takes VOUT to about -3 V.
     - The clamp is kept, since it holds the supply ramp near 0.45 V. The datasheet's
       conditions of use ask for RST_N low before VDD falls and bound the fall of VDD
       while RST_N is high.
     - F1
   * - C6
     - major
     - A resistor tail spreads the comparator current about 3 to 1 over the corners, so
       the detector may exceed 250 nA at ff_hot or be slow at ss_cold.
     - Tail of about 50 nA at tt. Comparator 46, 75 and 111 nA at ss_cold, tt and ff_hot.
     - det bench, det.idd_na (242 nA at ff_hot) and det.delay_us (0.81 us at ss_cold)
   * - C7
     - minor
     - A 29 Mohm divider draws 150 nA at ff_hot, exactly its budget.
     - Divider of 32 Mohm, 131 nA at ff_hot.
     - det bench, det.divider_na at every corner
   * - C8
     - minor
     - The burst bench took its extremes from the first burst start, which carries the
       start's own settling, and ended before the peak after the second start.
     - The extremes run from 1 us before the first burst ends to 1 us after the second
       start.
     - burst bench
   * - C9
     - minor
     - The thresholds come from a 1 mV/us sweep, so the comparator's delay can bias each
       threshold by a few mV of VOUT.
     - No change. The hysteresis is set by the divider, and the sweep's bias was not
       measured apart from it.
     - det bench at 1 mV/us
   * - C10
     - minor
     - A step of VDD reaches the tap about 9 % short, since the tap's capacitance to GND
       cannot be balanced for both inputs, and shifts the threshold for about 300 us.
     - No change. The datasheet gives the thresholds for a steady supply.
     - none
   * - C11
     - minor
     - pump_en changes after the falling clock edge while the clock gate's CLK input is
       still near 0.4 VDD, a path that no timing run covers.
     - No change at the benches' 2 ns edges. The datasheet states the clock's edges.
     - burst bench and load deck at 2 ns edges
   * - C12
     - minor
     - Found after the review, in the burst bench: DET falls 2.1 to 2.9 us after the tap
       crosses 0 V in the whole circuit, against 0.43 us in the detector bench, so each
       burst runs about two cycles past the stop threshold.
     - The cause was the bench, not the circuit: the comparator started unbiased (D1).
       With the detector started at its operating point, DET falls 0.3 to 0.9 us after
       the crossing.
     - burst bench, see D1

6 Second Review of the Burst-Mode Build
---------------------------------------

The first landing of burst mode was read again with its waveforms, and a second reviewer
worked the revised plan by hand. The findings D1 to D10 and their dispositions are listed
below. Figures come from the clean-clone CI run named in the README unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - D1
     - major
     - The burst bench set only the detector's tap and started the comparator's tail at
       0 V, so in the first burst at tt DET fell 3.2 us after the stop crossing and the
       burst ran five cycles. C12 took this for a delay of the detector in the whole
       circuit.
     - scripts/det_ic.py runs wv_det alone at its operating point at each corner, supply
       and bench start, and writes every node of the detector into build/det. Every
       whole-circuit deck that starts with uic includes its file, and a deck whose corner,
       supply or start has no case stops with an error.
     - tests/test_det_ic.py; the model bench's burst runs at 2 uA, where DET falls 0.31 to
       1.14 us after the crossing, as the detector's delay at the step's overdrive
       (scripts/det_edges.py on the CI run at commit 476413e)
   * - D2
     - major
     - burst_idd and burst_idd_tt were taken at 2 uA, where each cycle delivers about as
       much charge as it costs, so they measured light-load efficiency.
     - The model covers burst mode and gives the no-load figures in CI. The burst bench at
       2 uA stays as the model's comparison point, within 9.3 % at every corner. The model
       lies below the no-load transistor runs (0.475 against 0.717 uA at tt), and both meet
       the rows.
     - model bench, burst_idd, burst_idd_tt, burst_model_agree
   * - D3
     - major
     - The ripple rows at 20 and 25 uA lay at or above the boundary loads, where no burst
       forms.
     - The rows take 13, 17 and 20 uA, about 0.85 of boundary loads of 15.9, 19.8 and
       23.9 uA.
     - burst_ripple_ss_cold, burst_ripple_tt, burst_ripple_ff_hot
   * - D4
     - major
     - A fall of VDD from 1.98 to 1.62 V while parked left VOUT below -1.98 V for about
       140 us at ff_hot.
     - wv_det gains DEEP, a comparison at -1.02 VDD with no hysteresis, and the sequencer
       runs the pump in burst mode while DEEP is high.
     - fall bench, fall_recover_burst_us, fall_recover_cont_us, fall_recover_edge_us
   * - D5
     - minor
     - The parked current and the charge per burst included the load's well diode.
     - Both are taken through a zero-volt source in the IP's own VDD pin.
     - burst bench, parked_ua and burst_pc
   * - D6
     - minor
     - CI took 1931 s of wall time and 11,177 s of CPU.
     - burst_load_vout_1v62 is taken from the continuous run at 1.62 V, which shows DET
       high throughout (burst_load_det_high), and the start-up run ends at 100 us.
     - CI wall and CPU time in the README
   * - D7
     - major
     - A second comparison at about -VDD lies within the mismatch of the pump's own no-load
       output, so a part could never park.
     - DEEP's point is -1.02 VDD, with no hysteresis, 0.033 VDD beyond the no-load output.
     - det_deep_ratio and its mismatch row; fall bench case (a), which starts at the
       continuous no-load output and must park
   * - D8
     - major
     - A copy of the comparator for DEEP would break det_idd_na at tt and ff_hot.
     - The divider is 1.25 times longer (about 40 Mohm), which frees about 26 nA at
       ff_hot, and DEEP's comparator runs at about 19 nA there.
     - det_idd_na at every corner
   * - D9
     - minor
     - The CPU and wall aims held only in an average run.
     - The cuts are named in D6 and in the README.
     - CI wall and CPU time in the README
   * - D10
     - minor
     - The model ended a park at the falling edge where pump_en rises.
     - The park ends at the rising edge that follows it, with the first phase B.
     - tests/test_burst.py (burst periods worked by hand)

7 Review of the Supply-Fall Change
----------------------------------

Before wv_det and the sequencer changed, the planned second comparison (DEEP), its place on
the divider, the longer divider, the sequencer's OR and the supply-fall bench were given to
two reviewers with no part in them, who worked them by reading and hand calculation. Their
findings, merged where they overlap, are listed below with their dispositions.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - E1
     - major
     - A parked output may start as deep as the continuous no-load output (-0.987 VDD)
       after a change from continuous mode. At ff_hot a dip of VDD from 1.98 to about
       1.94 V then takes VOUT just below -1.98 V, where a point at -1.04 VDD (-2.02 V at
       1.94 V) does not trip, and VOUT rises back at about 0.5 mV/us.
     - DEEP's point is -1.02 VDD, which closes that window at the nominal point and keeps
       0.033 VDD to the no-load output. The residual is the point's mismatch, about
       0.005 VDD for one standard deviation at tt. A burst ends at most at -0.949 VDD
       (burst bench at 2 uA), shallower than that start, so no row on the deepest output
       in bursts was added.
     - det_deep_ratio and det_deep_ratio_mismatch; fall bench case (c), a partial fall to
       1.77 V from -0.95 VDD
   * - E2
     - major
     - DEEP's bias takes about 100 us to settle from 0 V, and an unbiased DEEP could hold
       the pump on in every bench with BURST high, or hide a broken DEEP.
     - Every node of both comparators is started from wv_det's operating point. An
       unbiased DEEP can only run the pump, which costs current and nothing else, and its
       power-up time is given in the datasheet.
     - build/det initial conditions; benches/blocks/det_powerup.sp (outside CI)
   * - E3
     - minor
     - DEEP's point, mismatch and delay had no budget.
     - Rows: point within 1.005 to 1.045 VDD at every corner and over 10 mismatch samples,
       delay at most 4 us for 15 mV of overdrive at tap2. DEEP's input pair has the first
       comparator's 16 um2 devices.
     - det_deep_ratio, det_deep_ratio_mismatch, det_deep_delay_us
   * - E4
     - minor
     - The 10 us requirement was checked at ff_hot only, while DEEP is slowest at ss_cold.
     - The burst-mode fall runs at every corner.
     - fall_recover_burst_us at every corner
   * - E5
     - minor
     - The fall bench took the lighter reading of the well and a fixed phase of the fall
       against CLK, and drove CLK, RST_N and BURST from a fixed supply.
     - The well is sized as in the start-up bench (720 pF at its operating bias). The fall
       is placed so that DEEP reaches the sequencer just after a falling CLK edge, and
       CLK, RST_N and BURST follow the falling supply.
     - fall bench
   * - E6
     - minor
     - The timing constraints, the port order and the reset test must carry DEEP.
     - flow/wv_seq.sdc constrains DEEP as DET. The logic bench checks pump_en against
       BURST, DET and DEEP, and the reset test drives DEEP unknown and toggling.
     - logic_bench, logic_reset, flow rows
   * - E7
     - minor
     - A slow DEEP edge could sit mid-rail in the sequencer's input gate, and the current
       budget had 9 nA left.
     - DEEP's output mirror draws no current while DEEP is low, and two inverters follow.
       det_idd_na includes DEEP's current.
     - det_idd_na at every corner
   * - E8
     - minor
     - The shifters and the negative driver were specified down to VNEG = -1.98 V only,
       while the recovery switches them near -2.2 V with VDD at 1.62 V.
     - The whole-circuit fall runs switch them there at every corner.
     - fall bench at every corner
   * - E9
     - minor
     - Lengthening every resistor would also slow the first comparator's tail.
     - Rtail is unchanged. Only the divider and its step resistor are 1.25 times longer.
     - det_delay_us at every corner
   * - E10
     - minor
     - The new runs and a fault on a whole-circuit row would push CI past its aims.
     - The planted fault det_deep_tap_swapped is aimed at the detector bench, and the fall
       runs stop 3 us after the pump parks again.
     - CI wall and CPU time in the README

8 Findings After Landing
------------------------

The finding below came from a whole-circuit run after the supply-fall change had landed.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - No.
     - Severity
     - Failing case
     - Disposition
     - Covered by
   * - F1
     - minor
     - VDD falling from 1.98 to 1.62 V in 1 us takes VOUT to -2.21 V across the ramp
       clamp's thin oxide.
     - Three recorded attempts failed, so the clamp stays, listed as a miss.
     - fall_clamp_oxide_burst, fall_clamp_oxide_cont
