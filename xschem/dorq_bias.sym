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
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in pinnumber=1}
L 4 -100 0 -80 0 {}
T {iref} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bias_p dir=out pinnumber=2}
L 4 100 -20 80 -20 {}
T {bias_p} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bias_n dir=out pinnumber=3}
L 4 100 0 80 0 {}
T {bias_n} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=dac_ref dir=out pinnumber=4}
L 4 100 20 80 20 {}
T {dac_ref} 75 14 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout pinnumber=5}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout pinnumber=6}
L 4 0 70 0 50 {}
T {vss} 5 36 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} 75 -100 0 1 0.25 0.25 {}
