# Wilvane

Wilvane is a negative back-bias generator IP on SKY130. A 1 : -1 charge-pump inverter with
on-chip MIM capacitors (200 pF flying, 300 pF output) holds the isolated p-wells of a
microcontroller near -1.3 V under a 40 uA well load from a 1.8 V supply. The pump's own rail
VNEG reaches the wells (VOUT) through a bulk switch that holds them at ground while the pump
charges, then joins them through a 14 kohm weak path and later a strong switch whose gate
rises over several microseconds. A sequencer of sky130_fd_sc_hd cells times the stages from
the pump clock.

```
                 +---------+  G1N, G2                 +---------+      CFP +---------+
CLK --+--------->| wv_drvp |------------------------->|         |----------| wv_cfly |
      |     +--->|         |  PA, PB  +-------+ +---->| wv_pump |      CFM |  200 pF |
      |     |    +---------+--------->| wv_ls |-+     |         |----------|         |
      |     |                         |  x2   | |     +---------+          +---------+
      |     |                         +-------+ |  +---------+  |  VNEG    +---------+
      |     |                                   +->| wv_drvn |  +----+----| wv_cout |
      |     |                                      +---------+       |    |  300 pF |
      |     | PUMP_EN                                                |    +---------+
      v     |                                                        |
   +--------+     HOLD, WEAK, STRONG  +-------+    +---------+       |
   | wv_seq |------------------------>| wv_ls |--->| wv_bulk |-------+
   +--------+                         |  x3   |    |         |-----------> VOUT (wells)
RST_N -->|  |---> READY               +-------+    +---------+
```

## 1 Results

RESULTS_TABLE

## 2 Pins

The IP has one supply and four signal pins.

| Pin   | Direction | Level            | Function                                               |
|-------|-----------|------------------|--------------------------------------------------------|
| VDD   | supply    | 1.62 V to 1.98 V | supply, and the tie of every deep n-well               |
| GND   | supply    | 0 V              | ground and p-substrate                                 |
| CLK   | input     | 0/VDD, 1 MHz     | pump clock                                             |
| RST_N | input     | 0/VDD            | low holds VOUT at GND and stops the pump, with no clock |
| READY | output    | 0/VDD            | high once the strong switch has been turned on         |
| VOUT  | output    | about -1.3 V     | the biased wells, 720 pF well diode and up to 40 uA    |

The clock must keep running while VOUT is in use. READY reports the sequence, not the level.

## 3 Blocks

Each leaf is an xschem schematic in xschem/ with its symbol, and the levels above are SPICE
netlists in netlist/.

| Block   | Contents                                                                 |
|---------|--------------------------------------------------------------------------|
| wv_pump | S1 pfet_01v8 VDD-CFP, S2 nfet_01v8 CFP-GND, S3 and S4 nfet_g5v0d10v5 CFM-GND and CFM-VNEG in the p-well at VNEG |
| wv_drvp | clock gate, cross-coupled non-overlap pair, delayed turn-on of S1 and S2, tapered buffers |
| wv_ls   | cross-coupled shifter from 0..VDD to VNEG..VDD, no static current        |
| wv_drvn | break-before-make between G3 and G4, thick-oxide buffers                 |
| wv_bulk | hold VOUT-GND (body on VOUT), weak switch with 12 kohm res_high_po, strong switch with its gate raised through 1.5 Mohm |
| wv_cfly | 111 cap_mim_m3_1 units of 30 x 30 um, bottom plate on CFP with its estimate |
| wv_cout | 167 cap_mim_m3_1 units of 30 x 30 um, bottom plate on GND               |
| wv_seq  | rtl/wv_seq.sv, synthesised by Yosys to 34 sky130_fd_sc_hd cells          |

The sequencer steps RESET, CHARGE (hold on, 16 cycles), GAP (1 cycle), WEAK (32 cycles) and
RUN (weak and strong on, READY high). Every flip-flop resets asynchronously from RST_N, HOLD
is decoded from RST_N through gates, and the release passes two flip-flops on CLK.

## 4 Building and sign-off

The project needs the SKY130 kit under $PDK_ROOT, xschem, Yosys, ngspice and `signoff`, the
sign-off command installed on the machine. `signoff run` is the project's sign-off, and only
its verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints.

The two commands below do all the set-up.

| Command     | What it does                                                                       |
|-------------|------------------------------------------------------------------------------------|
| `make sim`  | netlists the leaves, synthesises the sequencer, runs the start-up bench at tt      |
| `make test` | builds everything from source and runs `signoff run` on each configuration in signoff/ |

CI (`.ci/run`) installs what it uses and calls `make test`. CI_TIME_LINE
