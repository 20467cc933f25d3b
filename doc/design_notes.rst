..
   ------------------------------------------------------------
   design_notes.rst   Design failures met, with cause and fix
   ------------------------------------------------------------

Wilvane Design Notes
====================

Each failure met while the blocks were designed is kept here with its cause and fix.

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
use it. The same 1 uA run then gives 13.9 mV at tt, as 720 pF predicts.
