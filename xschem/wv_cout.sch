v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_cout.sch   Output capacitor, 300 pF MIM array
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=VNEG}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=167 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VNEG}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GND}
T {167 units of 30 x 30 um: 300 pF, sized for ripple at ff_hot} 60 -20 0 0 0.2 0.2 {}
T {bottom plate (met3) on GND, so its 2.7 pF estimate is shorted and left out} 60 0 0 0 0.2 0.2 {}
