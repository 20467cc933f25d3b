v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_drvp.sch   Positive-side non-overlap clock driver
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=EN}
C {opin.sym} -300 -280 0 0 {name=p3 lab=G1N}
C {opin.sym} -300 -260 0 0 {name=p4 lab=G2}
C {opin.sym} -300 -240 0 0 {name=p5 lab=PA}
C {opin.sym} -300 -220 0 0 {name=p6 lab=PB}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p8 lab=GND}
T {clock gate} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP0A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l_MP0A_t lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l_MP0A_g lab=CLK}
C {lab_pin.sym} 20 -180 0 1 {name=l_MP0A_b lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l_MP0A_u lab=CKB}
T {L=0.35: leakage when hot} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MP0B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l_MP0B_t lab=VDD}
C {lab_pin.sym} -20 20 0 0 {name=l_MP0B_g lab=EN}
C {lab_pin.sym} 20 20 0 1 {name=l_MP0B_b lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l_MP0B_u lab=CKB}
T {L=0.35: leakage when hot} -40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN0A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_MN0A_t lab=CKB}
C {lab_pin.sym} -20 220 0 0 {name=l_MN0A_g lab=CLK}
C {lab_pin.sym} 20 220 0 1 {name=l_MN0A_b lab=GND}
C {lab_pin.sym} 20 250 0 1 {name=l_MN0A_u lab=ckb_s}
T {L=0.35: leakage when hot} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN0B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l_MN0B_t lab=ckb_s}
C {lab_pin.sym} -20 420 0 0 {name=l_MN0B_g lab=EN}
C {lab_pin.sym} 20 420 0 1 {name=l_MN0B_b lab=GND}
C {lab_pin.sym} 20 450 0 1 {name=l_MN0B_u lab=GND}
T {L=0.35: leakage when hot} -40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MP0 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l_MP0_t lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l_MP0_g lab=CKB}
C {lab_pin.sym} 20 620 0 1 {name=l_MP0_b lab=VDD}
C {lab_pin.sym} 20 650 0 1 {name=l_MP0_u lab=CK}
T {L=0.35: leakage when hot} -40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MN0 L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l_MN0_t lab=CK}
C {lab_pin.sym} -20 820 0 0 {name=l_MN0_g lab=CKB}
C {lab_pin.sym} 20 820 0 1 {name=l_MN0_b lab=GND}
C {lab_pin.sym} 20 850 0 1 {name=l_MN0_u lab=GND}
T {L=0.35: leakage when hot} -40 870 0 0 0.2 0.2 {}
T {non-overlap pair} 340 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -180 0 0 {name=MP1A L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l_MP1A_t lab=VDD}
C {lab_pin.sym} 360 -180 0 0 {name=l_MP1A_g lab=CK}
C {lab_pin.sym} 400 -180 0 1 {name=l_MP1A_b lab=VDD}
C {lab_pin.sym} 400 -150 0 1 {name=l_MP1A_u lab=pa_s}
T {W=2: series pair} 340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 20 0 0 {name=MP1B L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -10 0 1 {name=l_MP1B_t lab=pa_s}
C {lab_pin.sym} 360 20 0 0 {name=l_MP1B_g lab=PBD}
C {lab_pin.sym} 400 20 0 1 {name=l_MP1B_b lab=VDD}
C {lab_pin.sym} 400 50 0 1 {name=l_MP1B_u lab=PA}
T {W=2: series pair} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=MN1A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l_MN1A_t lab=PA}
C {lab_pin.sym} 360 220 0 0 {name=l_MN1A_g lab=CK}
C {lab_pin.sym} 400 220 0 1 {name=l_MN1A_b lab=GND}
C {lab_pin.sym} 400 250 0 1 {name=l_MN1A_u lab=GND}
T {W=1: drives shifter input} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 420 0 0 {name=MN1B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 390 0 1 {name=l_MN1B_t lab=PA}
C {lab_pin.sym} 360 420 0 0 {name=l_MN1B_g lab=PBD}
C {lab_pin.sym} 400 420 0 1 {name=l_MN1B_b lab=GND}
C {lab_pin.sym} 400 450 0 1 {name=l_MN1B_u lab=GND}
T {W=1: drives shifter input} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 620 0 0 {name=MP2A L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 590 0 1 {name=l_MP2A_t lab=VDD}
C {lab_pin.sym} 360 620 0 0 {name=l_MP2A_g lab=CKB}
C {lab_pin.sym} 400 620 0 1 {name=l_MP2A_b lab=VDD}
C {lab_pin.sym} 400 650 0 1 {name=l_MP2A_u lab=pb_s}
T {W=2: series pair} 340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 820 0 0 {name=MP2B L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 790 0 1 {name=l_MP2B_t lab=pb_s}
C {lab_pin.sym} 360 820 0 0 {name=l_MP2B_g lab=PAD}
C {lab_pin.sym} 400 820 0 1 {name=l_MP2B_b lab=VDD}
C {lab_pin.sym} 400 850 0 1 {name=l_MP2B_u lab=PB}
T {W=2: series pair} 340 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1020 0 0 {name=MN2A L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 990 0 1 {name=l_MN2A_t lab=PB}
C {lab_pin.sym} 360 1020 0 0 {name=l_MN2A_g lab=CKB}
C {lab_pin.sym} 400 1020 0 1 {name=l_MN2A_b lab=GND}
C {lab_pin.sym} 400 1050 0 1 {name=l_MN2A_u lab=GND}
T {W=1: drives shifter input} 340 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1220 0 0 {name=MN2B L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1190 0 1 {name=l_MN2B_t lab=PB}
C {lab_pin.sym} 360 1220 0 0 {name=l_MN2B_g lab=PAD}
C {lab_pin.sym} 400 1220 0 1 {name=l_MN2B_b lab=GND}
C {lab_pin.sym} 400 1250 0 1 {name=l_MN2B_u lab=GND}
T {W=1: drives shifter input} 340 1270 0 0 0.2 0.2 {}
T {phase A delay} 720 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -180 0 0 {name=MPDA1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l_MPDA1_t lab=VDD}
C {lab_pin.sym} 740 -180 0 0 {name=l_MPDA1_g lab=PA}
C {lab_pin.sym} 780 -180 0 1 {name=l_MPDA1_b lab=VDD}
C {lab_pin.sym} 780 -150 0 1 {name=l_MPDA1_u lab=da_1}
T {L=2: gap and turn-on delay} 720 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 20 0 0 {name=MNDA1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l_MNDA1_t lab=da_1}
C {lab_pin.sym} 740 20 0 0 {name=l_MNDA1_g lab=PA}
C {lab_pin.sym} 780 20 0 1 {name=l_MNDA1_b lab=GND}
C {lab_pin.sym} 780 50 0 1 {name=l_MNDA1_u lab=GND}
T {L=4: gap and turn-on delay} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 220 0 0 {name=MCDA1 L=1.5 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l_MCDA1_t lab=GND}
C {lab_pin.sym} 740 220 0 0 {name=l_MCDA1_g lab=da_1}
C {lab_pin.sym} 780 220 0 1 {name=l_MCDA1_b lab=GND}
C {lab_pin.sym} 780 250 0 1 {name=l_MCDA1_u lab=GND}
T {W=1.3 L=1.5: delay load} 720 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 420 0 0 {name=MPDA2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 390 0 1 {name=l_MPDA2_t lab=VDD}
C {lab_pin.sym} 740 420 0 0 {name=l_MPDA2_g lab=da_1}
C {lab_pin.sym} 780 420 0 1 {name=l_MPDA2_b lab=VDD}
C {lab_pin.sym} 780 450 0 1 {name=l_MPDA2_u lab=PAD}
T {L=2: gap and turn-on delay} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 620 0 0 {name=MNDA2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 590 0 1 {name=l_MNDA2_t lab=PAD}
C {lab_pin.sym} 740 620 0 0 {name=l_MNDA2_g lab=da_1}
C {lab_pin.sym} 780 620 0 1 {name=l_MNDA2_b lab=GND}
C {lab_pin.sym} 780 650 0 1 {name=l_MNDA2_u lab=GND}
T {L=4: gap and turn-on delay} 720 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 820 0 0 {name=MCDA2 L=1.5 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 790 0 1 {name=l_MCDA2_t lab=GND}
C {lab_pin.sym} 740 820 0 0 {name=l_MCDA2_g lab=PAD}
C {lab_pin.sym} 780 820 0 1 {name=l_MCDA2_b lab=GND}
C {lab_pin.sym} 780 850 0 1 {name=l_MCDA2_u lab=GND}
T {W=1.3 L=1.5: delay load} 720 870 0 0 0.2 0.2 {}
T {phase B delay} 1100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -180 0 0 {name=MPDB1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -210 0 1 {name=l_MPDB1_t lab=VDD}
C {lab_pin.sym} 1120 -180 0 0 {name=l_MPDB1_g lab=PB}
C {lab_pin.sym} 1160 -180 0 1 {name=l_MPDB1_b lab=VDD}
C {lab_pin.sym} 1160 -150 0 1 {name=l_MPDB1_u lab=db_1}
T {L=2: gap and turn-on delay} 1100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 20 0 0 {name=MNDB1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -10 0 1 {name=l_MNDB1_t lab=db_1}
C {lab_pin.sym} 1120 20 0 0 {name=l_MNDB1_g lab=PB}
C {lab_pin.sym} 1160 20 0 1 {name=l_MNDB1_b lab=GND}
C {lab_pin.sym} 1160 50 0 1 {name=l_MNDB1_u lab=GND}
T {L=4: gap and turn-on delay} 1100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 220 0 0 {name=MCDB1 L=1.5 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 190 0 1 {name=l_MCDB1_t lab=GND}
C {lab_pin.sym} 1120 220 0 0 {name=l_MCDB1_g lab=db_1}
C {lab_pin.sym} 1160 220 0 1 {name=l_MCDB1_b lab=GND}
C {lab_pin.sym} 1160 250 0 1 {name=l_MCDB1_u lab=GND}
T {W=1.3 L=1.5: delay load} 1100 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 420 0 0 {name=MPDB2 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l_MPDB2_t lab=VDD}
C {lab_pin.sym} 1120 420 0 0 {name=l_MPDB2_g lab=db_1}
C {lab_pin.sym} 1160 420 0 1 {name=l_MPDB2_b lab=VDD}
C {lab_pin.sym} 1160 450 0 1 {name=l_MPDB2_u lab=PBD}
T {L=2: gap and turn-on delay} 1100 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 620 0 0 {name=MNDB2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 590 0 1 {name=l_MNDB2_t lab=PBD}
C {lab_pin.sym} 1120 620 0 0 {name=l_MNDB2_g lab=db_1}
C {lab_pin.sym} 1160 620 0 1 {name=l_MNDB2_b lab=GND}
C {lab_pin.sym} 1160 650 0 1 {name=l_MNDB2_u lab=GND}
T {L=4: gap and turn-on delay} 1100 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 820 0 0 {name=MCDB2 L=1.5 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 790 0 1 {name=l_MCDB2_t lab=GND}
C {lab_pin.sym} 1120 820 0 0 {name=l_MCDB2_g lab=PBD}
C {lab_pin.sym} 1160 820 0 1 {name=l_MCDB2_b lab=GND}
C {lab_pin.sym} 1160 850 0 1 {name=l_MCDB2_u lab=GND}
T {W=1.3 L=1.5: delay load} 1100 870 0 0 0.2 0.2 {}
T {S1 gate} 1480 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -180 0 0 {name=MP3A L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -210 0 1 {name=l_MP3A_t lab=VDD}
C {lab_pin.sym} 1500 -180 0 0 {name=l_MP3A_g lab=PA}
C {lab_pin.sym} 1540 -180 0 1 {name=l_MP3A_b lab=VDD}
C {lab_pin.sym} 1540 -150 0 1 {name=l_MP3A_u lab=ONA}
T {W=0.5: prompt turn-off} 1480 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 20 0 0 {name=MP3B L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -10 0 1 {name=l_MP3B_t lab=VDD}
C {lab_pin.sym} 1500 20 0 0 {name=l_MP3B_g lab=PAD}
C {lab_pin.sym} 1540 20 0 1 {name=l_MP3B_b lab=VDD}
C {lab_pin.sym} 1540 50 0 1 {name=l_MP3B_u lab=ONA}
T {W=0.5: prompt turn-off} 1480 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 220 0 0 {name=MN3A L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 190 0 1 {name=l_MN3A_t lab=ONA}
C {lab_pin.sym} 1500 220 0 0 {name=l_MN3A_g lab=PA}
C {lab_pin.sym} 1540 220 0 1 {name=l_MN3A_b lab=GND}
C {lab_pin.sym} 1540 250 0 1 {name=l_MN3A_u lab=ona_s}
T {L=1: slows turn-on only} 1480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 420 0 0 {name=MN3B L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 390 0 1 {name=l_MN3B_t lab=ona_s}
C {lab_pin.sym} 1500 420 0 0 {name=l_MN3B_g lab=PAD}
C {lab_pin.sym} 1540 420 0 1 {name=l_MN3B_b lab=GND}
C {lab_pin.sym} 1540 450 0 1 {name=l_MN3B_u lab=GND}
T {L=1: slows turn-on only} 1480 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 620 0 0 {name=MPG11 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 590 0 1 {name=l_MPG11_t lab=VDD}
C {lab_pin.sym} 1500 620 0 0 {name=l_MPG11_g lab=ONA}
C {lab_pin.sym} 1540 620 0 1 {name=l_MPG11_b lab=VDD}
C {lab_pin.sym} 1540 650 0 1 {name=l_MPG11_u lab=ona_1}
T {W=1: taper to S1 gate} 1480 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 820 0 0 {name=MNG11 L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 790 0 1 {name=l_MNG11_t lab=ona_1}
C {lab_pin.sym} 1500 820 0 0 {name=l_MNG11_g lab=ONA}
C {lab_pin.sym} 1540 820 0 1 {name=l_MNG11_b lab=GND}
C {lab_pin.sym} 1540 850 0 1 {name=l_MNG11_u lab=GND}
T {W=0.5: taper to S1 gate} 1480 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1020 0 0 {name=MPG12 L=0.25 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 990 0 1 {name=l_MPG12_t lab=VDD}
C {lab_pin.sym} 1500 1020 0 0 {name=l_MPG12_g lab=ona_1}
C {lab_pin.sym} 1540 1020 0 1 {name=l_MPG12_b lab=VDD}
C {lab_pin.sym} 1540 1050 0 1 {name=l_MPG12_u lab=G1N}
T {W=4: taper to S1 gate} 1480 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1220 0 0 {name=MNG12 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1190 0 1 {name=l_MNG12_t lab=G1N}
C {lab_pin.sym} 1500 1220 0 0 {name=l_MNG12_g lab=ona_1}
C {lab_pin.sym} 1540 1220 0 1 {name=l_MNG12_b lab=GND}
C {lab_pin.sym} 1540 1250 0 1 {name=l_MNG12_u lab=GND}
T {W=2: taper to S1 gate} 1480 1270 0 0 0.2 0.2 {}
T {S2 gate} 1860 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -180 0 0 {name=MP4A L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -210 0 1 {name=l_MP4A_t lab=VDD}
C {lab_pin.sym} 1880 -180 0 0 {name=l_MP4A_g lab=PB}
C {lab_pin.sym} 1920 -180 0 1 {name=l_MP4A_b lab=VDD}
C {lab_pin.sym} 1920 -150 0 1 {name=l_MP4A_u lab=ONB}
T {W=0.5: prompt turn-off} 1860 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 20 0 0 {name=MP4B L=0.35 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -10 0 1 {name=l_MP4B_t lab=VDD}
C {lab_pin.sym} 1880 20 0 0 {name=l_MP4B_g lab=PBD}
C {lab_pin.sym} 1920 20 0 1 {name=l_MP4B_b lab=VDD}
C {lab_pin.sym} 1920 50 0 1 {name=l_MP4B_u lab=ONB}
T {W=0.5: prompt turn-off} 1860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=MN4A L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 190 0 1 {name=l_MN4A_t lab=ONB}
C {lab_pin.sym} 1880 220 0 0 {name=l_MN4A_g lab=PB}
C {lab_pin.sym} 1920 220 0 1 {name=l_MN4A_b lab=GND}
C {lab_pin.sym} 1920 250 0 1 {name=l_MN4A_u lab=onb_s}
T {L=1: slows turn-on only} 1860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 420 0 0 {name=MN4B L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 1 {name=l_MN4B_t lab=onb_s}
C {lab_pin.sym} 1880 420 0 0 {name=l_MN4B_g lab=PBD}
C {lab_pin.sym} 1920 420 0 1 {name=l_MN4B_b lab=GND}
C {lab_pin.sym} 1920 450 0 1 {name=l_MN4B_u lab=GND}
T {L=1: slows turn-on only} 1860 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 620 0 0 {name=MPG21 L=0.25 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 590 0 1 {name=l_MPG21_t lab=VDD}
C {lab_pin.sym} 1880 620 0 0 {name=l_MPG21_g lab=ONB}
C {lab_pin.sym} 1920 620 0 1 {name=l_MPG21_b lab=VDD}
C {lab_pin.sym} 1920 650 0 1 {name=l_MPG21_u lab=G2}
T {W=2: taper to S2 gate} 1860 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 820 0 0 {name=MNG21 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 790 0 1 {name=l_MNG21_t lab=G2}
C {lab_pin.sym} 1880 820 0 0 {name=l_MNG21_g lab=ONB}
C {lab_pin.sym} 1920 820 0 1 {name=l_MNG21_b lab=GND}
C {lab_pin.sym} 1920 850 0 1 {name=l_MNG21_u lab=GND}
T {W=1: taper to S2 gate} 1860 870 0 0 0.2 0.2 {}
