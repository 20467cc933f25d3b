*------------------------------------------------------------
* wilvane.spice   Wilvane back-bias generator, top level
*------------------------------------------------------------
.include wv_core.spice
.include wireloads.spice
.include pwells.spice
.include ../build/xschem/wv_ls.spice
.include ../build/xschem/wv_cfly.spice
.include ../build/xschem/wv_cout.spice
.include ../build/xschem/wv_det.spice
.include ../build/seq/wv_seq.spice

.subckt wilvane VDD GND CLK RST_N BURST READY VOUT

* sequencer, kit cells
xseq   CLK RST_N BURST det deep pump_en hold weak strong READY VDD GND   wv_seq

* level detector of burst mode
xdet   VOUT det_d deep_d VDD GND   wv_det
xwdt   det_d det GND   wv_wire r=20 c=20f
xwdp   deep_d deep GND  wv_wire r=20 c=20f

* level shifters to VNEG
xlspa  pa     ina     ina_b     VDD GND vneg   wv_ls
xlspb  pb     inb     inb_b     VDD GND vneg   wv_ls
xlshd  hold   hold_n  hold_nb   VDD GND vneg   wv_ls
xlswk  weak   weak_n  weak_nb   VDD GND vneg   wv_ls
xlsst  strong strong_n strong_nb VDD GND vneg  wv_ls
xpwls1 vneg VDD wv_pwell area=60 perim=32
xpwls2 vneg VDD wv_pwell area=60 perim=32
xpwls3 vneg VDD wv_pwell area=60 perim=32
xpwls4 vneg VDD wv_pwell area=60 perim=32
xpwls5 vneg VDD wv_pwell area=60 perim=32

* shifter outputs into the core, about 150 um each
xwia   ina      ina_c    GND  wv_wire r=15 c=30f
xwib   inb      inb_c    GND  wv_wire r=15 c=30f
xwhd   hold_n   hold_c   GND  wv_wire r=15 c=30f
xwwk   weak_n   weak_c   GND  wv_wire r=15 c=30f
xwst   strong_n strong_c GND  wv_wire r=15 c=30f

* core
xcore  CLK pump_en pa pb ina_c inb_c hold_c weak_c strong_c cfp_c cfm_c vneg_c VOUT VDD GND  wv_core

* p-wells of the core in their deep n-wells at VDD, at the drawn areas,
* since the extraction gives no well junctions
xpwcore vneg_c VDD wv_pwell area=4736 perim=414
xpwhold VOUT   VDD wv_pwell area=551  perim=100

* MIM arrays, met3 straps of about 300 um, 20 um wide
xwfp   cfp_c  cfp    GND  wv_wire r=0.7 c=100f
xwfm   cfm_c  cfm    GND  wv_wire r=0.7 c=100f
xwvn   vneg_c vneg   GND  wv_wire r=0.7 c=100f
xcfly  cfp cfm GND     wv_cfly
xcout  vneg GND        wv_cout

.ends wilvane
