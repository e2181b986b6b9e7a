v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=gp_p dir=inout}
T {gp_p} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vbp dir=inout}
T {vbp} -55 4 0 0 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=gpr dir=inout}
T {gpr} 55 -16 0 1 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=gp_n dir=inout}
T {gp_n} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 35 0 0 0.25 0.25 {hcenter=true}
