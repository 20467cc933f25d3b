v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VOUT dir=inout}
B 5 87.5 -32.5 92.5 -27.5 {name=DET dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=DEEP dir=out}
B 5 87.5 7.5 92.5 12.5 {name=VDD dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=GND dir=inout}
T {VOUT} -65 -35 0 0 0.2 0.2 {}
T {DET} 65 -35 0 1 0.2 0.2 {}
T {DEEP} 65 -15 0 1 0.2 0.2 {}
T {VDD} 65 5 0 1 0.2 0.2 {}
T {GND} 65 25 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
