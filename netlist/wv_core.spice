*------------------------------------------------------------
* wv_core.spice   Drawn core: pump, drivers, bulk switch
*------------------------------------------------------------
.include ../build/xschem/wv_pump.spice
.include ../build/xschem/wv_drvp.spice
.include ../build/xschem/wv_drvn.spice
.include ../build/xschem/wv_bulk.spice
.include wireloads.spice
.include pwells.spice

.subckt wv_core CLK EN PA PB INA INB HOLD WEAK STRONG CFP CFM VNEG VOUT VDD GND

* drivers
xdrvp  CLK EN g1n_d g2_d PA PB VDD GND          wv_drvp
xdrvn  INA INB g3_d g4_d VDD VNEG               wv_drvn

* gate lines, met1, about 60 um each
xwg1   g1n_d g1n GND  wv_wire r=8 c=10f
xwg2   g2_d  g2  GND  wv_wire r=8 c=10f
xwg3   g3_d  g3  GND  wv_wire r=8 c=10f
xwg4   g4_d  g4  GND  wv_wire r=8 c=10f

* switches
xpump  g1n g2 g3 g4 CFP CFM VNEG VDD GND        wv_pump

* bulk switch
xbulk  HOLD WEAK STRONG VOUT VNEG VDD GND       wv_bulk

* p-wells in the deep n-well at VDD
xpwpump VNEG VDD wv_pwell area=2400 perim=200
xpwbulk VNEG VDD wv_pwell area=2800 perim=220
xpwhold VOUT VDD wv_pwell area=150  perim=50
xpwdrvn VNEG VDD wv_pwell area=150  perim=50

.ends wv_core
