v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=tail}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=dac_ref}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=q0}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=q1}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=q2}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=q3}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=mode}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=Mswitch0
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l2 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l3 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msink0_0
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {bit 0} -40 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=Mswitch1
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 2 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l10 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 520 -220 2 0 {name=l11 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Msink1_0
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l13 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 520 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Msink1_1
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l17 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 740 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {bit 1} 460 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=Mswitch2
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -280 2 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l22 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1120 -220 2 0 {name=l23 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1120 -250 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Msink2_0
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 2 0 {name=l25 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l26 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1120 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=Msink2_1
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -30 2 0 {name=l29 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l30 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1340 30 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=Msink2_2
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -30 2 0 {name=l33 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l34 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1560 30 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 0 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=Msink2_3
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -30 2 0 {name=l37 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l38 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1780 30 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l40 sig_type=std_logic lab=vss}
T {bit 2} 1060 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=Mswitch3
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -280 2 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l42 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2120 -220 2 0 {name=l43 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2120 -250 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Msink3_0
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l45 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l46 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=Msink3_1
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2340 -30 2 0 {name=l49 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2300 0 0 0 {name=l50 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 2340 30 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 0 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 0 0 0 {name=Msink3_2
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 -30 2 0 {name=l53 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l54 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 2560 30 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 0 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 0 0 0 {name=Msink3_3
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 -30 2 0 {name=l57 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l58 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 2780 30 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 0 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2980 0 0 0 {name=Msink3_4
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -30 2 0 {name=l61 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l62 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 3000 30 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 0 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Msink3_5
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 2 0 {name=l65 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l66 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 3220 30 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3420 0 0 0 {name=Msink3_6
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -30 2 0 {name=l69 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 3400 0 0 0 {name=l70 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 3440 30 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3440 0 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3640 0 0 0 {name=Msink3_7
W=26
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 -30 2 0 {name=l73 sig_type=std_logic lab=sink3}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l74 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 3660 30 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 0 2 0 {name=l76 sig_type=std_logic lab=vss}
T {bit 3} 2060 -70 0 0 0.25 0.25 {}
T {switch 5 um per unit, L 0.15 um:
same drop in every bit} 60 -290 0 0 0.25 0.25 {}
T {unit L 1 um, 13 x 2 um: 13/5 of the reference,
130 uA at 27 C, saturated with the switch down to 0.45 V} -40 50 0 0 0.25 0.25 {}
T {mode} -100 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rmode
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 2 0 {name=l77 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 0 430 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l79 sig_type=std_logic lab=vss}
T {about 250 kohm: an open pin reads as wide} 40 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Minvert
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 2 0 {name=l80 sig_type=std_logic lab=mode_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l81 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 620 430 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 2 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rinvert
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 170 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 230 2 0 {name=l85 sig_type=std_logic lab=mode_b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {W 1 um, L 0.5 um: sinks the 7 uA of its load} 660 440 0 0 0.25 0.25 {}
T {resistor load, so the DAC has no pfet.
Draws about 7 uA while mode is high.} 640 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mpass
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l87 sig_type=std_logic lab=dac_ref}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l88 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l89 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1220 400 2 0 {name=l90 sig_type=std_logic lab=vss}
T {W 4 um, L 0.15 um: about 4 kohm at ss, -40 C, 1.71 V,
where dac_ref leaves it almost no overdrive} 1260 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=Mpulldown
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 2 0 {name=l91 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l92 sig_type=std_logic lab=mode_b}
C {devices/lab_pin.sym} 1820 430 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 2 0 {name=l94 sig_type=std_logic lab=vss}
T {W 1 um, L 0.5 um: grounds the sink gate line
in wide mode, little leakage} 1860 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=Cgate model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 2 0 {name=l95 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 2400 430 2 0 {name=l96 sig_type=std_logic lab=vss}
T {25 x 25 um: holds the sink gate line
against the tail swing at 4.8 GHz} 2440 440 0 0 0.25 0.25 {}
C {devices/capa.sym} 3000 400 0 0 {name=Cwire_sink_gate
m=1
value=20f}
C {devices/lab_pin.sym} 3000 370 2 0 {name=l97 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 3000 430 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3100 400 0 0 {name=Cwire_tail
m=1
value=15f}
C {devices/lab_pin.sym} 3100 370 2 0 {name=l99 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3100 430 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3200 400 0 0 {name=Cwire_dac_ref
m=1
value=10f}
C {devices/lab_pin.sym} 3200 370 2 0 {name=l101 sig_type=std_logic lab=dac_ref}
C {devices/lab_pin.sym} 3200 430 2 0 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load, removed when drawn} 2960 460 0 0 0.25 0.25 {}
