v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_pump.sch   Four pump switches of the inverter
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {ipin.sym} -600 -380 0 0 {name=p1 lab=G1N}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=G2}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=G3}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=G4}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=CFP}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=CFM}
C {iopin.sym} -600 -260 0 0 {name=p7 lab=VNEG}
C {iopin.sym} -600 -240 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p9 lab=GND}
T {positive side, gates 0..VDD} -100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MS1 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=G1N}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=CFP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {W=40: 150 ohm at ss_cold, half the phase A budget} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=CFP}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=GND}
T {W=6: kept weak so S4 is 4x stronger at VNEG = 0} 70 -10 0 0 0.2 0.2 {}
T {negative side, isolated p-well at VNEG, gates VNEG..VDD} 500 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=MS3 L=0.5 W=35 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=GND}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=G3}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=CFM}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VNEG}
T {W=35: body effect at ss_cold, 0.3 V overdrive} 670 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MS4 L=0.5 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=CFM}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=G4}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VNEG}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VNEG}
T {W=120: quarter of S2 at VNEG = 0, CFM within 0.4 V} 670 -10 0 0 0.2 0.2 {}
