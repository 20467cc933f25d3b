v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_drvn.sch   Negative-side switch driver with break-before-make
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=INA}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=INB}
C {opin.sym} -300 -280 0 0 {name=p3 lab=G3}
C {opin.sym} -300 -260 0 0 {name=p4 lab=G4}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p6 lab=VNEG}
T {make interlock} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -180 0 0 {name=MPF3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l_MPF3_t lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l_MPF3_g lab=G3}
C {lab_pin.sym} 20 -180 0 1 {name=l_MPF3_b lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l_MPF3_u lab=G3N}
T {L=2: weak, low trip point} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 20 0 0 {name=MNF3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l_MNF3_t lab=G3N}
C {lab_pin.sym} -20 20 0 0 {name=l_MNF3_g lab=G3}
C {lab_pin.sym} 20 20 0 1 {name=l_MNF3_b lab=VNEG}
C {lab_pin.sym} 20 50 0 1 {name=l_MNF3_u lab=VNEG}
T {W=1: trips near VNEG + Vth} -40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MPF4 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_MPF4_t lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l_MPF4_g lab=G4}
C {lab_pin.sym} 20 220 0 1 {name=l_MPF4_b lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l_MPF4_u lab=G4N}
T {L=2: weak, low trip point} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MNF4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l_MNF4_t lab=G4N}
C {lab_pin.sym} -20 420 0 0 {name=l_MNF4_g lab=G4}
C {lab_pin.sym} 20 420 0 1 {name=l_MNF4_b lab=VNEG}
C {lab_pin.sym} 20 450 0 1 {name=l_MNF4_u lab=VNEG}
T {W=1: trips near VNEG + Vth} -40 470 0 0 0.2 0.2 {}
T {S3 gate} 340 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -180 0 0 {name=MPAA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -210 0 1 {name=l_MPAA_t lab=VDD}
C {lab_pin.sym} 360 -180 0 0 {name=l_MPAA_g lab=INA}
C {lab_pin.sym} 400 -180 0 1 {name=l_MPAA_b lab=VDD}
C {lab_pin.sym} 400 -150 0 1 {name=l_MPAA_u lab=NA}
T {W=2: drives the gate buffer} 340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 20 0 0 {name=MPAB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -10 0 1 {name=l_MPAB_t lab=VDD}
C {lab_pin.sym} 360 20 0 0 {name=l_MPAB_g lab=G4N}
C {lab_pin.sym} 400 20 0 1 {name=l_MPAB_b lab=VDD}
C {lab_pin.sym} 400 50 0 1 {name=l_MPAB_u lab=NA}
T {W=2: drives the gate buffer} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 220 0 0 {name=MNAA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l_MNAA_t lab=NA}
C {lab_pin.sym} 360 220 0 0 {name=l_MNAA_g lab=INA}
C {lab_pin.sym} 400 220 0 1 {name=l_MNAA_b lab=VNEG}
C {lab_pin.sym} 400 250 0 1 {name=l_MNAA_u lab=na_s}
T {W=2: series pair} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 420 0 0 {name=MNAB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 390 0 1 {name=l_MNAB_t lab=na_s}
C {lab_pin.sym} 360 420 0 0 {name=l_MNAB_g lab=G4N}
C {lab_pin.sym} 400 420 0 1 {name=l_MNAB_b lab=VNEG}
C {lab_pin.sym} 400 450 0 1 {name=l_MNAB_u lab=VNEG}
T {W=2: series pair} 340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 620 0 0 {name=MPA1 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 590 0 1 {name=l_MPA1_t lab=VDD}
C {lab_pin.sym} 360 620 0 0 {name=l_MPA1_g lab=NA}
C {lab_pin.sym} 400 620 0 1 {name=l_MPA1_b lab=VDD}
C {lab_pin.sym} 400 650 0 1 {name=l_MPA1_u lab=G3}
T {W=6: S3 gate, about 75 fF} 340 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 820 0 0 {name=MNA1 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 790 0 1 {name=l_MNA1_t lab=G3}
C {lab_pin.sym} 360 820 0 0 {name=l_MNA1_g lab=NA}
C {lab_pin.sym} 400 820 0 1 {name=l_MNA1_b lab=VNEG}
C {lab_pin.sym} 400 850 0 1 {name=l_MNA1_u lab=VNEG}
T {W=3: S3 gate, about 75 fF} 340 870 0 0 0.2 0.2 {}
T {S4 gate} 720 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -180 0 0 {name=MPBA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l_MPBA_t lab=VDD}
C {lab_pin.sym} 740 -180 0 0 {name=l_MPBA_g lab=INB}
C {lab_pin.sym} 780 -180 0 1 {name=l_MPBA_b lab=VDD}
C {lab_pin.sym} 780 -150 0 1 {name=l_MPBA_u lab=NB}
T {W=2: drives the gate buffer} 720 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 20 0 0 {name=MPBB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l_MPBB_t lab=VDD}
C {lab_pin.sym} 740 20 0 0 {name=l_MPBB_g lab=G3N}
C {lab_pin.sym} 780 20 0 1 {name=l_MPBB_b lab=VDD}
C {lab_pin.sym} 780 50 0 1 {name=l_MPBB_u lab=NB}
T {W=2: drives the gate buffer} 720 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 220 0 0 {name=MNBA L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l_MNBA_t lab=NB}
C {lab_pin.sym} 740 220 0 0 {name=l_MNBA_g lab=INB}
C {lab_pin.sym} 780 220 0 1 {name=l_MNBA_b lab=VNEG}
C {lab_pin.sym} 780 250 0 1 {name=l_MNBA_u lab=nb_s}
T {W=2: series pair} 720 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 420 0 0 {name=MNBB L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 390 0 1 {name=l_MNBB_t lab=nb_s}
C {lab_pin.sym} 740 420 0 0 {name=l_MNBB_g lab=G3N}
C {lab_pin.sym} 780 420 0 1 {name=l_MNBB_b lab=VNEG}
C {lab_pin.sym} 780 450 0 1 {name=l_MNBB_u lab=VNEG}
T {W=2: series pair} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 620 0 0 {name=MPB1 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 590 0 1 {name=l_MPB1_t lab=VDD}
C {lab_pin.sym} 740 620 0 0 {name=l_MPB1_g lab=NB}
C {lab_pin.sym} 780 620 0 1 {name=l_MPB1_b lab=VDD}
C {lab_pin.sym} 780 650 0 1 {name=l_MPB1_u lab=G4}
T {W=16: S4 gate, about 260 fF} 720 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 820 0 0 {name=MNB1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 790 0 1 {name=l_MNB1_t lab=G4}
C {lab_pin.sym} 740 820 0 0 {name=l_MNB1_g lab=NB}
C {lab_pin.sym} 780 820 0 1 {name=l_MNB1_b lab=VNEG}
C {lab_pin.sym} 780 850 0 1 {name=l_MNB1_u lab=VNEG}
T {W=8: S4 gate, about 260 fF} 720 870 0 0 0.2 0.2 {}
T {p-well} 1100 -300 0 0 0.3 0.3 {}
