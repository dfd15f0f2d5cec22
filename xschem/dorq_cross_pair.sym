v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out_p dir=inout pinnumber=1}
L 4 100 -10 80 -10 {}
T {out_p} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=out_n dir=inout pinnumber=2}
L 4 100 10 80 10 {}
T {out_n} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tail dir=inout pinnumber=3}
L 4 -100 0 -80 0 {}
T {tail} -75 -6 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout pinnumber=4}
L 4 0 60 0 40 {}
T {vss} 5 26 0 0 0.2 0.2 {}
T {@symname} -75 -90 0 0 0.25 0.25 {}
T {@name} 75 -90 0 1 0.25 0.25 {}
