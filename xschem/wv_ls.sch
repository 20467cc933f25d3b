v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_ls.sch   Level shifter, 0..VDD to VNEG..VDD
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -300 0 0 {name=p2 lab=OUT}
C {opin.sym} -300 -280 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -300 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=GND}
C {iopin.sym} -300 -220 0 0 {name=p6 lab=VNEG}
T {input inverter} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l_MP1_t lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l_MP1_g lab=IN}
C {lab_pin.sym} 20 -180 0 1 {name=l_MP1_b lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l_MP1_u lab=INB}
T {L=0.5: low leakage when hot} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l_MN1_t lab=INB}
C {lab_pin.sym} -20 20 0 0 {name=l_MN1_g lab=IN}
C {lab_pin.sym} 20 20 0 1 {name=l_MN1_b lab=GND}
C {lab_pin.sym} 20 50 0 1 {name=l_MN1_u lab=GND}
T {L=0.5: low leakage when hot} -40 70 0 0 0.2 0.2 {}
T {pull-ups} 340 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -180 0 0 {name=MP2 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l_MP2_t lab=VDD}
C {lab_pin.sym} 360 -180 0 0 {name=l_MP2_g lab=INB}
C {lab_pin.sym} 400 -180 0 1 {name=l_MP2_b lab=VDD}
C {lab_pin.sym} 400 -150 0 1 {name=l_MP2_u lab=XA}
T {W=5: beats MN3 at ss_cold, VNEG -1.6 V} 340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 20 0 0 {name=MP3 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -10 0 1 {name=l_MP3_t lab=VDD}
C {lab_pin.sym} 360 20 0 0 {name=l_MP3_g lab=IN}
C {lab_pin.sym} 400 20 0 1 {name=l_MP3_b lab=VDD}
C {lab_pin.sym} 400 50 0 1 {name=l_MP3_u lab=XB}
T {W=5: beats MN2 at ss_cold, VNEG -1.6 V} 340 70 0 0 0.2 0.2 {}
T {latch} 720 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -180 0 0 {name=MN2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l_MN2_t lab=XA}
C {lab_pin.sym} 740 -180 0 0 {name=l_MN2_g lab=XB}
C {lab_pin.sym} 780 -180 0 1 {name=l_MN2_b lab=VNEG}
C {lab_pin.sym} 780 -150 0 1 {name=l_MN2_u lab=VNEG}
T {L=2: weak against MP2 at 3.2 V drive} 720 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 20 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l_MN3_t lab=XB}
C {lab_pin.sym} 740 20 0 0 {name=l_MN3_g lab=XA}
C {lab_pin.sym} 780 20 0 1 {name=l_MN3_b lab=VNEG}
C {lab_pin.sym} 780 50 0 1 {name=l_MN3_u lab=VNEG}
T {L=2: weak against MP3 at 3.2 V drive} 720 70 0 0 0.2 0.2 {}
T {output inverters} 1100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -180 0 0 {name=MP4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 -210 0 1 {name=l_MP4_t lab=VDD}
C {lab_pin.sym} 1120 -180 0 0 {name=l_MP4_g lab=XB}
C {lab_pin.sym} 1160 -180 0 1 {name=l_MP4_b lab=VDD}
C {lab_pin.sym} 1160 -150 0 1 {name=l_MP4_u lab=OUT}
T {W=2: 50 fF load} 1100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 20 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 -10 0 1 {name=l_MN4_t lab=OUT}
C {lab_pin.sym} 1120 20 0 0 {name=l_MN4_g lab=XB}
C {lab_pin.sym} 1160 20 0 1 {name=l_MN4_b lab=VNEG}
C {lab_pin.sym} 1160 50 0 1 {name=l_MN4_u lab=VNEG}
T {W=1: 50 fF load} 1100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 220 0 0 {name=MP5 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 190 0 1 {name=l_MP5_t lab=VDD}
C {lab_pin.sym} 1120 220 0 0 {name=l_MP5_g lab=XA}
C {lab_pin.sym} 1160 220 0 1 {name=l_MP5_b lab=VDD}
C {lab_pin.sym} 1160 250 0 1 {name=l_MP5_u lab=OUTB}
T {W=2: 50 fF load} 1100 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 420 0 0 {name=MN5 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l_MN5_t lab=OUTB}
C {lab_pin.sym} 1120 420 0 0 {name=l_MN5_g lab=XA}
C {lab_pin.sym} 1160 420 0 1 {name=l_MN5_b lab=VNEG}
C {lab_pin.sym} 1160 450 0 1 {name=l_MN5_u lab=VNEG}
T {W=1: 50 fF load} 1100 470 0 0 0.2 0.2 {}
T {p-well} 1480 -300 0 0 0.3 0.3 {}
