v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 wv_bulk.sch   Bulk switch joining the wells to VNEG
------------------------------------------------------------} -700 -780 0 0 0.3 0.3 {}
C {ipin.sym} -640 -640 0 0 {name=p1 lab=HOLD}
C {ipin.sym} -640 -620 0 0 {name=p2 lab=WEAK}
C {ipin.sym} -640 -600 0 0 {name=p3 lab=STRONG}
C {iopin.sym} -640 -560 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -640 -540 0 0 {name=p5 lab=VNEG}
C {iopin.sym} -640 -520 0 0 {name=p6 lab=VDD}
C {iopin.sym} -640 -500 0 0 {name=p7 lab=GND}
T {hold switch} -360 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -320 0 0 {name=Mhold L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -350 0 1 {name=l1 lab=GND}
C {lab_pin.sym} -280 -290 0 1 {name=l2 lab=VOUT}
C {lab_pin.sym} -320 -320 0 0 {name=l3 lab=HOLD}
C {lab_pin.sym} -280 -320 0 1 {name=l4 lab=VOUT}
T {W=8 nf=2: 530 ohm at ff_hot and 800 ohm at ss 105 C, 1 kohm limit} -140 -390 0 0 0.2 0.2 {}
T {The body sits in its own p-well tied to VOUT. With the body at VNEG,
the body effect near -1.6 V at ss_cold would leave too little overdrive.
Off, the gate is at VNEG, never above VOUT.} -140 -350 0 0 0.2 0.2 {}
T {ramp clamp} -360 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -920 0 0 {name=Mclamp L=0.35 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -950 0 1 {name=l45 lab=GND}
C {lab_pin.sym} -280 -890 0 1 {name=l46 lab=VOUT}
C {lab_pin.sym} -320 -920 0 0 {name=l47 lab=VOUT}
C {lab_pin.sym} -280 -920 0 1 {name=l48 lab=VOUT}
T {W=400 nf=40: ramp peak 0.48 V at ss_cold, 42 nA at ff_hot, 4x the width gains 40 mV} -140 -990 0 0 0.2 0.2 {}
T {Gate, source and body sit on VOUT in the hold p-well, so the diode
conducts while VDD ramps, before any gate can drive the hold device.
Its thin oxide sees -VOUT, which a fall of VDD takes beyond 1.98 V.} -140 -950 0 0 0.2 0.2 {}
T {weak path} 440 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -480 0 0 {name=Rweak L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -510 0 0 {name=l5 lab=VOUT}
C {lab_pin.sym} 520 -450 0 0 {name=l6 lab=weak_mid}
C {lab_pin.sym} 500 -480 0 0 {name=l7 lab=GND}
T {L=12: 11.9 to 13.8 kohm over the corners} 640 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -320 0 0 {name=Mweak L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l8 lab=weak_mid}
C {lab_pin.sym} 520 -290 0 1 {name=l9 lab=VNEG}
C {lab_pin.sym} 480 -320 0 0 {name=l10 lab=WEAK}
C {lab_pin.sym} 520 -320 0 1 {name=l11 lab=VNEG}
T {W=2: adds 0.6 to 1.5 kohm, so the resistor sets the path} 680 -330 0 0 0.2 0.2 {}
T {strong switch} 1240 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -320 0 0 {name=Mstrong L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l12 lab=VOUT}
C {lab_pin.sym} 1320 -290 0 1 {name=l13 lab=VNEG}
C {lab_pin.sym} 1280 -320 0 0 {name=l14 lab=strong_gate}
C {lab_pin.sym} 1320 -320 0 1 {name=l15 lab=VNEG}
T {W=40 nf=4: 68 ohm at ff_hot and 81 ohm at ss 105 C, 100 ohm limit} 1460 -330 0 0 0.2 0.2 {}
T {strong gate drive} -360 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 40 0 0 {name=Minvp L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 10 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -280 70 0 1 {name=l17 lab=strong_inv}
C {lab_pin.sym} -320 40 0 0 {name=l18 lab=STRONG}
C {lab_pin.sym} -280 40 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 200 0 0 {name=Minvn L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l20 lab=strong_inv}
C {lab_pin.sym} -280 230 0 1 {name=l21 lab=VNEG}
C {lab_pin.sym} -320 200 0 0 {name=l22 lab=STRONG}
C {lab_pin.sym} -280 200 0 1 {name=l23 lab=VNEG}
T {W=1: drives two small gates} -140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 40 0 0 {name=Mpull L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l25 lab=pullup}
C {lab_pin.sym} 280 40 0 0 {name=l26 lab=strong_inv}
C {lab_pin.sym} 320 40 0 1 {name=l27 lab=VDD}
T {W=1: the resistors set the current} 460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=Mdown L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l28 lab=strong_gate}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=VNEG}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=strong_inv}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=VNEG}
T {W=4: turns the strong switch off in under 20 ns} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 40 0 0 {name=Rgate1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 10 0 0 {name=l32 lab=pullup}
C {lab_pin.sym} 900 70 0 0 {name=l33 lab=gate_chain1}
C {lab_pin.sym} 880 40 0 0 {name=l34 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 40 0 0 {name=Rgate2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 10 0 0 {name=l35 lab=gate_chain1}
C {lab_pin.sym} 1120 70 0 0 {name=l36 lab=gate_chain2}
C {lab_pin.sym} 1100 40 0 0 {name=l37 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 40 0 0 {name=Rgate3 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 10 0 0 {name=l38 lab=gate_chain2}
C {lab_pin.sym} 1380 70 0 0 {name=l39 lab=strong_gate}
C {lab_pin.sym} 1360 40 0 0 {name=l40 lab=GND}
T {3 x L=500, about 1.5 Mohm in series with the gate load.
The strong resistance then falls over 3.3 to 3.8 us. A fast turn-on would
share the output capacitor with the wells and step VNEG by about 0.6 V
in 13 ns, so VNEG is held below 1 V/us at the join.} 860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 280 0 0 {name=Mcap L=20 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l41 lab=VNEG}
C {lab_pin.sym} 1320 310 0 1 {name=l42 lab=VNEG}
C {lab_pin.sym} 1280 280 0 0 {name=l43 lab=strong_gate}
C {lab_pin.sym} 1320 280 0 1 {name=l44 lab=VNEG}
T {W=80 L=20 nf=4: about 4.5 pF of gate load} 1460 270 0 0 0.2 0.2 {}
