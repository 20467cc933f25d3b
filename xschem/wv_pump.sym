v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G1N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=G2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=G3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=G4 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CFP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=CFM dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VNEG dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=GND dir=inout}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
L 4 -100 0 -80 0 {}
T {G1N} -75 -5 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {G2} -75 15 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {G3} -75 35 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {G4} -75 55 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {CFP} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {CFM} 75 15 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {VNEG} 75 35 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {VDD} 75 55 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {GND} 75 75 0 1 0.2 0.2 {}
T {@symname} -60 110 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
