v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out_p dir=inout pinnumber=1}
L 4 100 -10 80 -10 {}
T {out_p} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=out_n dir=inout pinnumber=2}
L 4 100 10 80 10 {}
T {out_n} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tail0 dir=inout pinnumber=3}
L 4 -100 -30 -80 -30 {}
T {tail0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tail1 dir=inout pinnumber=4}
L 4 -100 -10 -80 -10 {}
T {tail1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=tail2 dir=inout pinnumber=5}
L 4 -100 10 -80 10 {}
T {tail2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=tail3 dir=inout pinnumber=6}
L 4 -100 30 -80 30 {}
T {tail3} -75 24 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout pinnumber=7}
L 4 0 70 0 50 {}
T {vss} 5 36 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} 75 -100 0 1 0.25 0.25 {}
