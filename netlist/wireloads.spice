*------------------------------------------------------------
* wireloads.spice   Estimated wire loads between blocks
*------------------------------------------------------------
* Pi sections of routed metal, with the length and width noted at each
* use. met1 0.125 ohm/sq, met3 0.047 ohm/sq, 12.4 aF/um2 plus 41 aF/um
* to substrate.

.subckt wv_wire A B GND r=1 c=1f
rwire  A B   {r}
ca     A GND {c/2}
cb     B GND {c/2}
.ends wv_wire
