v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 70 -50 90 -50 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
L 4 70 50 90 50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=CLK dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=EN dir=in}
B 5 87.5 -52.5 92.5 -47.5 {name=G1N dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=G2 dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=PA dir=out}
B 5 87.5 7.5 92.5 12.5 {name=PB dir=out}
B 5 87.5 27.5 92.5 32.5 {name=VDD dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=GND dir=inout}
T {CLK} -65 -55 0 0 0.2 0.2 {}
T {EN} -65 -35 0 0 0.2 0.2 {}
T {G1N} 65 -55 0 1 0.2 0.2 {}
T {G2} 65 -35 0 1 0.2 0.2 {}
T {PA} 65 -15 0 1 0.2 0.2 {}
T {PB} 65 5 0 1 0.2 0.2 {}
T {VDD} 65 25 0 1 0.2 0.2 {}
T {GND} 65 45 0 1 0.2 0.2 {}
T {@symname} -40 75 0 0 0.25 0.25 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
