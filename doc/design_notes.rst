..
   ------------------------------------------------------------
   design_notes.rst   Design failures met, with cause and fix
   ------------------------------------------------------------

Wilvane Design Notes
====================

Each failure met while the blocks were designed is kept here with its cause and fix. The
figures come from schematic-level runs made while designing (block benches and single runs
of the whole-circuit benches through `signoff sim`), not from the CI run, unless a note says
otherwise.

1 Thin NMOS finger width at ff_hot
----------------------------------

The first cut of S2 used two fingers of 3 um (nfet_01v8, L = 0.15 um). At ff and 105 C,
ngspice stopped on the kit's BSIM4 parameter check (Pclm negative, u0 negative for three
fingers of 2 um) before the operating point. The binned model of that width goes out of
range at high temperature. S2 is now one finger of 6 um, which simulates at every corner.
Thin NMOS fingers between 2 and 3.5 um are avoided in every block.

2 Well diode series resistance
------------------------------

With the kit's sky130_fd_pr__model__parasitic__diode_pw2dn as the well load, a transient of
the diode alone, discharged by 1 uA, moved by 3 uV in 10 us where 14 mV was expected, and a
720 pF well collapsed to 0 V within nanoseconds in a block bench. The model's series
resistance is 900e-12 ohm divided by the area in um2, so a well-sized diode gets about
1e-15 ohm and an internal node that ngspice cannot solve. No simulator option mended it.
The build now writes wv_pw2dn from the installed kit with rs set to 0 and every other
parameter unchanged (scripts/pw2dn_rs0.py), and the load and the p-well junction estimates
use it. The same 1 uA run of the diode alone then gives 13.9 mV at tt, as 720 pF predicts.

3 Sequencer flip-flops and ngspice tolerances
---------------------------------------------

With ngspice's default tolerances the kit flip-flops of the sequencer latched the wrong level
on some clock edges. In a run of the load bench at tt (signoff sim) every state flip-flop
fell to 0 on the eighth falling clock edge, so READY dropped and hold emptied the well. In the sequencer's own
start-up run the sequence stuck in RESET or CHARGE, or reached RUN two cycles early,
depending on the time step. The kit cell netlists carry no junction areas, so their inner
nodes have almost no capacitance, and a large step after a clock breakpoint can converge to
the other latch state. Every whole-circuit bench now sets reltol = 3e-4 and chgtol = 1e-16.
With these a start-up run of the sequencer alone reached RUN at 56.5 us at tt, ss_cold and
ff_hot, with the benches' own step settings. The cost is about four times the CPU time of the
defaults.

A transient that is stopped and resumed can do the same without a clock edge. In the
supply-fall bench at ss_cold (BURST high) every state flip-flop that held a 1 fell within one
0.9 ns step just after a resume 14 us after the fall, with CLK low and RST_N steady. The
sequencer went back to RESET, the hold device tied VOUT to ground in what had been RUN, and the
pump never parked. One transient over the same time kept the state, and the pump parked after
one burst. The supply-fall bench now runs the fall and the recovery as one transient.

4 Measure named like a node
---------------------------

The first load bench reported a ripple of exactly 0. The average output had been stored by
a measure named vout, and ngspice then read v(vout) in the later max and min measures as
that scalar. Measure results are now named apart from every node (vout_mean).

5 Thin-oxide leakage at ff_hot
------------------------------

In the block bench of the clock path at ff and 105 C, an input inverter of the shifter at
L = 0.15 um leaked 116 nA, and the
positive driver 650 nA, most of the no-load budget. Their devices now use L = 0.5 um in the
shifter and L = 0.25 to 0.35 um in the positive driver, which brings each block to the
nanoampere level.

6 Shifter pull-up against the latch
-----------------------------------

At ss_cold with VNEG at -1.6 V the latch NMOS of the shifter has about 3.2 V of gate drive
against 1.62 V on the thick PMOS pull-up. In the shifter's block bench a 3 um pull-up gave
a delay of 5.4 ns. The
pull-up is now 5 um against a 0.42/2 um latch device, which gives 2.4 ns there and 4.95 ns
at the worst case (ss_cold, VNEG at 0 V), against the 8 ns budget.

7 Node names that differ only in case
-------------------------------------

A NAND gate's inner node na was shorted to its output NA, since ngspice folds case. Inner
nodes carry a suffix (na_s).

8 Start-up bench run time
-------------------------

The start-up bench took 21 to 27 minutes a corner over 300 us, which set the wall time of CI.
Three changes were timed at tt with `signoff sim` over a 150 us run, three runs side by side.
Loosening reltol to 1e-3 (chgtol kept at 1e-16) cut the run to 6.0 minutes, but the
sequencer reached RUN after 19.5 us of reset release instead of 51.5 us, so the flip-flops
again latched wrong levels. Gear integration was slower than the trapezoidal default and was
stopped after 14 minutes. The tolerances therefore stay, and the run is shortened instead:
the output is settled about 50 us after t90, and the 150 us run gave the same vfinal
(-1.5846 V) and t90 (60.54 us) as the 300 us CI run. The bench now stops at 120 us, takes vfinal
over 110 to 120 us, and prints no vfinal unless the mean of that window lies within 1 mV a
period of the window before it. The 120 us run took 8.3 minutes at tt with the same figures
(vfinal -1.5849 V, drift 0.014 mV a period). Only seven vectors are saved, so memory was
not the cost.

9 Supply ramp attempts
----------------------

With RST_N held low and VDD ramped from 0 V in 10 us, the well diode carries VOUT up with the
supply until a path to GND takes its displacement current and the sink. With VOUT held at
+0.2 V the load pushes 271 uA (ss_cold), 273 uA (tt) and 260 uA (ff_hot) into it early in the
ramp, the 1.34 nF well times the supply slope plus the 40 uA sink. The sink lifts VOUT slightly
above VDD, so no gate in the IP stands above VOUT while the peak forms. The landed bulk switch
clamps only on the hold device's drain junction.

Three changes inside wv_bulk were run on the ramp bench (`signoff sim signoff/wilvane.toml ramp`,
schematic, each corner). Their peaks are listed below.

.. list-table::
   :header-rows: 1

   * - Design
     - Change
     - tt (V)
     - ss_cold (V)
     - ff_hot (V)
   * - landed
     - hold device only
     - 0.773
     - 0.872
     - 0.643
   * - 1
     - 1 pF MIM from VDD to HOLD, hold device 80 um wide
     - 0.672
     - 0.764
     - 0.548
   * - 2
     - nfet_01v8_lvt clamp (W = 400 um), gate coupled to VDD by 2 pF and tied to VOUT by a
       thick device with its gate on VDD
     - 0.480
     - 0.536
     - 0.408
   * - 3
     - nfet_01v8_lvt MOS diode from VOUT to GND (W = 400 um), gate and body on VOUT
     - 0.427
     - 0.478
     - 0.367

The first design lets the hold gate follow the supply, but a thick device with its gate at VDD
conducts only from about 0.7 V, and width buys about 75 mV a decade. The second uses a
low-threshold device. Its coupled gate reaches only about 0.9 of VDD and stays below VOUT at
the peak (tt: VOUT 0.479 V, gate 0.42 V). The third takes its gate from VOUT itself, so it has
the highest drive with no new node. Its thin oxide sees the magnitude of VOUT, which a fall of
VDD inside its range takes beyond 1.98 V (section 25). It leaks 42 nA at ff_hot (block operating point, against 1.5 nA before) and left the
no-load, load and tt start-up figures unchanged in schematic runs. Four times its width gains
only 40 mV at ss_cold. Attempts 1 and 2 each put up to 3.96 V across a MIM capacitor.

None of the three reaches +0.2 V, and the analysis in the design review shows that no kit
device can with the deep n-well on VDD. The third design was held back at first, because it
adds a device to a drawn block and needs a redraw of the hold p-well. Section 15 records its
redraw and adoption.

10 Drawing the core
-------------------

Magic's generator names a device cell by a weak hash of its parameters, so an 8 um device of
one finger and a 4 um device of two fingers got the same name, the second redrew the first,
and DRC showed overlapping transistors. The layout script checks the hash and adds a trailing
zero to the width where two sizes collide. The kit's bare 5 V p-tap ring left a thick-oxide
strip 0.54 um wide that KLayout flags under hvi.1, so the ring diffusion is widened to 0.3 um.
With 5 V devices within 0.9 um of their ring, the GDS export warned that parent and child
disagree on the thick-oxide layer, so 5 V rows keep 1.5 um between devices and ring. A gate pad
left open on the far side of a device was under the met1 minimum area and is padded out.

The extraction carries the p-well to deep n-well junction only as Magic's linear capacitance
(about 0.12 fF/um2, 0.60 pF on VNEG), with no leakage or bias dependence. The top level
therefore keeps diode estimates of the drawn wells (4,736 um2 at VNEG, 551 um2 at VOUT), which
counts about 0.6 pF on VNEG twice, small against the 300 pF output capacitor. Wire resistance
is not extracted, so CFM and VNEG leave at the bottom edge beside S3 and S4 on 3 um metal.

11 Dead time after extraction
-----------------------------

The dead-time bench of the core (a phase conducts while either of its switches has more than
0.3 V of gate drive) gave 10.1, 14.6 and 8.0 ns at tt, ss_cold and ff_hot on the schematic, and
25.8, 39.7 and 20.3 ns on the extracted core (`signoff sim signoff/wv_core.toml deadtime`). The
wiring capacitance of the delay nodes in wv_drvp lengthens both hand-overs. At 40 uA and tt the
load bench then gave 65.9 % efficiency and 56.0 mV ripple against 72.9 % and 50.2 mV on the
schematic, since the switches conduct for a shorter part of each phase and the wiring adds to
the bottom-plate and gate charge.

12 Shifter slips and VNEG steps
-------------------------------

wv_ls and wv_drvn keep their state through 1 V steps of VNEG in 10 ns. Each held node has a
device gated from the input or a static gate, so a step disturbs an output by at most 21 mV at
any crossing. A search at tt over every single-terminal rewire of each shifter device onto
another net, and each W and L from 0.1 to 10 times, found no slip that a step flips while the
shifter still works from 0 V to -1.98 V, because a 1 V step gives the latch device at most
about 1 V of drive against a pull-up at full drive. The planted shifter fault (latch source on
GND) therefore acts through the level once a step takes VNEG below about -1.2 V.

13 Sequencer decode and its planted fault
-----------------------------------------

The first run of the logic bench failed ten checks with READY high in the unused code 111,
because STRONG was decoded from bits 2 and 1 alone. STRONG now takes all three bits, and the
gate netlist stays at 34 cells (design review, R15).

A planted fault that decodes HOLD from the state flip-flops instead of from RST_N cannot be
told apart in Icarus, because the state flip-flops reset in the same instant as the gates
switch. The planted logic fault is therefore a state register that resets synchronously,
the case of the review's R4. With the clock stopped it leaves the outputs unknown or in their
last state, and it fails both the bench and the reset test.

14 Behavioural model and its block runs
---------------------------------------

A first block deck held one copy of the core and shifters for every point of the supply and
VNEG grid (56 copies). Its operating point had not finished after 10 minutes, and
alterparam with reset parsed the kit devices again at every point (about 7 s each). One set
of copies is now stepped through the grid with alter on its sources, and the block decks
took 87 to 92 s of CPU a corner in the clean-clone CI run at commit 6a3e343 (model bench,
extracted core).

ngspice exits with status 0 after a failed measure or a missing vector. The model bench
therefore reads every log for error lines as well as the exit status, and stops the load
deck running beside the block decks when either fails.

The first model read 2.5 to 3.7 mV away from an exact solution of the ideal switched network
with a finite Cout, and about 10 % high on the ripple (model against that solution, in the
runs of tests/test_model.py while the model was written). The load's share from Cfly flows
through the phase-B switches, and the ripple's peak comes only once the transfer has settled.
Both terms are now in model/pump.py, and the tests hold the model to that exact solution.

At ss_cold and 4 MHz the model's output turns back up with rising clock. Each phase loses
about 95 ns to the dead time and the slow gate edges at that corner (conduction of 403 ns in
phase A at 1 MHz, model bench of the CI run at commit 6a3e343, extracted core), and this loss is held in seconds, so a phase conducts for only about 30 ns
at 4 MHz.
The model's clock sweep holds the dead time and the switch resistances at their values from
the bench clock, which the datasheet states.

15 Ramp clamp in the drawn core
-------------------------------

The third ramp design of section 9 is now part of wv_bulk. Its nfet_01v8_lvt MOS diode
(W = 400 um in 40 fingers, L = 0.35 um) runs from VOUT to GND with gate, source and body on
VOUT, and is drawn beside the hold device in the hold device's p-well. That p-well grew from
74 to 551 um2 (perimeter 35 to 100 um), measured on the GDS as its deep n-well less the
n-well ring, and the top level's junction estimate of it follows. The core grew from 188 by
250 um to 188 by 257 um (48,426 um2). `signoff run signoff/wv_core.toml` passed DRC, LVS and
the planted layout fault with the clamp drawn, and gave dead times of 26.2, 39.7 and 20.2 ns
at tt, ss_cold and ff_hot (25.6 ns at worst over the 10 mismatch samples).

The ramp bench was run once a corner on the extracted core (`signoff sim
signoff/wilvane.toml ramp`). The table below compares its peaks with the landed core of
the CI run at commit 6a3e343.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without clamp (V)
     - With clamp (V)
   * - tt
     - 0.737
     - 0.427
   * - ss_cold
     - 0.843
     - 0.479
   * - ff_hot
     - 0.606
     - 0.367

The extracted figures match the schematic ones of section 9 within 1 mV. The no-load and
load benches were run on the same netlist (`signoff sim signoff/wilvane.toml`), and the
table below compares them with the CI run. The clamp's leakage does not show in these rows.
The ramp row keeps its out-of-reach records and stays open with the new figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - CI run
     - With clamp
   * - no-load ratio
     - ff_hot
     - 0.9870
     - 0.9869
   * - no-load ratio
     - ss_cold
     - 0.9858
     - 0.9858
   * - no-load ratio
     - tt
     - 0.9871
     - 0.9871
   * - no-load supply current (uA)
     - tt
     - 13.56
     - 13.57
   * - output at 40 uA and 1.62 V (V)
     - tt
     - -1.392
     - -1.392
   * - ripple at 40 uA (mV)
     - tt
     - 56.04
     - 56.00
   * - efficiency at 40 uA (%)
     - tt
     - 65.95
     - 65.93

The no-load supply current at ff_hot was 17.6 uA with the clamp. The CI run takes that row
at tt alone.

16 Layout script exit status
----------------------------

Magic 8.3 run with -dnull goes on to read stdin after a Tcl error in its script and then
exits with status 0, so a layout that stopped half drawn passed the build. The Makefile had
searched the log for error lines instead. The script now sources its own body under catch
and ends Magic with status 1 on any error, and a net left without a spine raises an error
that names it. `make layout` relies on that status alone. Scratch copies without the
weak_mid or HOLD spine, and one with a misspelt command, each stopped the build with no GDS.

17 Flip-flop storage nodes for the initial conditions
-----------------------------------------------------

The steady-state initial conditions set every storage node of the sequencer's kit
flip-flops. A table of node names for each flip-flop family does not hold, because the kit's
names differ between drive strengths (dfxtp_1 against dfxtp_4, and dfstp_1, _2 and _4).
scripts/seq_run_ic.py therefore works the nodes out from each cell's own SPICE netlist and
stops with an error that names any cell it cannot resolve. With the planted synchronous
reset the state bits map to dfxtp_1, which the first script refused, so that fault now
builds with `make seq` like the product.

With pump_en registered on the falling edge the logic bench samples an eighth of a period
after that edge instead of at the middle of the period. The counted phase lengths are
unchanged. The first phase B of CHARGE now comes one cycle later, so CHARGE gives the
pump 15 phase B cycles instead of 16, and startup_t90 at tt moved from 60.6 to 61.6 us
(clean-clone CI runs at commits 6a3e343 and 933046d, extracted core).

18 Level detector
-----------------

DET chattered at the thresholds of the detector bench's slow sweep at some corners and
mismatch samples, with plus and minus swings of decaying amplitude. This was trapezoidal
ringing in the integration, not the circuit, and `.option method=gear` in the bench removed
it. A coupling device added against the first inverter's Miller kick was then found to be
unnecessary and was removed.

The first comparator took 1.1 to 1.5 us at tt, and one whose hysteresis came from
cross-coupled loads was slower still. Small output-mirror and first-inverter devices (PMOS
mirror W = 0.5 um, L = 1 um, inverter L = 0.25 um) and a tail of about 50 nA brought the
worst delay to 0.64 us at tt and 0.81 us at ss_cold (detector bench, schematic, clean-clone
CI run at commit a474f8d). The spread
of the thresholds comes mostly from the small NMOS loads and the output mirrors, so a 4 times
larger input pair made the first stage slower and did little for it. An L = 0.15 um output
inverter leaked 107 nA at ff_hot, so the buffers use L of 0.25 to 0.5 um.

19 Burst bench
--------------

The burst bench stops the transient at each pump_en edge with ngspice's `stop when` and goes
on with `resume`, so one run covers exactly one period from a burst start to the next. The
first version compared pump_en with a vector and failed with "no such node", because `stop
when` takes a number. The steady-state initial conditions leave the level shifters' outputs at
0 V, so the output moves by about 8 mV in the first 60 ns (burst bench, tt, extracted core).
The output's extremes are therefore taken from the end of the first burst to 1 us after the
second start, and the supply current over the whole period as the plan asks.

One no-load period lasted 481 us at tt and cost 1366 s of CPU on a quiet machine (burst
bench with `--at iload=0`, extracted core, with the detector before its coupling device was
removed). That is above the 12 minutes that a CI bench may take, so CI runs the bench at
2 uA and the no-load run is `make burst-noload`. At 2 uA each burst of 4 to 8 cycles costs
about 160 to 210 pC, because near the stop threshold the pump delivers about as much charge a
cycle as the drivers, the shifters and Cfly's bottom plate take, so the supply current less
the load is about twice the load there.

With the stop threshold at 0.9301 VDD the continuous output at 20 uA and tt settles at
0.9298 VDD, so no burst at that load ends within the bench, and at 25 uA and ff_hot the output
stays at 0.928 VDD, above the threshold of 0.9305 VDD (clean-clone CI run at commit 933046d).
These loads of the plan sit at or just above the boundary loads, which the plan had put at
about 21 and 25 uA from the first estimate of the threshold.

In the whole circuit DET fell 2.1 to 2.9 us after the tap crossed 0 V, against 0.43 us for
a step in the detector bench (a 62 us transient of the burst bench at 2 uA and tt with the
tap saved, netlists of commit fc72f94, extracted core). Each burst therefore ran about two
cycles past the stop threshold. The spikes of VOUT at each phase B were taken for the cause.
Note 20 gives the real one, which lay in the bench.

20 Detector start in the whole-circuit benches
----------------------------------------------

The whole-circuit benches start with uic and set only the detector's tap. The comparator's
tail is fed through Rtail (about 24 Mohm) into the input pair's own n-well, so from 0 V it
takes several microseconds to bias, and until then the comparator is slow. In the first
burst at tt DET fell 3.2 us after the stop crossing with the tap at -30 mV, and the burst
ran five cycles, while wv_det alone driven with the same VOUT waveform fell 0.37 us after it
from its operating point. C12 had put this down to the circuit.

scripts/det_ic.py now runs wv_det alone at its operating point with the kit's cards of each
corner, at every supply that a row sets and at each deck's starting VOUT, and writes every
node of the detector (resistor segments, both comparators and the outputs) into build/det.
The file picks its case inside the deck from the kit's process and resistor parameters, the
supply and the deck's vstart, and stops the run when none fits. With it, DET falls 0.47,
0.86 and 0.32 us after the crossing in the first burst at 2 uA at tt, ss_cold and ff_hot, and
the burst runs three, three and two cycles (burst bench, extracted core, commit a19e8de). The
no-load period at tt fell from 481 to 199 us and its supply current rose from 0.655 to
0.799 uA, because each burst now ends after two cycles and the bursts come more often, so the
parked current weighs more. With the 40 Mohm divider of note 21 the period at tt is 247 us and
the supply current 0.717 uA (`make burst-noload`, commit 15a33b4).

21 Supply fall while parked
---------------------------

The load's well diode ties VOUT to VDD. A fall of VDD from 1.98 to 1.62 V in 1 us took a
parked VOUT from -1.942 to -2.162 V at ff_hot, and 40 us later it was still below -1.98 V
with pump_en low (supply-fall bench, case a, on the netlists of commit 0191f36), because
nothing but the divider and the leakage lifts a parked output.

wv_det now has a second comparison, DEEP, on a tap of the same divider at 1.021/2.021 of its
length from VOUT. Its comparator copies the first one with a tail of four res_high_po
segments of 19,250 um, and the sequencer runs the pump in burst mode while DEEP is high. Its
point was first put at -1.025 VDD. The review of the change (design review, section 7, E1)
showed that a parked output started at the continuous no-load level after a mode change can
be taken just below -1.98 V by a dip of VDD to about 1.94 V without reaching that point, so
the point is -1.02 VDD. The divider is 1.25 times longer (about 40 Mohm), so that DEEP's
current fits inside det_idd_na. The first comparator's tail is unchanged.

The first version of the supply-fall bench stopped and resumed its transient to see the pump
park again. At ss_cold a resume dropped every state flip-flop of the sequencer within one
0.9 ns step, with CLK low and RST_N steady, so the sequencer went back to RESET and the hold
device tied VOUT to ground (note 3). The bench and the burst bench now run one transient
each, with no resume.

22 Park after a burst
---------------------

In the first period of the burst bench the core drew a decaying current from VDD into VNEG
after the burst, about 0.53 uA in the first microsecond and 0.08 uA 14 us later (burst bench
at tt with each block's supply sensed apart). The parked deck of the model bench was given
one burst of two cycles after its parked window, with VOUT held at the middle of the band,
and integrated the supply current and the current of the holding source over 15 us from the
rising CLK edge after pump_en falls. The charge beyond the parked currents was 0.002 pC from
VDD and none out of VOUT at tt, and -0.017 pC and -0.002 pC at ff_hot (model bench, commit
3327469, schematic). The decaying current therefore belongs to the settling of the nodes
that uic leaves at 0 V, not to each burst. The burst was taken out of the parked deck again,
since it cost about 50 s of CPU a corner to measure a charge of zero. Over the bench's later
periods the IP's parked current at tt fell from 322 to 262 nA, and the model keeps the two
terms with their measured values.

23 Detector charge at its edges
-------------------------------

The burst deck at ff_hot restarted 4.9 mV later than the model (-VOUT of 1.8057 against
1.8106 V) and drew about 6.6 pC in the microsecond around each DET rise, which the model
lacked (the bench's second and third periods at ff_hot, IP supply sensed apart). The charge
is the detector's own, and it is largest where the comparator is fastest.

The delay deck of the model bench now senses the detector's supply, and after its steps it
ramps VOUT through the restart threshold at the parked slope that the model gives at 2 uA.
Each edge's charge is the supply charge beyond the static current before the edge and the
static current after it. For a step it is taken after the move of VOUT, and on the ramp both
static levels hold the ramp's current through the divider's capacitors. The model adds the
stop edge's charge at the overdrive where DET falls, and the ramp's charge at each restart,
to the burst whose period they fall in.

On the ramp DET rose 0.41, 0.31 and 0.42 us after the crossing at tt, ss_cold and ff_hot,
where the step delays integrated along the same ramp gave 1.22, 1.35 and 1.02 us. The model
therefore takes the ramp's delay for every restart, and at ff_hot DET now rises at a -VOUT
of 1.8177 V in the model against 1.8175 V in the deck. The table below gives the edge
figures and the burst deck's period 2 at 2 uA against the model (model bench, commit
d8d1c06, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - parked slope at 2 uA (mV/us)
     - 3.07
     - 2.89
     - 3.75
   * - charge at DET's fall, 8 mV step (pC)
     - 0.82
     - 0.06
     - 3.32
   * - charge at DET's fall, 16 mV step (pC)
     - 0.50
     - 0.05
     - 1.98
   * - charge at DET's rise on the ramp (pC)
     - 1.94
     - 0.12
     - 7.12
   * - period, deck and model (us)
     - 17, 17
     - 20, 20
     - 17, 18
   * - supply current, deck and model (uA)
     - 4.190, 4.186
     - 4.182, 4.174
     - 6.000, 5.443

At ff_hot VOUT rises by about 2.9 mV at the falling CLK edge that ends each phase B, beyond
the parked slope, so after the burst the deck's output is 4.0 mV shallower than the model's
(1.8733 against 1.8773 V). Its park is therefore about 1 us shorter, and the deck draws
102.0 pC in 17 us against 98.0 pC in 18 us for the model. The same step is 2.2 mV at tt and
2.0 mV at ss_cold, where the periods agree.

24 CI time with burst mode and the supply fall
----------------------------------------------

With the supply-fall runs and the model's new block runs, a clean-clone CI run at commit
ecb8c99, made while other simulations shared the machine, took 2237 s of wall time and
11,771 s of CPU. Three cuts followed, each checked against the figures it touches.
burst_load_vout_1v62 takes the continuous run at 1.62 V, through which DET stays high, which
drops three load runs. The start-up run ends at 100 us with its settling taken over two 5 us
windows. At 90 us the output at ss_cold still drifted by 5.4 mV a period, and at 100 us by
0.54 mV, with vfinal -1.3665 V against -1.369 V at 120 us and the same t90. The load deck
settles in 30 periods. Against 40 periods the output moved by 0.33 mV and the efficiency by
0.15 points at ss_cold 1.62 V and ff_hot. A no-load deck of 20 periods was also tried, started
at -0.986 VDD, and its supply current read 0.58 uA high at tt because the no-load output still
drifted by 0.13 mV a period, so the no-load deck keeps 40 periods. The run at commit 59376a9
then took 1580 s and 9,993 s. The run at commit 476413e, with the supply-fall runs ending
26 us after the fall and the 2 uA burst run at 44 us, took 1736 s and 10,361 s, so two runs of
nearly the same work differ by about 4 % and the CPU aim of 10,000 s is met in one of them.
The next cuts are the starting points of the no-load and load runs, which need their own
settling checks at every corner, and a planted fault aimed at a shorter bench than the
no-load one.

25 Ramp clamp oxide in a supply fall
------------------------------------

The ramp clamp's gate, source and body sit on VOUT and its drain on GND, so its thin oxide
sees the magnitude of VOUT. A fall of VDD from 1.98 to 1.62 V in 1 us carries VOUT through the
well diode to -2.157 V in continuous mode and -2.214 V in burst mode at ss_cold (fall bench,
`signoff sim` on the extracted core at commit 746ee1c), beyond the 1.98 V that the oxide may
see. Section 9 had taken the settled no-load output, 25 mV inside 1.98 V at ff_hot, as the
worst case. The fall bench now prints the clamp's oxide voltage, and two rows hold it to
1.98 V in both modes at every corner, so the continuous case runs at tt and ss_cold as well.
Its continuous runs end 8 us after the fall instead of 12 us, since VOUT is back above
-1.98 V within 3.6 us at every corner.

A clamp for the supply ramp needs about 280 uA at its peak (section 9). Three changes of
wv_bulk were run on the schematic at ss_cold, and each was held against a ramp peak of at most
0.527 V, a tenth above the row's listed 0.479 V. The table below lists them.

.. list-table::
   :header-rows: 1

   * - Design
     - Change
     - Ramp peak (V)
     - Thin oxide in the fall, continuous and burst (V)
   * - landed
     - nfet_01v8_lvt MOS diode, W = 400 um
     - 0.478
     - 2.157, 2.214 (extracted core)
   * - 1
     - nfet_g5v0d10v5 MOS diode, W = 400 um
     - 0.668
     - not run
   * - 2
     - nfet_01v8_lvt cascode below the clamp, gate on the detector divider's middle node
     - 0.742
     - not run
   * - 3
     - nfet_05v0_nvt cascode of 400 um below the clamp, gate on VOUT, body on the substrate
     - 0.486
     - 1.998, 2.010

A DC sweep of each diode alone in ngspice (kit models at ss and -40 C, W = 400 um, outside
the project's benches) gives 0.676 V at 280 uA for the thick one against 0.482 V for the thin
low-threshold one, and width buys about 75 mV a decade (section 9), so no thick diode of a
drawable size meets the ramp bound. A cascode keeps the clamp's drain below GND in a fall
only if its own gate follows VOUT in a ramp and stays within 1.98 V of GND in a fall. With a
thin cascode gated from VOUT itself the ramp peak is 0.502 V (ramp bench, schematic,
ss_cold), but the only node of the IP with both properties is inside the detector's 40 Mohm
divider, which stood 0.34 V below VOUT at the ramp's peak. The cold native cascode barely conducts with its gate below its source, and
its n+ on the substrate holds the clamp's drain within 0.21 V of GND, so the thin oxide still
sees 2.0 V. Its own 5 V oxide sees the magnitude of VOUT, and it is not a g5v0d10v5 device.
The landed clamp is kept, and both rows stay open as out of reach with these records.

