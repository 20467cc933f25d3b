v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_det.sch   Output level detector with hysteresis and deep flag
------------------------------------------------------------} -700 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -640 -880 0 0 {name=p1 lab=VOUT}
C {opin.sym} -640 -860 0 0 {name=p2 lab=DET}
C {opin.sym} -640 -800 0 0 {name=p5 lab=DEEP}
C {iopin.sym} -640 -840 0 0 {name=p3 lab=VDD}
C {iopin.sym} -640 -820 0 0 {name=p4 lab=GND}
T {divider} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -660 0 0 {name=Rtop1 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -690 0 0 {name=l_Rtop1_p lab=VDD}
C {lab_pin.sym} -300 -630 0 0 {name=l_Rtop1_m lab=top1}
C {lab_pin.sym} -320 -660 0 0 {name=l_Rtop1_b lab=GND}
T {8 x L=2600: 20.7 Mohm from VDD to tap at tt, 40 Mohm in all,
1.25 times the first cut to free current for DEEP} -260 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -560 0 0 {name=Rtop2 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -590 0 0 {name=l_Rtop2_p lab=top1}
C {lab_pin.sym} -300 -530 0 0 {name=l_Rtop2_m lab=top2}
C {lab_pin.sym} -320 -560 0 0 {name=l_Rtop2_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -460 0 0 {name=Rtop3 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -490 0 0 {name=l_Rtop3_p lab=top2}
C {lab_pin.sym} -300 -430 0 0 {name=l_Rtop3_m lab=top3}
C {lab_pin.sym} -320 -460 0 0 {name=l_Rtop3_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -360 0 0 {name=Rtop4 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -390 0 0 {name=l_Rtop4_p lab=top3}
C {lab_pin.sym} -300 -330 0 0 {name=l_Rtop4_m lab=top4}
C {lab_pin.sym} -320 -360 0 0 {name=l_Rtop4_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -260 0 0 {name=Rtop5 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -290 0 0 {name=l_Rtop5_p lab=top4}
C {lab_pin.sym} -300 -230 0 0 {name=l_Rtop5_m lab=top5}
C {lab_pin.sym} -320 -260 0 0 {name=l_Rtop5_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -160 0 0 {name=Rtop6 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -190 0 0 {name=l_Rtop6_p lab=top5}
C {lab_pin.sym} -300 -130 0 0 {name=l_Rtop6_m lab=top6}
C {lab_pin.sym} -320 -160 0 0 {name=l_Rtop6_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 -60 0 0 {name=Rtop7 L=2600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -90 0 0 {name=l_Rtop7_p lab=top6}
C {lab_pin.sym} -300 -30 0 0 {name=l_Rtop7_m lab=top7}
C {lab_pin.sym} -320 -60 0 0 {name=l_Rtop7_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 40 0 0 {name=Rtop8 L=1645 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 10 0 0 {name=l_Rtop8_p lab=top7}
C {lab_pin.sym} -300 70 0 0 {name=l_Rtop8_m lab=tap2}
C {lab_pin.sym} -320 40 0 0 {name=l_Rtop8_b lab=GND}
T {Rtop8 split at tap2, 1.021/2.021 of the divider from VOUT:
tap2 is at GND for VOUT = -1.02 VDD with the comparator's offset} -20 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 160 0 0 {name=Rstep L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 130 0 0 {name=l_Rstep_p lab=tap}
C {lab_pin.sym} -300 190 0 0 {name=l_Rstep_m lab=tap_low}
C {lab_pin.sym} -320 160 0 0 {name=l_Rstep_b lab=GND}
T {L=110: moves the start threshold 0.012 VDD above the stop threshold} -260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 280 0 0 {name=Rbot1 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 250 0 0 {name=l_Rbot1_p lab=tap_low}
C {lab_pin.sym} -300 310 0 0 {name=l_Rbot1_m lab=bottom1}
C {lab_pin.sym} -320 280 0 0 {name=l_Rbot1_b lab=GND}
T {8 x L=2400: the tap is at GND for VOUT = -0.928 VDD at tt} -260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 380 0 0 {name=Rbot2 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 350 0 0 {name=l_Rbot2_p lab=bottom1}
C {lab_pin.sym} -300 410 0 0 {name=l_Rbot2_m lab=bottom2}
C {lab_pin.sym} -320 380 0 0 {name=l_Rbot2_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 480 0 0 {name=Rbot3 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 450 0 0 {name=l_Rbot3_p lab=bottom2}
C {lab_pin.sym} -300 510 0 0 {name=l_Rbot3_m lab=bottom3}
C {lab_pin.sym} -320 480 0 0 {name=l_Rbot3_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 580 0 0 {name=Rbot4 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 550 0 0 {name=l_Rbot4_p lab=bottom3}
C {lab_pin.sym} -300 610 0 0 {name=l_Rbot4_m lab=bottom4}
C {lab_pin.sym} -320 580 0 0 {name=l_Rbot4_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 680 0 0 {name=Rbot5 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 650 0 0 {name=l_Rbot5_p lab=bottom4}
C {lab_pin.sym} -300 710 0 0 {name=l_Rbot5_m lab=bottom5}
C {lab_pin.sym} -320 680 0 0 {name=l_Rbot5_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 780 0 0 {name=Rbot6 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 750 0 0 {name=l_Rbot6_p lab=bottom5}
C {lab_pin.sym} -300 810 0 0 {name=l_Rbot6_m lab=bottom6}
C {lab_pin.sym} -320 780 0 0 {name=l_Rbot6_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 880 0 0 {name=Rbot7 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 850 0 0 {name=l_Rbot7_p lab=bottom6}
C {lab_pin.sym} -300 910 0 0 {name=l_Rbot7_m lab=bottom7}
C {lab_pin.sym} -320 880 0 0 {name=l_Rbot7_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 980 0 0 {name=Rbot8 L=2400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 950 0 0 {name=l_Rbot8_p lab=bottom7}
C {lab_pin.sym} -300 1010 0 0 {name=l_Rbot8_m lab=VOUT}
C {lab_pin.sym} -320 980 0 0 {name=l_Rbot8_b lab=GND}
T {Eight segments a side, so that the kit's body capacitance, lumped at the
ends of each segment, spreads along the divider as in the drawn strip.
Bodies on GND, which is the substrate under the poly.} 40 -760 0 0 0.2 0.2 {}
T {compensation} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -440 0 0 {name=Ctop model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 480 -470 0 0 {name=l_Ctop_t lab=tap}
C {lab_pin.sym} 480 -410 0 0 {name=l_Ctop_b lab=VDD}
T {11 units of 30 x 30 um, 19.8 pF at 2.0 fF/um2, bottom plate (met3) on VDD} 540 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -280 0 0 {name=Cbot model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 480 -310 0 0 {name=l_Cbot_t lab=tap}
C {lab_pin.sym} 480 -250 0 0 {name=l_Cbot_b lab=VOUT}
T {12 units, bottom plate on VOUT. One unit more than Ctop, which sets the inverse
ratio of the resistors with their body capacitance and the comparator input counted.} 540 -300 0 0 0.2 0.2 {}
C {capa.sym} 1200 -440 0 0 {name=Cbptop m=1 value=177f}
C {lab_pin.sym} 1200 -470 0 0 {name=l_Cbptop_t lab=VDD}
C {lab_pin.sym} 1200 -410 0 0 {name=l_Cbptop_b lab=GND}
C {capa.sym} 1200 -280 0 0 {name=Cbpbot m=1 value=193f}
C {lab_pin.sym} 1200 -310 0 0 {name=l_Cbpbot_t lab=VOUT}
C {lab_pin.sym} 1200 -250 0 0 {name=l_Cbpbot_b lab=GND}
T {bottom-plate estimates: 11 and 12 x (900 um2 x 12.37 aF + 120 um x 40.99 aF)} 1260 -380 0 0 0.2 0.2 {}
T {input switch} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=Mtap L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l_Mtap_d lab=tap}
C {lab_pin.sym} 460 0 0 0 {name=l_Mtap_g lab=DET}
C {lab_pin.sym} 500 0 0 1 {name=l_Mtap_b lab=GND}
C {lab_pin.sym} 500 30 0 1 {name=l_Mtap_s lab=input}
T {thick oxide: gate at VDD with the tap down to -0.1 V} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 160 0 0 {name=Mlow L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l_Mlow_d lab=tap_low}
C {lab_pin.sym} 460 160 0 0 {name=l_Mlow_g lab=det_b}
C {lab_pin.sym} 500 160 0 1 {name=l_Mlow_b lab=GND}
C {lab_pin.sym} 500 190 0 1 {name=l_Mlow_s lab=input}
T {W=0.42 L=0.5: off leakage in picoamps at ff_hot} 440 210 0 0 0.2 0.2 {}
T {input pair} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 20 0 0 {name=Rtail L=21500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -10 0 0 {name=l_Rtail_p lab=VDD}
C {lab_pin.sym} 1200 50 0 0 {name=l_Rtail_m lab=tail}
C {lab_pin.sym} 1180 20 0 0 {name=l_Rtail_b lab=GND}
T {L=21500: tail of 50 nA at tt, 30 nA at ss_cold and 72 nA at ff_hot} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=Mref L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l_Mref_d lab=tail}
C {lab_pin.sym} 1280 200 0 0 {name=l_Mref_g lab=GND}
C {lab_pin.sym} 1320 200 0 1 {name=l_Mref_b lab=tail}
C {lab_pin.sym} 1320 230 0 1 {name=l_Mref_s lab=left}
T {W=8 L=2 nf=2: 16 um2 for offset, two fingers for less drain area} 1260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=Min L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l_Min_d lab=tail}
C {lab_pin.sym} 1580 200 0 0 {name=l_Min_g lab=input}
C {lab_pin.sym} 1620 200 0 1 {name=l_Min_b lab=tail}
C {lab_pin.sym} 1620 230 0 1 {name=l_Min_s lab=right}
T {own n-well on the tail, so the oxide sees at most VDD} 1560 250 0 0 0.2 0.2 {}
T {loads} 1200 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 0 {name=Mdl L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l_Mdl_d lab=left}
C {lab_pin.sym} 1280 460 0 0 {name=l_Mdl_g lab=left}
C {lab_pin.sym} 1320 460 0 1 {name=l_Mdl_b lab=GND}
C {lab_pin.sym} 1320 490 0 1 {name=l_Mdl_s lab=GND}
T {W=1 L=2: loads} 1260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=Mdr L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l_Mdr_d lab=right}
C {lab_pin.sym} 1580 460 0 0 {name=l_Mdr_g lab=right}
C {lab_pin.sym} 1620 460 0 1 {name=l_Mdr_b lab=GND}
C {lab_pin.sym} 1620 490 0 1 {name=l_Mdr_s lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=Mxl L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l_Mxl_d lab=left}
C {lab_pin.sym} 1280 620 0 0 {name=l_Mxl_g lab=right}
C {lab_pin.sym} 1320 620 0 1 {name=l_Mxl_b lab=GND}
C {lab_pin.sym} 1320 650 0 1 {name=l_Mxl_s lab=GND}
T {W=0.5: cross-coupled at half the load, a gain of two} 1260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=Mxr L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 590 0 1 {name=l_Mxr_d lab=right}
C {lab_pin.sym} 1580 620 0 0 {name=l_Mxr_g lab=left}
C {lab_pin.sym} 1620 620 0 1 {name=l_Mxr_b lab=GND}
C {lab_pin.sym} 1620 650 0 1 {name=l_Mxr_s lab=GND}
T {output stage} 2000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mol L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_Mol_d lab=mirror}
C {lab_pin.sym} 2080 200 0 0 {name=l_Mol_g lab=left}
C {lab_pin.sym} 2120 200 0 1 {name=l_Mol_b lab=GND}
C {lab_pin.sym} 2120 230 0 1 {name=l_Mol_s lab=GND}
T {W=1 L=2: copies the loads 1:1} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mor L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l_Mor_d lab=compare}
C {lab_pin.sym} 2380 200 0 0 {name=l_Mor_g lab=right}
C {lab_pin.sym} 2420 200 0 1 {name=l_Mor_b lab=GND}
C {lab_pin.sym} 2420 230 0 1 {name=l_Mor_s lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 2100 20 0 0 {name=Mpd L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -10 0 1 {name=l_Mpd_d lab=VDD}
C {lab_pin.sym} 2080 20 0 0 {name=l_Mpd_g lab=mirror}
C {lab_pin.sym} 2120 20 0 1 {name=l_Mpd_b lab=VDD}
C {lab_pin.sym} 2120 50 0 1 {name=l_Mpd_s lab=mirror}
T {W=0.5 L=1: small, since the mirror pole sets the rising delay} 2060 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 20 0 0 {name=Mpo L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -10 0 1 {name=l_Mpo_d lab=VDD}
C {lab_pin.sym} 2380 20 0 0 {name=l_Mpo_g lab=mirror}
C {lab_pin.sym} 2420 20 0 1 {name=l_Mpo_b lab=VDD}
C {lab_pin.sym} 2420 50 0 1 {name=l_Mpo_s lab=compare}
T {buffers} 2800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 20 0 0 {name=Mp1 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -10 0 1 {name=l_Mp1_d lab=VDD}
C {lab_pin.sym} 2880 20 0 0 {name=l_Mp1_g lab=compare}
C {lab_pin.sym} 2920 20 0 1 {name=l_Mp1_b lab=VDD}
C {lab_pin.sym} 2920 50 0 1 {name=l_Mp1_s lab=det_b}
T {L=0.25: a light load on compare, leaking under 1 nA at ff_hot} 2860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=Mn1 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 170 0 1 {name=l_Mn1_d lab=det_b}
C {lab_pin.sym} 2880 200 0 0 {name=l_Mn1_g lab=compare}
C {lab_pin.sym} 2920 200 0 1 {name=l_Mn1_b lab=GND}
C {lab_pin.sym} 2920 230 0 1 {name=l_Mn1_s lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 3200 20 0 0 {name=Mp2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -10 0 1 {name=l_Mp2_d lab=VDD}
C {lab_pin.sym} 3180 20 0 0 {name=l_Mp2_g lab=det_b}
C {lab_pin.sym} 3220 20 0 1 {name=l_Mp2_b lab=VDD}
C {lab_pin.sym} 3220 50 0 1 {name=l_Mp2_s lab=DET}
T {W=1: the wire and a flip-flop input} 3160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=Mn2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l_Mn2_d lab=DET}
C {lab_pin.sym} 3180 200 0 0 {name=l_Mn2_g lab=det_b}
C {lab_pin.sym} 3220 200 0 1 {name=l_Mn2_b lab=GND}
C {lab_pin.sym} 3220 230 0 1 {name=l_Mn2_s lab=GND}
T {deep comparator} 1200 900 0 0 0.3 0.3 {}
T {Same pair and loads as the first comparator at a fifth of its tail current.
DEEP has no hysteresis. Its output mirror copies the side that conducts only
while VOUT is deeper than the point, so it draws no current in normal operation.} 1200 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1060 0 0 {name=Rdeeptail1 L=19250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1030 0 0 {name=l_Rdeeptail1_p lab=VDD}
C {lab_pin.sym} 1200 1090 0 0 {name=l_Rdeeptail1_m lab=deep_tail1}
C {lab_pin.sym} 1180 1060 0 0 {name=l_Rdeeptail1_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1060 0 0 {name=Rdeeptail2 L=19250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1030 0 0 {name=l_Rdeeptail2_p lab=deep_tail1}
C {lab_pin.sym} 1440 1090 0 0 {name=l_Rdeeptail2_m lab=deep_tail2}
C {lab_pin.sym} 1420 1060 0 0 {name=l_Rdeeptail2_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1060 0 0 {name=Rdeeptail3 L=19250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1030 0 0 {name=l_Rdeeptail3_p lab=deep_tail2}
C {lab_pin.sym} 1680 1090 0 0 {name=l_Rdeeptail3_m lab=deep_tail3}
C {lab_pin.sym} 1660 1060 0 0 {name=l_Rdeeptail3_b lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 1060 0 0 {name=Rdeeptail4 L=19250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1030 0 0 {name=l_Rdeeptail4_p lab=deep_tail3}
C {lab_pin.sym} 1920 1090 0 0 {name=l_Rdeeptail4_m lab=deep_tail}
C {lab_pin.sym} 1900 1060 0 0 {name=l_Rdeeptail4_b lab=GND}
T {4 x L=19250: 85 Mohm, a tail of 8 nA at ss_cold and 20 nA at ff_hot. Bodies on GND,
so a supply fall leaves the tail current alone for tens of microseconds.} 1200 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1260 0 0 {name=Mdeepref L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l_Mdeepref_d lab=deep_tail}
C {lab_pin.sym} 1280 1260 0 0 {name=l_Mdeepref_g lab=GND}
C {lab_pin.sym} 1320 1260 0 1 {name=l_Mdeepref_b lab=deep_tail}
C {lab_pin.sym} 1320 1290 0 1 {name=l_Mdeepref_s lab=deep_left}
T {W=8 L=2 nf=2: the first pair's 16 um2, for the same matching} 1260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1260 0 0 {name=Mdeepin L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l_Mdeepin_d lab=deep_tail}
C {lab_pin.sym} 1580 1260 0 0 {name=l_Mdeepin_g lab=tap2}
C {lab_pin.sym} 1620 1260 0 1 {name=l_Mdeepin_b lab=deep_tail}
C {lab_pin.sym} 1620 1290 0 1 {name=l_Mdeepin_s lab=deep_right}
T {own n-well on the tail, so the oxide sees at most VDD} 1560 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1480 0 0 {name=Mdeepdl L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1450 0 1 {name=l_Mdeepdl_d lab=deep_left}
C {lab_pin.sym} 1280 1480 0 0 {name=l_Mdeepdl_g lab=deep_left}
C {lab_pin.sym} 1320 1480 0 1 {name=l_Mdeepdl_b lab=GND}
C {lab_pin.sym} 1320 1510 0 1 {name=l_Mdeepdl_s lab=GND}
T {W=1 L=2: loads as in the first comparator} 1260 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1480 0 0 {name=Mdeepdr L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1450 0 1 {name=l_Mdeepdr_d lab=deep_right}
C {lab_pin.sym} 1580 1480 0 0 {name=l_Mdeepdr_g lab=deep_right}
C {lab_pin.sym} 1620 1480 0 1 {name=l_Mdeepdr_b lab=GND}
C {lab_pin.sym} 1620 1510 0 1 {name=l_Mdeepdr_s lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1640 0 0 {name=Mdeepxl L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1610 0 1 {name=l_Mdeepxl_d lab=deep_left}
C {lab_pin.sym} 1280 1640 0 0 {name=l_Mdeepxl_g lab=deep_right}
C {lab_pin.sym} 1320 1640 0 1 {name=l_Mdeepxl_b lab=GND}
C {lab_pin.sym} 1320 1670 0 1 {name=l_Mdeepxl_s lab=GND}
T {W=0.5: cross-coupled at half the load, no hysteresis} 1260 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1640 0 0 {name=Mdeepxr L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1610 0 1 {name=l_Mdeepxr_d lab=deep_right}
C {lab_pin.sym} 1580 1640 0 0 {name=l_Mdeepxr_g lab=deep_left}
C {lab_pin.sym} 1620 1640 0 1 {name=l_Mdeepxr_b lab=GND}
C {lab_pin.sym} 1620 1670 0 1 {name=l_Mdeepxr_s lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1260 0 0 {name=Mdeepol L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l_Mdeepol_d lab=deep_mirror}
C {lab_pin.sym} 2080 1260 0 0 {name=l_Mdeepol_g lab=deep_right}
C {lab_pin.sym} 2120 1260 0 1 {name=l_Mdeepol_b lab=GND}
C {lab_pin.sym} 2120 1290 0 1 {name=l_Mdeepol_s lab=GND}
T {copies the input side into the mirror} 2060 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1260 0 0 {name=Mdeepor L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l_Mdeepor_d lab=deep_compare}
C {lab_pin.sym} 2380 1260 0 0 {name=l_Mdeepor_g lab=deep_left}
C {lab_pin.sym} 2420 1260 0 1 {name=l_Mdeepor_b lab=GND}
C {lab_pin.sym} 2420 1290 0 1 {name=l_Mdeepor_s lab=GND}
T {copies the reference side} 2360 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1080 0 0 {name=Mdeeppd L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 1 {name=l_Mdeeppd_d lab=VDD}
C {lab_pin.sym} 2080 1080 0 0 {name=l_Mdeeppd_g lab=deep_mirror}
C {lab_pin.sym} 2120 1080 0 1 {name=l_Mdeeppd_b lab=VDD}
C {lab_pin.sym} 2120 1110 0 1 {name=l_Mdeeppd_s lab=deep_mirror}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1080 0 0 {name=Mdeeppo L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1050 0 1 {name=l_Mdeeppo_d lab=VDD}
C {lab_pin.sym} 2380 1080 0 0 {name=l_Mdeeppo_g lab=deep_mirror}
C {lab_pin.sym} 2420 1080 0 1 {name=l_Mdeeppo_b lab=VDD}
C {lab_pin.sym} 2420 1110 0 1 {name=l_Mdeeppo_s lab=deep_compare}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1080 0 0 {name=Mdeepp1 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1050 0 1 {name=l_Mdeepp1_d lab=VDD}
C {lab_pin.sym} 2880 1080 0 0 {name=l_Mdeepp1_g lab=deep_compare}
C {lab_pin.sym} 2920 1080 0 1 {name=l_Mdeepp1_b lab=VDD}
C {lab_pin.sym} 2920 1110 0 1 {name=l_Mdeepp1_s lab=deep_b}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1260 0 0 {name=Mdeepn1 L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1230 0 1 {name=l_Mdeepn1_d lab=deep_b}
C {lab_pin.sym} 2880 1260 0 0 {name=l_Mdeepn1_g lab=deep_compare}
C {lab_pin.sym} 2920 1260 0 1 {name=l_Mdeepn1_b lab=GND}
C {lab_pin.sym} 2920 1290 0 1 {name=l_Mdeepn1_s lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1080 0 0 {name=Mdeepp2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1050 0 1 {name=l_Mdeepp2_d lab=VDD}
C {lab_pin.sym} 3180 1080 0 0 {name=l_Mdeepp2_g lab=deep_b}
C {lab_pin.sym} 3220 1080 0 1 {name=l_Mdeepp2_b lab=VDD}
C {lab_pin.sym} 3220 1110 0 1 {name=l_Mdeepp2_s lab=DEEP}
T {buffers as for DET} 3160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1260 0 0 {name=Mdeepn2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=l_Mdeepn2_d lab=DEEP}
C {lab_pin.sym} 3180 1260 0 0 {name=l_Mdeepn2_g lab=deep_b}
C {lab_pin.sym} 3220 1260 0 1 {name=l_Mdeepn2_b lab=GND}
C {lab_pin.sym} 3220 1290 0 1 {name=l_Mdeepn2_s lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} -60 40 0 0 {name=Rdeep L=955 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -60 10 0 0 {name=l_Rdeep_p lab=tap2}
C {lab_pin.sym} -60 70 0 0 {name=l_Rdeep_m lab=tap}
C {lab_pin.sym} -80 40 0 0 {name=l_Rdeep_b lab=GND}
