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
RST_N ->|         |  STRONG       |  x3   |   |         |-----------> VOUT (wells)
        |         |--> READY      +-------+   +---------+  hold to GND
        +---------+
```

## 1 Results

The table below gives every row with its worst figure over the corners that the row names,
from the clean-clone CI run of `make test` (`signoff run` on signoff/wilvane.toml and
signoff/wv_core.toml, reports in build/signoff/NAME/report.json). The whole-circuit rows
simulate the extracted core (wv_pump, wv_drvp, wv_drvn and wv_bulk as drawn, capacitance-only
extraction), while the level shifters, the MIM arrays and the sequencer's kit cells stay
schematic, as planned. signoff therefore labels these rows "on the schematic". Source
"extracted core" below means exactly this mix.

| Row                  | Limit              | Figure       | Worst corner    | Source          | Bench     | Status       |
|----------------------|--------------------|--------------|-----------------|-----------------|-----------|--------------|
| noload_ratio         | >= 0.85 V/V        | 0.986 V/V    | ss_cold         | extracted core  | noload    | met          |
| noload_idd           | <= 20 uA (tt)      | 13.56 uA     | tt              | extracted core  | noload    | met          |
| load_vout_1v62       | <= -1.10 V         | -1.366 V     | ss_cold, 1.62 V | extracted core  | load      | met          |
| ripple               | <= 150 mV          | 60.4 mV      | ff_hot          | extracted core  | load      | met          |
| efficiency           | >= 50 % (tt)       | 65.9 %       | tt              | extracted core  | load      | met          |
| startup_t90          | <= 250 us          | 65.6 us      | ss_cold         | extracted core  | startup   | met          |
| startup_vmax         | <= 0.2 V           | 0.082 V      | ff_hot          | extracted core  | startup   | met          |
| main_tt              | <= -1.30 V (tt)    | -1.575 V     | tt              | extracted core  | startup   | met          |
| main_corners         | <= -1.10 V         | -1.369 V     | ss_cold         | extracted core  | startup   | met          |
| model_agree          | <= 60 mV           | none         |                 |                 | model     | not built    |
| logic_bench          | 0 failures         | none         |                 |                 | logic     | not built    |
| logic_reset          | 0 unknown bits     | none         |                 |                 | logic     | not built    |
| flow_violations      | 0                  | none         |                 |                 | flow      | not built    |
| flow_setup_slack     | >= 0 ns            | none         |                 |                 | flow      | not built    |
| flow_hold_slack      | >= 0 ns            | none         |                 |                 | flow      | not built    |
| efficiency_stretch   | >= 60 % (tt)       | 65.9 %       | tt              | extracted core  | load      | met          |
| ripple_stretch       | <= 80 mV           | 60.4 mV      | ff_hot          | extracted core  | load      | met          |
| ramp_vmax (own)      | <= 0.2 V           | 0.843 V      | ss_cold         | extracted core  | ramp      | out of reach |
| vneg_step_flips (own)| 0                  | 0            | every corner    | schematic       | vneg_step | met          |
| cfm_drop goals (own) | <= 0.4 V           | 0.117 V      | ff_hot          | extracted core  | startup   | met          |
| vneg_slew goal (own) | <= 1 V/us          | 0.33 V/us    | ss_cold         | extracted core  | startup   | met          |
| dead_time (wv_core)  | >= 3 ns            | 20.3 ns      | ff_hot          | extracted       | deadtime  | met          |
| dead_time_mismatch   | >= 3 ns, 10 samples| 25.6 ns      | tt              | extracted       | deadtime  | met          |

The drawn core passes Magic's full rules and the kit's KLayout deck with no error and matches
its schematic in LVS (wv_core, 188 by 250 um, 47,053 um2). Its picture is
doc/wv_core_layout.png, made by `make picture`. Against the schematic core of the previous
release the extraction raised the dead time from about 10 to 26 ns at tt and the no-load
current from 8.8 to 13.6 uA, and lowered the efficiency at tt from 72.6 to 65.9 %, because
the wiring loads the delay nodes and gates of the drivers.

The figures at each corner, from the same run, are listed below.

| Figure                       | tt        | ss_cold   | ff_hot    |
|------------------------------|-----------|-----------|-----------|
| noload.ratio (V/V)           | 0.987     | 0.986     | 0.987     |
| noload.idd_ua (uA)           | 13.56     | 11.90     | 17.56     |
| load.vout at 1.62 V (V)      | -1.392    | -1.366    | -1.411    |
| load.vout at corner VDD (V)  | -1.571    | -1.366    | -1.769    |
| load.ripple_mv (mV)          | 56.0      | 53.0      | 60.4      |
| load.eff_pct (%)             | 65.9      | 65.9      | 62.8      |
| load.cfm_drop_v (V)          | 0.055     | 0.032     | 0.064     |
| startup.vfinal (V)           | -1.575    | -1.369    | -1.771    |
| startup.t90_us (us)          | 60.6      | 65.6      | 57.6      |
| startup.vmax (V)             | 0.067     | 0.060     | 0.082     |
| startup.cfm_drop_v (V)       | 0.096     | 0.075     | 0.117     |
| startup.vneg_slew_vus (V/us) | 0.22      | 0.33      | 0.31      |
| startup.t_ready_us (us)      | 51.5      | 51.5      | 51.5      |
| ramp.vmax (V)                | 0.737     | 0.843     | 0.606     |
| deadtime.dead_ns (ns)        | 25.8      | 39.9      | 20.3      |

The supply-ramp row is the project's own. With RST_N low and VDD ramped from 0 V in 10 us,
the well diode carries VOUT up with the supply before any device of the IP conducts. Three
recorded attempts in wv_bulk (doc/ramp_attempts/, schematic) brought the peak down to 0.478 V
at ss_cold at best, and no kit device can hold it at +0.2 V with the deep n-well on VDD
without breaking the no-load rows (doc/design_review.rst, R8). The row carries these records
as out of reach and stays in signoff/pending. The best attempt is not in this release,
because it adds a device to the drawn wv_bulk and waits for its review and redraw.

Conditions of use:

- RST_N must be low while VDD ramps, and VOUT then rises to as much as +0.84 V (ss_cold,
  10 us ramp, extracted core) before the hold device conducts.
- The clock must keep running while VOUT is in use.

The corner crossings (`make crossings`) and a 30-sample mismatch run of the load bench
(`make mismatch`) were run once, outside CI, and are recorded in doc/corners.rst.

## 2 Pins

The IP has one supply and four signal pins.

| Pin     | Direction   | Level              | Function                                                 |
|---------|-------------|--------------------|----------------------------------------------------------|
| VDD     | supply      | 1.62 V to 1.98 V   | supply, and the tie of every deep n-well                 |
| GND     | supply      | 0 V                | ground and p-substrate                                   |
| CLK     | input       | 0/VDD, 1 MHz       | pump clock                                               |
| RST_N   | input       | 0/VDD              | low holds VOUT at GND and stops the pump, with no clock  |
| READY   | output      | 0/VDD              | high once the strong switch has been turned on           |
| VOUT    | output      | about -1.3 V       | the biased wells, 720 pF well diode and up to 40 uA      |

The clock must keep running while VOUT is in use. READY reports the sequence, not the level.

## 3 Blocks

Each leaf is an xschem schematic in xschem/ with its symbol, and the levels above are SPICE
netlists in netlist/. wv_core (netlist/wv_core.spice) holds wv_pump, wv_drvp, wv_drvn and
wv_bulk and is drawn in Magic Tcl by layout/wv_core.tcl from the kit's device generators,
with the VNEG p-well and the hold device's VOUT p-well each in a deep n-well ringed on VDD.

| Block     | Contents                                                                                                                |
|-----------|-------------------------------------------------------------------------------------------------------------------------|
| wv_pump   | S1 pfet_01v8 VDD-CFP, S2 nfet_01v8 CFP-GND, S3 and S4 nfet_g5v0d10v5 CFM-GND and CFM-VNEG in the p-well at VNEG         |
| wv_drvp   | clock gate, cross-coupled non-overlap pair, delayed turn-on of S1 and S2, tapered buffers                               |
| wv_ls     | cross-coupled shifter from 0..VDD to VNEG..VDD, no static current                                                       |
| wv_drvn   | break-before-make between G3 and G4, thick-oxide buffers                                                                |
| wv_bulk   | hold VOUT-GND (body on VOUT), weak switch with 12 kohm res_high_po, strong switch with its gate raised through 1.5 Mohm |
| wv_cfly   | 111 cap_mim_m3_1 units of 30 x 30 um, bottom plate on CFP with its estimate                                             |
| wv_cout   | 167 cap_mim_m3_1 units of 30 x 30 um, bottom plate on GND                                                               |
| wv_seq    | rtl/wv_seq.sv, synthesised by Yosys to 34 sky130_fd_sc_hd cells                                                         |

The sequencer steps RESET, CHARGE (hold on, 16 cycles), GAP (1 cycle), WEAK (32 cycles) and
RUN (weak and strong on, READY high). Every flip-flop resets asynchronously from RST_N, HOLD
is decoded from RST_N through gates, and the release passes two flip-flops on CLK.

## 4 Building and sign-off

The project needs the SKY130 kit under $PDK_ROOT, xschem, Yosys, ngspice, Magic, Netgen,
KLayout and `signoff`, the sign-off command installed on the machine. `signoff run` is the
project's sign-off, and only its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending, which CI prints.

The make targets are listed below.

| Command          | What it does                                                                           |
|------------------|----------------------------------------------------------------------------------------|
| `make all`       | netlists the leaves, synthesises the sequencer, draws the core into build/layout       |
| `make sim`       | the start-up bench at one corner (CORNER=tt)                                           |
| `make test`      | builds everything from source and runs `signoff run` on each configuration in signoff/ |
| `make crossings` | block benches at the corner crossings, outside CI                                      |
| `make mismatch`  | 30 mismatch samples of the load bench at tt, outside CI                                |
| `make picture`   | the layout picture doc/wv_core_layout.png                                              |

CI (`.ci/run`) installs what it uses and calls `make test`. The clean-clone run behind the
figures in section 1 took 966 s of wall time on a machine where `nproc` gave 8, with
SIGNOFF OPEN for wilvane and SIGNOFF PASS for wv_core. Its simulations added up to about
70 minutes of CPU time, and the longest single run (the start-up bench at ss_cold, 120 us)
took 11.8 minutes, so a 2-core machine should need about 40 minutes, which has not been
measured.
