*------------------------------------------------------------
* wv_core.spice   Drawn core: pump, drivers, bulk switch
*------------------------------------------------------------
.include ../build/xschem/wv_pump.spice
.include ../build/xschem/wv_drvp.spice
.include ../build/xschem/wv_drvn.spice
.include ../build/xschem/wv_bulk.spice

* The layout is drawn and extracted against this netlist, so it holds
* devices only. Wire loads and p-well junctions sit one level up.
.subckt wv_core CLK EN PA PB INA INB HOLD WEAK STRONG CFP CFM VNEG VOUT VDD GND

* drivers
xdrvp  CLK EN g1n g2 PA PB VDD GND              wv_drvp
xdrvn  INA INB g3 g4 VDD VNEG                   wv_drvn

* switches
xpump  g1n g2 g3 g4 CFP CFM VNEG VDD GND        wv_pump

* bulk switch
xbulk  HOLD WEAK STRONG VOUT VNEG VDD GND       wv_bulk

.ends wv_core
