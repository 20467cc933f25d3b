* det_netlist.spice   Small detector for the initial-condition tests
.subckt wv_det VOUT DET VDD GND
XRtop tap VDD GND sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1
XRbot VOUT tap GND sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1
XMin DET tap tail tail sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' nrd='0.29 / W'
XRtail tail VDD GND sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
Cbp VOUT GND 10f m=1
.ends

.subckt wilvane VDD GND CLK VOUT
xdet   VOUT det_d VDD GND   wv_det
xwdt   det_d det GND   wv_wire r=20 c=20f
.ends wilvane
