v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out_p dir=inout pinnumber=1}
L 4 100 -10 80 -10 {}
T {out_p} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=out_n dir=inout pinnumber=2}
L 4 100 10 80 10 {}
T {out_n} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=bank0 dir=in pinnumber=3}
L 4 -100 -30 -80 -30 {}
T {bank0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=bank1 dir=in pinnumber=4}
L 4 -100 -10 -80 -10 {}
T {bank1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bank2 dir=in pinnumber=5}
L 4 -100 10 -80 10 {}
T {bank2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=bank3 dir=in pinnumber=6}
L 4 -100 30 -80 30 {}
T {bank3} -75 24 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout pinnumber=7}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout pinnumber=8}
L 4 0 80 0 60 {}
T {vss} 5 46 0 0 0.2 0.2 {}
T {@symname} -75 -110 0 0 0.25 0.25 {}
T {@name} 75 -110 0 1 0.25 0.25 {}
