v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_cfly.sch   Flying capacitor, 200 pF MIM array
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=CFP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=CFM}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=111 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CFM}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CFP}
T {111 units of 30 x 30 um: 200 pF at 2.0 fF/um2} 60 -20 0 0 0.2 0.2 {}
T {bottom plate (met3) on CFP, which swings 0..VDD against the substrate} 60 0 0 0 0.2 0.2 {}
C {capa.sym} 300 60 0 0 {name=C2 m=1 value=1.78p}
C {lab_pin.sym} 300 30 0 0 {name=l3 lab=CFP}
C {lab_pin.sym} 300 90 0 0 {name=l4 lab=GND}
T {bottom-plate estimate: 111 x (900 um2 x 12.37 aF + 120 um x 40.99 aF)} 360 40 0 0 0.2 0.2 {}
