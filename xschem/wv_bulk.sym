v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=HOLD dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=WEAK dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=STRONG dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=VOUT dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=VNEG dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=VDD dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=GND dir=inout}
T {HOLD} -65 -65 0 0 0.2 0.2 {}
T {WEAK} -65 -45 0 0 0.2 0.2 {}
T {STRONG} -65 -25 0 0 0.2 0.2 {}
T {VOUT} 65 -65 0 1 0.2 0.2 {}
T {VNEG} 65 -45 0 1 0.2 0.2 {}
T {VDD} 65 35 0 1 0.2 0.2 {}
T {GND} 65 55 0 1 0.2 0.2 {}
T {@symname} -40 10 0 0 0.25 0.25 {}
T {@name} -70 -100 0 0 0.2 0.2 {}
