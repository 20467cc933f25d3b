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
