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

The table below gives every locked row with its worst figure over the corners that the row
names. Every figure comes from the schematic (leaf netlists from xschem, the sequencer as kit
cells at transistor level, estimated wire loads and p-well junctions), in the CI run of
`make test` (`signoff run signoff/wilvane.toml`, report in build/signoff/wilvane/report.json).
No layout is extracted yet, so the rows that the specification sets on extracted transistors
are shown on the schematic only.

| Row                  | Limit              | Figure       | Worst corner    | Source      | Bench     | Status    |
|----------------------|--------------------|--------------|-----------------|-------------|-----------|-----------|
| noload_ratio         | >= 0.85 V/V        | 0.992 V/V    | ss_cold         | schematic   | noload    | met       |
| noload_idd           | <= 20 uA (tt)      | 8.76 uA      | tt              | schematic   | noload    | met       |
| load_vout_1v62       | <= -1.10 V         | -1.377 V     | ss_cold, 1.62 V | schematic   | load      | met       |
| ripple               | <= 150 mV          | 53.4 mV      | ff_hot          | schematic   | load      | met       |
| efficiency           | >= 50 % (tt)       | 72.6 %       | tt              | schematic   | load      | met       |
| startup_t90          | <= 250 us          | 64.6 us      | ss_cold         | schematic   | startup   | met       |
| startup_vmax         | <= 0.2 V           | 0.083 V      | ff_hot          | schematic   | startup   | met       |
| main_tt              | <= -1.30 V (tt)    | -1.585 V     | tt              | schematic   | startup   | met       |
| main_corners         | <= -1.10 V         | -1.380 V     | ss_cold         | schematic   | startup   | met       |
| model_agree          | <= 60 mV           | none         |                 |             | model     | not built |
| logic_bench          | 0 failures         | none         |                 |             | logic     | not built |
| logic_reset          | 0 unknown bits     | none         |                 |             | logic     | not built |
| flow_violations      | 0                  | none         |                 |             | flow      | not built |
| flow_setup_slack     | >= 0 ns            | none         |                 |             | flow      | not built |
| flow_hold_slack      | >= 0 ns            | none         |                 |             | flow      | not built |
| efficiency_stretch   | >= 60 % (tt)       | 72.6 %       | tt              | schematic   | load      | met       |
| ripple_stretch       | <= 80 mV           | 53.4 mV      | ff_hot          | schematic   | load      | met       |
| ramp_vmax (own)      | <= 0.2 V           | 0.872 V      | ss_cold         | schematic   | ramp      | unmet     |

The figures at each corner, from the same run, are listed below.

| Figure                       | tt        | ss_cold   | ff_hot    |
|------------------------------|-----------|-----------|-----------|
| noload.ratio (V/V)           | 0.993     | 0.992     | 0.992     |
| noload.idd_ua (uA)           | 8.76      | 7.80      | 11.91     |
| load.vout at 1.62 V (V)      | -1.403    | -1.377    | -1.421    |
| load.vout at corner VDD (V)  | -1.582    | -1.377    | -1.780    |
| load.ripple_mv (mV)          | 50.3      | 48.5      | 53.4      |
| load.eff_pct (%)             | 72.6      | 71.8      | 69.8      |
| load.cfm_drop_v (V)          | 0.071     | 0.065     | 0.076     |
| startup.vfinal (V)           | -1.585    | -1.380    | -1.781    |
| startup.t90_us (us)          | 60.5      | 64.6      | 56.6      |
| startup.vmax (V)             | 0.068     | 0.061     | 0.083     |
| startup.cfm_drop_v (V)       | 0.096     | 0.077     | 0.117     |
| startup.vneg_slew_vus (V/us) | 0.24      | 0.43      | 0.27      |
| startup.t_ready_us (us)      | 51.5      | 51.5      | 51.5      |
| ramp.vmax (V)                | 0.773     | 0.872     | 0.643     |

The supply-ramp row is the project's own. With RST_N low and VDD ramped from 0 V in 10 us,
no gate can turn the hold device on below about 1 V of supply, so the well diode lifts VOUT
to between +0.64 V and +0.87 V. The fix, which feeds the wells' deep n-well through its own
pin and a slow PMOS switch, changes the pins and is listed in signoff/pending.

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
netlists in netlist/.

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

The project needs the SKY130 kit under $PDK_ROOT, xschem, Yosys, ngspice and `signoff`, the
sign-off command installed on the machine. `signoff run` is the project's sign-off, and only
its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints.

The two commands below do all the set-up.

| Command       | What it does                                                                           |
|---------------|----------------------------------------------------------------------------------------|
| `make sim`    | netlists the leaves, synthesises the sequencer, runs the start-up bench at tt          |
| `make test`   | builds everything from source and runs `signoff run` on each configuration in signoff/ |

CI (`.ci/run`) installs what it uses and calls `make test`. The run that gave the figures in
section 1 took 1818 s of wall time on a machine where `nproc` gave 8, with 110 minutes of CPU
time in all. The start-up bench takes about 27 minutes a corner and sets the wall time, since
signoff runs the benches side by side. On 2 cores the same run is expected to take about an
hour, which has not been measured.
