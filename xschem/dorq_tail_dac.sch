v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/dorq_tail_dac.py, not to be edited by hand} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=Mswitch0
W=9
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
C {devices/ipin.sym} -80 -250 0 0 {name=p1 lab=q0}
N -80 -250 -20 -250 {lab=q0}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l2 sig_type=std_logic lab=vss}
N 20 -280 20 -340 {lab=tail0}
C {devices/iopin.sym} 20 -340 3 0 {name=p3 lab=tail0}
N 20 -220 20 -80 {lab=sink0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msink0_0
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
N 20 -30 20 -80 {lab=sink0}
N -20 0 -20 60 {lab=sink_gate}
N 20 30 20 100 {lab=vss}
C {devices/lab_wire.sym} 20 -80 0 0 {name=l5 sig_type=std_logic lab=sink0}
T {bit 0} -40 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -250 0 0 {name=Mswitch1
W=18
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
C {devices/ipin.sym} 200 -250 0 0 {name=p6 lab=q1}
N 200 -250 260 -250 {lab=q1}
C {devices/lab_pin.sym} 300 -250 2 0 {name=l7 sig_type=std_logic lab=vss}
N 300 -280 300 -340 {lab=tail1}
C {devices/iopin.sym} 300 -340 3 0 {name=p8 lab=tail1}
N 300 -220 300 -80 {lab=sink1}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=Msink1_0
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 300 0 2 0 {name=l9 sig_type=std_logic lab=vss}
N 300 -30 300 -80 {lab=sink1}
N 260 0 260 60 {lab=sink_gate}
N 300 30 300 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=Msink1_1
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 460 0 2 0 {name=l10 sig_type=std_logic lab=vss}
N 460 -30 460 -80 {lab=sink1}
N 420 0 420 60 {lab=sink_gate}
N 460 30 460 100 {lab=vss}
N 300 -80 460 -80 {lab=sink1}
C {devices/lab_wire.sym} 300 -80 0 0 {name=l11 sig_type=std_logic lab=sink1}
T {bit 1} 240 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -250 0 0 {name=Mswitch2
W=36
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
C {devices/ipin.sym} 640 -250 0 0 {name=p12 lab=q2}
N 640 -250 700 -250 {lab=q2}
C {devices/lab_pin.sym} 740 -250 2 0 {name=l13 sig_type=std_logic lab=vss}
N 740 -280 740 -340 {lab=tail2}
C {devices/iopin.sym} 740 -340 3 0 {name=p14 lab=tail2}
N 740 -220 740 -80 {lab=sink2}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Msink2_0
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 740 0 2 0 {name=l15 sig_type=std_logic lab=vss}
N 740 -30 740 -80 {lab=sink2}
N 700 0 700 60 {lab=sink_gate}
N 740 30 740 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=Msink2_1
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 900 0 2 0 {name=l16 sig_type=std_logic lab=vss}
N 900 -30 900 -80 {lab=sink2}
N 860 0 860 60 {lab=sink_gate}
N 900 30 900 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Msink2_2
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 1060 0 2 0 {name=l17 sig_type=std_logic lab=vss}
N 1060 -30 1060 -80 {lab=sink2}
N 1020 0 1020 60 {lab=sink_gate}
N 1060 30 1060 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Msink2_3
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 1220 0 2 0 {name=l18 sig_type=std_logic lab=vss}
N 1220 -30 1220 -80 {lab=sink2}
N 1180 0 1180 60 {lab=sink_gate}
N 1220 30 1220 100 {lab=vss}
N 740 -80 900 -80 {lab=sink2}
N 900 -80 1060 -80 {lab=sink2}
N 1060 -80 1220 -80 {lab=sink2}
C {devices/lab_wire.sym} 740 -80 0 0 {name=l19 sig_type=std_logic lab=sink2}
T {bit 2} 680 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -250 0 0 {name=Mswitch3
W=72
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
C {devices/ipin.sym} 1400 -250 0 0 {name=p20 lab=q3}
N 1400 -250 1460 -250 {lab=q3}
C {devices/lab_pin.sym} 1500 -250 2 0 {name=l21 sig_type=std_logic lab=vss}
N 1500 -280 1500 -340 {lab=tail3}
C {devices/iopin.sym} 1500 -340 3 0 {name=p22 lab=tail3}
N 1500 -220 1500 -80 {lab=sink3}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=Msink3_0
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 1500 0 2 0 {name=l23 sig_type=std_logic lab=vss}
N 1500 -30 1500 -80 {lab=sink3}
N 1460 0 1460 60 {lab=sink_gate}
N 1500 30 1500 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=Msink3_1
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 1660 0 2 0 {name=l24 sig_type=std_logic lab=vss}
N 1660 -30 1660 -80 {lab=sink3}
N 1620 0 1620 60 {lab=sink_gate}
N 1660 30 1660 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Msink3_2
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 1820 0 2 0 {name=l25 sig_type=std_logic lab=vss}
N 1820 -30 1820 -80 {lab=sink3}
N 1780 0 1780 60 {lab=sink_gate}
N 1820 30 1820 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=Msink3_3
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 1980 0 2 0 {name=l26 sig_type=std_logic lab=vss}
N 1980 -30 1980 -80 {lab=sink3}
N 1940 0 1940 60 {lab=sink_gate}
N 1980 30 1980 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=Msink3_4
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 2140 0 2 0 {name=l27 sig_type=std_logic lab=vss}
N 2140 -30 2140 -80 {lab=sink3}
N 2100 0 2100 60 {lab=sink_gate}
N 2140 30 2140 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=Msink3_5
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 2300 0 2 0 {name=l28 sig_type=std_logic lab=vss}
N 2300 -30 2300 -80 {lab=sink3}
N 2260 0 2260 60 {lab=sink_gate}
N 2300 30 2300 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=Msink3_6
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 2460 0 2 0 {name=l29 sig_type=std_logic lab=vss}
N 2460 -30 2460 -80 {lab=sink3}
N 2420 0 2420 60 {lab=sink_gate}
N 2460 30 2460 100 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=Msink3_7
W=46
L=1
nf=23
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
C {devices/lab_pin.sym} 2620 0 2 0 {name=l30 sig_type=std_logic lab=vss}
N 2620 -30 2620 -80 {lab=sink3}
N 2580 0 2580 60 {lab=sink_gate}
N 2620 30 2620 100 {lab=vss}
N 1500 -80 1660 -80 {lab=sink3}
N 1660 -80 1820 -80 {lab=sink3}
N 1820 -80 1980 -80 {lab=sink3}
N 1980 -80 2140 -80 {lab=sink3}
N 2140 -80 2300 -80 {lab=sink3}
N 2300 -80 2460 -80 {lab=sink3}
N 2460 -80 2620 -80 {lab=sink3}
C {devices/lab_wire.sym} 1500 -80 0 0 {name=l31 sig_type=std_logic lab=sink3}
T {bit 3} 1440 -400 0 0 0.3 0.3 {}
N -20 60 260 60 {lab=sink_gate}
N 260 60 420 60 {lab=sink_gate}
N 420 60 700 60 {lab=sink_gate}
N 700 60 860 60 {lab=sink_gate}
N 860 60 1020 60 {lab=sink_gate}
N 1020 60 1180 60 {lab=sink_gate}
N 1180 60 1460 60 {lab=sink_gate}
N 1460 60 1620 60 {lab=sink_gate}
N 1620 60 1780 60 {lab=sink_gate}
N 1780 60 1940 60 {lab=sink_gate}
N 1940 60 2100 60 {lab=sink_gate}
N 2100 60 2260 60 {lab=sink_gate}
N 2260 60 2420 60 {lab=sink_gate}
N 2420 60 2580 60 {lab=sink_gate}
N 2580 60 2880 60 {lab=sink_gate}
C {devices/lab_pin.sym} 2880 60 2 0 {name=l32 sig_type=std_logic lab=sink_gate}
N 20 100 300 100 {lab=vss}
N 300 100 460 100 {lab=vss}
N 460 100 740 100 {lab=vss}
N 740 100 900 100 {lab=vss}
N 900 100 1060 100 {lab=vss}
N 1060 100 1220 100 {lab=vss}
N 1220 100 1500 100 {lab=vss}
N 1500 100 1660 100 {lab=vss}
N 1660 100 1820 100 {lab=vss}
N 1820 100 1980 100 {lab=vss}
N 1980 100 2140 100 {lab=vss}
N 2140 100 2300 100 {lab=vss}
N 2300 100 2460 100 {lab=vss}
N 2460 100 2620 100 {lab=vss}
N 2620 100 2880 100 {lab=vss}
C {devices/iopin.sym} 2880 100 0 0 {name=p33 lab=vss}
T {switch 9 um per unit, L 0.15 um: the same drop in every bit} 0 -480 0 0 0.2 0.2 {}
T {unit 23 x 2 um, L 1 um: 23/5 of the reference diode, 230 uA at 27 C, saturated with its switch down to a 0.45 V tail} 0 150 0 0 0.2 0.2 {}
T {mode} 0 320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 440 0 0 {name=p34 lab=mode}
N -200 440 0 440 {lab=mode}
N 0 440 0 470 {lab=mode}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=Rmode
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 530 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {about 250 kohm: an open pin reads as wide} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Minvert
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
C {devices/lab_pin.sym} 580 500 0 0 {name=l37 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 620 500 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 530 2 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 250 0 0 {name=Rinvert
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/iopin.sym} 620 160 3 0 {name=p40 lab=vdd}
N 620 160 620 220 {lab=vdd}
C {devices/lab_pin.sym} 600 250 0 0 {name=l41 sig_type=std_logic lab=vss}
N 620 280 620 380 {lab=mode_b}
N 620 380 620 470 {lab=mode_b}
N 620 380 860 380 {lab=mode_b}
N 860 380 860 500 {lab=mode_b}
N 860 500 880 500 {lab=mode_b}
C {devices/lab_wire.sym} 620 380 0 0 {name=l42 sig_type=std_logic lab=mode_b}
T {W 1 um, L 0.5 um with a resistor load, so the DAC
has no pfet. It draws about 7 uA while mode is high.} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mpulldown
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
C {devices/lab_pin.sym} 920 470 2 0 {name=l43 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 920 500 2 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 530 2 0 {name=l45 sig_type=std_logic lab=vss}
T {W 1 um, L 0.5 um: grounds the sink gate line
in wide mode, with little leakage} 940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=Mpass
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
C {devices/ipin.sym} 1320 380 1 0 {name=p46 lab=dac_ref}
N 1320 380 1320 470 {lab=dac_ref}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l47 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 1320 500 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 530 2 0 {name=l49 sig_type=std_logic lab=sink_gate}
T {W 4 um, L 0.15 um: about 4 kohm at ss, -40 C, 1.71 V,
where dac_ref leaves it little overdrive} 1360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=Cgate model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 470 2 0 {name=l50 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1800 530 2 0 {name=l51 sig_type=std_logic lab=vss}
T {25 x 25 um: holds the sink gate line
against the tail swing at 4.8 GHz} 1840 540 0 0 0.2 0.2 {}
