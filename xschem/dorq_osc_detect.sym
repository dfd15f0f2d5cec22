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
B 5 -102.5 -32.5 -97.5 -27.5 {name=in_p dir=in pinnumber=1}
L 4 -100 -30 -80 -30 {}
T {in_p} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in_n dir=in pinnumber=2}
L 4 -100 -10 -80 -10 {}
T {in_n} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dac_ref dir=in pinnumber=3}
L 4 -100 10 -80 10 {}
T {dac_ref} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=en dir=in pinnumber=4}
L 4 -100 30 -80 30 {}
T {en} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=flag dir=out pinnumber=5}
L 4 100 0 80 0 {}
T {flag} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout pinnumber=6}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout pinnumber=7}
L 4 0 70 0 50 {}
T {vss} 5 36 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.25 0.25 {}
T {@name} 75 -100 0 1 0.25 0.25 {}
