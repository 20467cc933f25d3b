v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VNEG dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=GND dir=inout}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
L 4 -100 0 -80 0 {}
T {VNEG} -75 -5 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {GND} 75 -5 0 1 0.2 0.2 {}
T {@symname} -60 30 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
