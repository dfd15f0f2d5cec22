v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=gate_p dir=in pinnumber=1}
L 7 -120 -30 -100 -30 {}
T {gate_p} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=gate_n dir=in pinnumber=2}
L 7 -120 -10 -100 -10 {}
T {gate_n} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=src_p dir=inout pinnumber=3}
L 7 -120 10 -100 10 {}
T {src_p} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=src_n dir=inout pinnumber=4}
L 7 -120 30 -100 30 {}
T {src_n} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=out_p dir=out pinnumber=5}
L 7 120 -30 100 -30 {}
T {out_p} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=out_n dir=out pinnumber=6}
L 7 120 -10 100 -10 {}
T {out_n} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=vdd dir=inout pinnumber=7}
L 7 120 10 100 10 {}
T {vdd} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout pinnumber=8}
L 7 120 30 100 30 {}
T {vss} 95 24 0 1 0.2 0.2 {}
T {@symname} -95 -80 0 0 0.25 0.25 {}
T {@name} 95 -80 0 1 0.25 0.25 {}
