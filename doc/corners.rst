..
   ------------------------------------------------------------
   corners.rst   Crossings and mismatch of the blocks
   ------------------------------------------------------------

Wilvane Corner Crossings and Mismatch
=====================================

1 Crossings
-----------

Each block's shortest bench was run once at the crossings that the specification's ranges
allow, outside CI, by `make crossings` (scripts/crossings.py, ngspice-45, one thread, seed 1,
schematic leaf netlists and the kit's combined models). The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Temperature
     - VDD
     - Poly
     - MIM
   * - ss_cold_hv
     - ss
     - -40 C
     - 1.98 V
     - high
     - low
   * - ff_hot_lv
     - ff
     - 105 C
     - 1.62 V
     - low
     - high
   * - tt_hh
     - tt
     - 27 C
     - 1.8 V
     - high
     - high
   * - tt_ll
     - tt
     - 27 C
     - 1.8 V
     - low
     - low
   * - ss_lh
     - ss
     - -40 C
     - 1.62 V
     - low
     - high
   * - ff_hl
     - ff
     - 105 C
     - 1.98 V
     - high
     - low

The worst figure of each budget over these six crossings and the three sign-off corners is
given below. No block missed a budget and no run failed, so no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Worst value
     - At
   * - phase pair S1 and S3
     - at most 500 ohm
     - 296 ohm
     - ff_hot_lv
   * - phase pair S2 and S4
     - at most 500 ohm
     - 226 ohm
     - ff_hot_lv
   * - S4 over S2 at VNEG = 0 V
     - at most 0.25
     - 0.223
     - ss_cold, ss_lh
   * - dead time
     - at least 3 ns
     - 8.9 ns
     - ss_cold_hv
   * - shifter delay at VNEG = 0 V
     - at most 8 ns
     - 4.79 ns
     - ss_cold, ss_lh
   * - hold resistance
     - at most 1 kohm
     - 680 ohm
     - ff_hot_lv
   * - weak resistance
     - 10 to 20 kohm
     - 11.5 to 17.3 kohm
     - ss_lh, ff_hl
   * - strong resistance
     - at most 100 ohm
     - 73 ohm
     - ff_hot_lv
   * - VNEG-step flips
     - 0
     - 0
     - every corner

The flying capacitor measured 178.5, 201.8 and 226.4 pF and Cout 268.5, 303.6 and 340.7 pF with
the MIM corner low, nominal and high.

2 Mismatch
----------

`make mismatch` ran 30 mismatch samples of the whole-circuit load bench at tt (seeds 1 to 30,
benches/mismatch.toml, schematic core) and scripts/mismatch_table.py gave the spread below. No
sample failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Min
     - Max
   * - load.vout (V)
     - -1.58235
     - 36 uV
     - -1.58242
     - -1.58228
   * - load.ripple_mv (mV)
     - 50.163
     - 0.027
     - 50.114
     - 50.205
   * - load.eff_pct (%)
     - 72.914
     - 0.0066
     - 72.906
     - 72.930

The dead-time row of the drawn core carries 10 samples at tt in CI, which is where matching
bears on the design.
