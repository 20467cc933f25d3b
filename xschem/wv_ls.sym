v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=IN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=OUT dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=OUTB dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=GND dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=VNEG dir=inout}
T {IN} -65 -45 0 0 0.2 0.2 {}
T {OUT} 65 -45 0 1 0.2 0.2 {}
T {OUTB} 65 -25 0 1 0.2 0.2 {}
T {VDD} 65 -5 0 1 0.2 0.2 {}
T {GND} 65 15 0 1 0.2 0.2 {}
T {VNEG} 65 35 0 1 0.2 0.2 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
