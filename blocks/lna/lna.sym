v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=inout}
T {inp} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=inout}
T {inn} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=outp dir=inout}
T {outp} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=outn dir=inout}
T {outn} -55 24 0 0 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=rst dir=inout}
T {rst} 55 -36 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=ibias dir=inout}
T {ibias} 55 -16 0 1 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
T {vdd} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {vss} 55 24 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.25 0.25 {hcenter=true}
