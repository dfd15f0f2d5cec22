v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=in pinnumber=1}
L 7 -120 -40 -100 -40 {}
T {iref} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=bias_p dir=out pinnumber=2}
L 7 120 -40 100 -40 {}
T {bias_p} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=bias_n dir=out pinnumber=3}
L 7 120 -20 100 -20 {}
T {bias_n} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=dac_ref dir=out pinnumber=4}
L 7 120 0 100 0 {}
T {dac_ref} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout pinnumber=5}
L 7 120 20 100 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout pinnumber=6}
L 7 120 40 100 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -95 -90 0 0 0.25 0.25 {}
T {@name} 95 -90 0 1 0.25 0.25 {}
