v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out_p dir=inout pinnumber=1}
L 4 60 -10 80 -10 {}
T {out_p} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=out_n dir=inout pinnumber=2}
L 4 60 10 80 10 {}
T {out_n} 55 4 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=tail dir=inout pinnumber=3}
L 4 -80 0 -60 0 {}
T {tail} -55 -6 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout pinnumber=4}
L 4 0 40 0 60 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {@symname} -55 -70 0 0 0.25 0.25 {}
T {@name} -55 50 0 0 0.2 0.2 {}
