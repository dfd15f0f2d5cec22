v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 117.5 -52.5 122.5 -47.5 {name=tail dir=inout pinnumber=1}
L 7 120 -50 100 -50 {}
T {tail} 95 -56 0 1 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=dac_ref dir=in pinnumber=2}
L 7 -120 -50 -100 -50 {}
T {dac_ref} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=q0 dir=in pinnumber=3}
L 7 -120 -30 -100 -30 {}
T {q0} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=q1 dir=in pinnumber=4}
L 7 -120 -10 -100 -10 {}
T {q1} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=q2 dir=in pinnumber=5}
L 7 -120 10 -100 10 {}
T {q2} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=q3 dir=in pinnumber=6}
L 7 -120 30 -100 30 {}
T {q3} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=mode dir=in pinnumber=7}
L 7 -120 50 -100 50 {}
T {mode} -95 44 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vdd dir=inout pinnumber=8}
L 7 120 -30 100 -30 {}
T {vdd} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vss dir=inout pinnumber=9}
L 7 120 -10 100 -10 {}
T {vss} 95 -16 0 1 0.2 0.2 {}
T {@symname} -95 -100 0 0 0.25 0.25 {}
T {@name} 95 -100 0 1 0.25 0.25 {}
