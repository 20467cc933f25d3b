*------------------------------------------------------------
* load.inc   Well load: p-well diode and current sink
*------------------------------------------------------------
* wv_pw2dn comes with the netlist (pwells.spice)

* Diode area in um2, at tt
* 720 pF at 0 V            area 1.883e6   steady-state benches
* 720 pF at 3.1 V reverse  area 3.513e6   start-up bench, 1.34 nF at 0 V
*
* The sink draws iload x tanh(max(0, vknee - V(VOUT)) / 50 mV) from GND
* into VOUT. The steady-state benches keep vknee = 0, so the sink can
* never lift VOUT above ground. The start-up bench sets vknee = 0.5 V, so
* the full current still flows at +0.3 V and the hold device is tested.

.subckt wv_load VOUT VDD GND area=1.883e6 iload=40u vknee=0
xwell  VOUT VDD wv_pw2dn area={area} perim={4*sqrt(area)}
bsink  GND  isense i = {iload} * tanh(max(0, {vknee} - v(VOUT, GND)) / 0.05)
vsense isense VOUT 0
.ends wv_load
