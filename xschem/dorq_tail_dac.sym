v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 97.5 -32.5 102.5 -27.5 {name=tail0 dir=inout pinnumber=1}
L 4 100 -30 80 -30 {}
T {tail0} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=tail1 dir=inout pinnumber=2}
L 4 100 -10 80 -10 {}
T {tail1} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=tail2 dir=inout pinnumber=3}
L 4 100 10 80 10 {}
T {tail2} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=tail3 dir=inout pinnumber=4}
L 4 100 30 80 30 {}
T {tail3} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=dac_ref dir=in pinnumber=5}
L 4 -100 -50 -80 -50 {}
T {dac_ref} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=q0 dir=in pinnumber=6}
L 4 -100 -30 -80 -30 {}
T {q0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=q1 dir=in pinnumber=7}
L 4 -100 -10 -80 -10 {}
T {q1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=q2 dir=in pinnumber=8}
L 4 -100 10 -80 10 {}
T {q2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=q3 dir=in pinnumber=9}
L 4 -100 30 -80 30 {}
T {q3} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=mode dir=in pinnumber=10}
L 4 -100 50 -80 50 {}
T {mode} -75 44 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout pinnumber=11}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=12}
L 4 0 100 0 80 {}
T {vss} 5 66 0 0 0.2 0.2 {}
T {@symname} -75 -130 0 0 0.25 0.25 {}
T {@name} 75 -130 0 1 0.25 0.25 {}
