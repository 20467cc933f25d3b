# Wilvane

Wilvane is a negative back-bias generator IP on SKY130. A 1 : -1 charge-pump inverter with
on-chip MIM capacitors (200 pF flying, 300 pF output) holds the isolated p-wells of a
microcontroller near -1.3 V under a 40 uA well load from a 1.8 V supply. The pump's own rail
VNEG reaches the wells (VOUT) through a bulk switch that holds them at ground while the pump
charges, then joins them through a weak path of 10 to 20 kohm and later a strong switch whose gate
rises slowly. A sequencer of sky130_fd_sc_hd cells times the stages from
the pump clock.

```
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
```

## 1 Results

The datasheet, doc/datasheet.rst, gives every row at each corner with its limit, its source and
the run that made it, the model's curves against load, supply and clock, the start-up
waveform, burst mode, the layout and the conditions of use. The table below gives each row's
worst figure over the corners that the row names, from the clean-clone CI run of `make test`
at commit 476413e (`signoff run` on signoff/wilvane.toml and signoff/wv_core.toml, reports in
build/signoff/NAME/report.json). The whole-circuit rows simulate the extracted core (wv_pump,
wv_drvp, wv_drvn and wv_bulk as drawn, capacitance-only extraction), while the level shifters,
the MIM arrays, the detector and the sequencer's kit cells stay schematic, as planned. signoff
therefore labels these rows "on the schematic". Source "extracted core" below means exactly
this mix. Every row other than the burst rows is taken with BURST low.

| Row                  | Limit              | Figure       | Worst corner    | Source            | Bench     | Status       |
|----------------------|--------------------|--------------|-----------------|-------------------|-----------|--------------|
| noload_ratio         | >= 0.85 V/V        | 0.9855 V/V   | ss_cold         | extracted core    | noload    | met          |
| noload_idd           | <= 20 uA (tt)      | 13.84 uA     | tt              | extracted core    | noload    | met          |
| load_vout_1v62       | <= -1.10 V         | -1.365 V     | ss_cold, 1.62 V | extracted core    | load      | met          |
| ripple               | <= 150 mV          | 59.4 mV      | ff_hot          | extracted core    | load      | met          |
| efficiency           | >= 50 % (tt)       | 65.4 %       | tt              | extracted core    | load      | met          |
| startup_t90          | <= 250 us          | 65.6 us      | ss_cold         | extracted core    | startup   | met          |
| startup_vmax         | <= 0.2 V           | 0.081 V      | ff_hot          | extracted core    | startup   | met          |
| main_tt              | <= -1.30 V (tt)    | -1.574 V     | tt              | extracted core    | startup   | met          |
| main_corners         | <= -1.10 V         | -1.367 V     | ss_cold         | extracted core    | startup   | met          |
| model_agree          | <= 60 mV           | 0.15 mV      | ff_hot          | model, extracted  | model     | met          |
| logic_bench          | 0 failures         | 0            | once            | RTL               | logic     | met          |
| logic_reset          | 0 unknown bits     | 0            | once            | RTL and gates     | logic     | met          |
| flow_violations      | 0                  | 0            | once            | routed block      | flow      | met          |
| flow_setup_slack     | >= 0 ns            | 2.87 ns      | slow            | routed block      | flow      | met          |
| flow_hold_slack      | >= 0 ns            | 0.154 ns     | fast            | routed block      | flow      | met          |
| efficiency_stretch   | >= 60 % (tt)       | 65.4 %       | tt              | extracted core    | load      | met          |
| ripple_stretch       | <= 80 mV           | 59.4 mV      | ff_hot          | extracted core    | load      | met          |
| ramp_vmax (own)      | <= 0.2 V           | 0.479 V      | ss_cold         | extracted core    | ramp      | out of reach |
| fall_clamp_oxide_burst (own) | <= 1.98 V  | 2.214 V      | ss_cold         | extracted core    | fall      | out of reach |
| fall_clamp_oxide_cont (own) | <= 1.98 V   | 2.157 V      | ss_cold         | extracted core    | fall      | out of reach |
| vneg_step_flips (own)| 0                  | 0            | every corner    | schematic leaves  | vneg_step | met          |
| det_stop_ratio (own) | 0.92 to 0.94 V/V   | 0.9292 V/V   | ss_cold         | detector schematic| det       | met          |
| det_stop_ratio_mismatch (own) | 0.92 to 0.94, 10 samples | 0.9226 to 0.9366 | tt | detector schematic | det | met          |
| det_hysteresis_mv (own) | >= 10 mV        | 21.1 mV      | ss_cold         | detector schematic| det       | met          |
| det_delay_us (own)   | <= 1 us            | 0.801 us     | ss_cold         | detector schematic| det       | met          |
| det_idd_na (own)     | <= 250 nA          | 235 nA       | ff_hot          | detector schematic| det       | met          |
| det_deep_ratio (own) | 1.005 to 1.045 V/V | 1.0211 V/V   | ss_cold         | detector schematic| det       | met          |
| det_deep_ratio_mismatch (own) | 1.005 to 1.045, 10 samples | 1.0110 to 1.0299 | tt | detector schematic | det | met      |
| det_deep_delay_us (own) | <= 4 us         | 1.85 us      | ss_cold         | detector schematic| det       | met          |
| fall_recover_burst_us (own) | <= 10 us    | 5.21 us      | ss_cold         | extracted core    | fall      | met          |
| fall_parks (own)     | >= 1               | 1            | every corner    | extracted core    | fall      | met          |
| fall_recover_cont_us (own) | <= 10 us (ff_hot) | 2.59 us | ff_hot          | extracted core    | fall      | met          |
| fall_recover_edge_us (own) | <= 10 us (ff_hot) | 2.83 us | ff_hot          | extracted core    | fall      | met          |
| burst_load_vout_1v62 (own) | <= -1.10 V   | -1.365 V     | ss_cold, 1.62 V | extracted core    | load      | met          |
| burst_load_det_high (own) | >= 0.9 V/V    | 0.9997 V/V   | ss_cold, 1.62 V | extracted core    | load      | met          |
| burst_ratio (own)    | >= 0.85 V/V, no load | 0.9161 V/V | ss_cold         | model, extracted  | model     | met          |
| burst_ripple_noload (own) | <= 150 mV, no load | 63.9 mV | ff_hot          | model, extracted  | model     | met          |
| burst_idd (own)      | <= 5 uA, no load   | 1.573 uA     | ff_hot          | model, extracted  | model     | met          |
| burst_idd_tt (own)   | <= 2 uA, no load (tt) | 0.475 uA  | tt              | model, extracted  | model     | met          |
| burst_idd_stretch (own) | <= 1 uA, no load (tt) | 0.475 uA | tt            | model, extracted  | model     | met          |
| burst_model_agree (own) | <= 15 %, 2 uA   | 9.3 %        | ff_hot          | model, extracted  | model     | met          |
| burst_ripple_ss_cold (own) | <= 150 mV, 13 uA | 77.3 mV  | ss_cold         | extracted core    | burst     | met          |
| burst_ripple_tt (own) | <= 150 mV, 17 uA  | 79.2 mV      | tt              | extracted core    | burst     | met          |
| burst_ripple_ff_hot (own) | <= 150 mV, 20 uA | 99.8 mV   | ff_hot          | extracted core    | burst     | met          |
| cfm_drop goals (own) | <= 0.4 V           | 0.117 V      | ff_hot          | extracted core    | startup   | met          |
| vneg_slew goal (own) | <= 1 V/us          | 0.33 V/us    | ss_cold         | extracted core    | startup   | met          |
| dead_time (wv_core)  | >= 3 ns            | 20.2 ns      | ff_hot          | extracted         | deadtime  | met          |
| dead_time_mismatch   | >= 3 ns, 10 samples| 25.6 ns      | tt              | extracted         | deadtime  | met          |

The seven planted faults (four in circuits, one in the layout and two in the sequencer) were
each caught in the same run. The drawn core, with the ramp clamp, is 188 by 257 um
(48,426 um2), passes Magic's full rules and the kit's KLayout deck with no error and matches
its schematic in LVS.

The supply-ramp row is the project's own. With RST_N low and VDD ramped from 0 V in 10 us,
the well diode carries VOUT up with the supply before any device of the IP conducts. Three
recorded attempts in wv_bulk (doc/ramp_attempts/, schematic) brought the peak down to 0.478 V
at ss_cold at best, and no kit device can hold it at +0.2 V with the deep n-well on VDD
without breaking the no-load rows (doc/design_review.rst, R8). The row carries these records
as out of reach and stays in signoff/pending. The third attempt, a low-threshold MOS diode
from VOUT to GND in the hold device's p-well, is part of wv_bulk and drawn in the core, and
the figure above is with it.

The two rows on the ramp clamp's oxide are the project's own as well, and their figures come
from the clean-clone CI run at commit 8575bf2 (section 4). The clamp's gate sits on VOUT and
its drain on GND, so a fall of VDD from 1.98 to 1.62 V in 1 us puts the deepest -VOUT across
its thin oxide for a few microseconds. Three recorded attempts in wv_bulk (doc/oxide_attempts/,
schematic), a thick-oxide clamp and two cascodes below the thin one, either raised the ramp
peak above 0.527 V or still left more than 1.98 V on the thin oxide. Both rows carry these
records as out of reach and stay in signoff/pending.

The burst rows are the project's own (section 3). One no-load burst period takes up to 32
minutes of CPU on transistors, so the no-load rows take the model in burst mode, whose
parameters come from block runs at each corner, and the model bench compares the model with
the burst bench at 2 uA on the extracted core (burst_model_agree). `make burst-noload` runs
the no-load transistor bench outside CI, and its figures are recorded in the datasheet,
section 7.2. They lie above the model's at no load (0.717 against 0.475 uA at tt, 2.57
against 1.57 uA at ff_hot; transistor runs of `make burst-noload` at commit 15a33b4 on the
extracted core, model in the CI run above) and also meet every no-load row. burst_load_vout_1v62 is taken
from the continuous run at 1.62 V, through which DET stays high (burst_load_det_high), so with
BURST high the pump would run on every clock just the same. A supply fall from 1.98 to
1.62 V under a parked pump is caught by DEEP and VOUT is back above -1.98 V within 5.3 us at
every corner (supply-fall bench, extracted core, the CI run above). The two modes compare as below at tt (extracted core, the CI run above, and the
no-load burst runs of `make burst-noload` named in the datasheet).

| Figure                         | BURST low            | BURST high                  |
|--------------------------------|----------------------|-----------------------------|
| Pump clocked                   | every cycle          | while DET or DEEP is high   |
| Supply current, no load        | 13.84 uA             | 0.717 uA (transistors), 0.475 uA (model) |
| Supply current, 2 uA load      | not run              | 4.19 uA                     |
| Supply current, 40 uA, 1.62 V  | 51.79 uA             | 51.79 uA                    |
| Output at 40 uA, 1.62 V        | -1.392 V             | -1.392 V                    |

Conditions of use:

- RST_N must be low while VDD ramps. VOUT then peaks at up to +0.48 V with a 10 us ramp
  (ss_cold, extracted layout, the CI run above), and higher with a faster ramp. RST_N must
  also be low before VDD falls below its range.
- A fall of VDD inside its range puts more than 1.98 V across the ramp clamp's thin oxide for
  a few microseconds, as the clamp rows above give.
- The clock must keep running while VOUT is in use.
- For about 0.1 ms after VDD rises, DEEP's bias settles and DEEP may read high, which only
  runs the pump (det_powerup block bench, outside CI).

The corner crossings (`make crossings`) and a 30-sample mismatch run of the load bench
(`make mismatch`) were run once, outside CI, and are recorded in doc/corners.rst.

## 2 Pins

The IP has one supply and five signal pins.

| Pin     | Direction   | Level              | Function                                                 |
|---------|-------------|--------------------|----------------------------------------------------------|
| VDD     | supply      | 1.62 V to 1.98 V   | supply, and the tie of every deep n-well                 |
| GND     | supply      | 0 V                | ground and p-substrate                                   |
| CLK     | input       | 0/VDD, 1 MHz       | pump clock                                               |
| RST_N   | input       | 0/VDD              | low holds VOUT at GND and stops the pump, with no clock  |
| BURST   | input       | 0/VDD              | high lets the pump stop in RUN while VOUT is deep enough |
| READY   | output      | 0/VDD              | high once the strong switch has been turned on           |
| VOUT    | output      | about -1.3 V       | the biased wells, 720 pF well diode and up to 40 uA      |

The clock must keep running while VOUT is in use. READY reports the sequence, not the level.

## 3 Blocks

Each leaf is an xschem schematic in xschem/ with its symbol, and the levels above are SPICE
netlists in netlist/. wv_core (netlist/wv_core.spice) holds wv_pump, wv_drvp, wv_drvn and
wv_bulk and is drawn in Magic Tcl by layout/wv_core.tcl from the kit's device generators,
with the VNEG p-well and the hold device's VOUT p-well each in a deep n-well ringed on VDD.

| Block     | Contents                                                                                                                                                           |
|-----------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| wv_pump   | S1 pfet_01v8 VDD-CFP, S2 nfet_01v8 CFP-GND, S3 and S4 nfet_g5v0d10v5 CFM-GND and CFM-VNEG in the p-well at VNEG                                                    |
| wv_drvp   | clock gate, cross-coupled non-overlap pair, delayed turn-on of S1 and S2, tapered buffers                                                                          |
| wv_ls     | cross-coupled shifter from 0..VDD to VNEG..VDD, no static current                                                                                                  |
| wv_drvn   | break-before-make between G3 and G4, thick-oxide buffers                                                                                                           |
| wv_bulk   | hold VOUT-GND (body on VOUT), weak switch with 12 kohm res_high_po, strong switch with its gate raised through 1.5 Mohm, ramp clamp (nfet_01v8_lvt diode VOUT-GND) |
| wv_cfly   | 111 cap_mim_m3_1 units of 30 x 30 um, bottom plate on CFP with its estimate                                                                                        |
| wv_cout   | 167 cap_mim_m3_1 units of 30 x 30 um, bottom plate on GND                                                                                                          |
| wv_det    | res_high_po divider VDD-VOUT of 40 Mohm compensated by cap_mim_m3_1, comparator of its tap against GND with switched-tap hysteresis (DET), second comparator at -1.02 VDD (DEEP) |
| wv_seq    | rtl/wv_seq.sv, synthesised by Yosys to 41 sky130_fd_sc_hd cells (12 dfrtp_1, 1 dfrtn_1)                                                                            |

The sequencer steps RESET, CHARGE (hold on, 16 cycles), GAP (1 cycle), WEAK (32 cycles) and
RUN (weak and strong on, READY high). Every flip-flop resets asynchronously from RST_N, HOLD
is decoded from RST_N through gates, and the release passes two flip-flops on CLK. pump_en
comes from a flip-flop on the falling edge of CLK. It is set in CHARGE, GAP and WEAK, and in
RUN while the synchronised BURST is low. With BURST high in RUN it samples DET or DEEP
directly, so the pump stops in phase A while VOUT is deeper than -0.93 VDD, restarts once VOUT
has risen past about -0.918 VDD, and runs again while VOUT is deeper than -1.02 VDD, which
only a fall of VDD under a parked pump can cause. BURST passes two flip-flops on CLK, reset
to off.

## 4 Building and sign-off

The project needs the SKY130 kit under $PDK_ROOT, xschem, Yosys, ngspice, Magic, Netgen,
KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3.11 with
numpy, scipy, pytest and matplotlib (CI installs these four from PyPI into build/venv), and
`signoff`, the sign-off command installed on the machine. `signoff run` is the project's
sign-off, and only its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items, signoff/pending, which CI prints.

The behavioural model (model/) solves the pump's output resistance, ripple and efficiency from
switch resistances, conduction times, capacitances and currents that its command bench takes
from block simulations of the same netlists at each corner. The bench also runs the load deck
on the extracted core and prints model.agree_mv. The model's measurement code and equations
have pytest tests in tests/, with inputs in tests/cases/.

The make targets are listed below.

| Command           | What it does                                                                          |
|-------------------|---------------------------------------------------------------------------------------|
| `make all`        | netlists the leaves, synthesises the sequencer, draws the core into build/layout      |
| `make sim`        | the start-up bench at one corner (CORNER=tt)                                          |
| `make logic`      | the sequencer's self-checking bench and reset test in Icarus                          |
| `make flow`       | the sequencer through the stock OpenROAD flow, with its slack and violations          |
| `make test`       | builds everything, runs pytest, then `signoff run` on each configuration in signoff/  |
| `make curves`     | the model's curves and the start-up plot in doc/, from the last `make test`           |
| `make datasheet`  | `make curves` and the datasheet's results table (RUN names the run)                   |
| `make crossings`  | block benches at the corner crossings, outside CI                                     |
| `make mismatch`   | 30 mismatch samples of the load bench at tt, outside CI                               |
| `make burst-noload` | one no-load burst period a corner, outside CI (about 7 to 32 minutes of CPU a run) |
| `make picture`    | the layout picture doc/wv_core_layout.png                                             |

CI (`.ci/run`) installs what it uses and calls `make test` under /usr/bin/time, and prints
its wall time and the CPU time (user plus system) of every process that make waits for.
The clean-clone run behind the figures in section 1 (commit 476413e, with an empty HOME)
took 1736 s of wall time and 10,361 s of CPU time (10,284 s user and 77 s system) on a
machine where `nproc` gave 8, with SIGNOFF OPEN for wilvane and SIGNOFF PASS for wv_core.
The wall time is inside its aim of 1,800 s, and the CPU time is 361 s (3.6 %) above its aim
of 10,000 s. The run before it, at commit 59376a9, whose benches ran a few microseconds
longer, took 1580 s and 9,993 s, inside both aims, so the two runs differ by about 4 % in CPU
time for the same work and the CPU aim is not met with any margin. A 2-core machine needs
about 87 minutes for 10,361 s. The cuts that pay for the supply-fall runs and the model's new block runs
are these. burst_load_vout_1v62 takes the continuous run at 1.62 V, which drops three load
runs. The start-up run ends at 100 us, where the output at ss_cold drifts by 0.54 mV a period,
and the load deck settles in 30 periods, within 0.33 mV and 0.15 points of efficiency of the
40-period run. The burst and supply-fall runs are one transient each, ended just past their
last event. The three start-up runs start only once the first no-load and load runs have
finished, in the order of the rows, and they set the wall time.

The clean-clone run at commit 8575bf2 (empty HOME, `nproc` 8), which adds the ramp clamp's
oxide rows and with them the continuous supply-fall runs at tt and ss_cold, ended with the same
verdicts and took 3028 s of wall time and 18,534 s of CPU time (18,446 s user and 89 s
system), over both aims. The host ran about 1.6 times slower that day. A `signoff sim` of the
load bench at tt on the otherwise idle machine after that run took about 440 s of CPU a run
(two runs side by side), against about 280 s a load run before, and each start-up run took
about 1,800 s of wall time. Every row that both runs made gave the same figure.
The two new supply-fall runs took 171 and 181 s of CPU in that run, and the continuous runs
now end 8 us after the fall instead of 12 us. At that host speed a 2-core machine would need
about 154 minutes, beyond the 120 minutes that CI has.
