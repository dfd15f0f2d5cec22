v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -320 20 -230 {lab=tail0}
N -100 -200 -20 -200 {lab=q0}
N 20 -170 20 -100 {lab=sink0}
N 20 -100 20 -30 {lab=sink0}
N 20 0 20 30 {lab=vss}
N -20 0 -20 80 {lab=sink_gate}
N 320 -320 320 -230 {lab=tail1}
N 200 -200 280 -200 {lab=q1}
N 320 -170 320 -100 {lab=sink1}
N 320 -100 320 -30 {lab=sink1}
N 320 0 320 30 {lab=vss}
N 280 0 280 80 {lab=sink_gate}
N 620 -320 620 -230 {lab=tail2}
N 500 -200 580 -200 {lab=q2}
N 620 -170 620 -100 {lab=sink2}
N 620 -100 620 -30 {lab=sink2}
N 620 0 620 30 {lab=vss}
N 580 0 580 80 {lab=sink_gate}
N 920 -320 920 -230 {lab=tail3}
N 800 -200 880 -200 {lab=q3}
N 920 -170 920 -100 {lab=sink3}
N 920 -100 920 -30 {lab=sink3}
N 920 0 920 30 {lab=vss}
N 880 0 880 80 {lab=sink_gate}
N -20 80 280 80 {lab=sink_gate}
N 280 80 580 80 {lab=sink_gate}
N 580 80 880 80 {lab=sink_gate}
N 880 80 1560 80 {lab=sink_gate}
N 1560 80 1720 80 {lab=sink_gate}
N 1720 80 1860 80 {lab=sink_gate}
N 1860 80 1860 100 {lab=sink_gate}
N 1720 80 1720 100 {lab=sink_gate}
N 1720 130 1720 160 {lab=vss}
N 1560 40 1560 80 {lab=sink_gate}
N 1560 -120 1560 -20 {lab=dac_ref}
N 1200 300 1300 300 {lab=mode}
N 1300 300 1380 300 {lab=mode}
N 1300 300 1300 340 {lab=mode}
N 1300 300 1300 10 {lab=mode}
N 1300 10 1520 10 {lab=mode}
N 1300 400 1300 440 {lab=vss}
N 1420 140 1420 180 {lab=vdd}
N 1420 240 1420 255 {lab=mode_b}
N 1420 255 1420 270 {lab=mode_b}
N 1420 255 1640 255 {lab=mode_b}
N 1640 255 1640 130 {lab=mode_b}
N 1640 130 1680 130 {lab=mode_b}
N 1420 300 1420 330 {lab=vss}
C {devices/iopin.sym} 20 -320 3 0 {name=p1 lab=tail0}
C {devices/ipin.sym} -100 -200 0 0 {name=p2 lab=q0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mswitch0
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
C {devices/lab_pin.sym} 20 -200 2 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 20 -100 0 0 {name=l2 sig_type=std_logic lab=sink0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msink0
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
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 320 -320 3 0 {name=p3 lab=tail1}
C {devices/ipin.sym} 200 -200 0 0 {name=p4 lab=q1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mswitch1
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
C {devices/lab_pin.sym} 320 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 320 -100 0 0 {name=l5 sig_type=std_logic lab=sink1}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msink1[1:0]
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
C {devices/lab_pin.sym} 320 30 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 620 -320 3 0 {name=p5 lab=tail2}
C {devices/ipin.sym} 500 -200 0 0 {name=p6 lab=q2}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mswitch2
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
C {devices/lab_pin.sym} 620 -200 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 620 -100 0 0 {name=l8 sig_type=std_logic lab=sink2}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msink2[3:0]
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
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 920 -320 3 0 {name=p7 lab=tail3}
C {devices/ipin.sym} 800 -200 0 0 {name=p8 lab=q3}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mswitch3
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
C {devices/lab_pin.sym} 920 -200 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 920 -100 0 0 {name=l11 sig_type=std_logic lab=sink3}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Msink3[7:0]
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
C {devices/lab_pin.sym} 920 30 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 880 80 0 0 {name=l13 sig_type=std_logic lab=sink_gate}
C {devices/ipin.sym} 1200 300 0 0 {name=p9 lab=mode}
C {sky130_fd_pr/res_high_po.sym} 1300 370 0 0 {name=Rmode
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1300 440 1 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Minvert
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
C {devices/lab_pin.sym} 1420 330 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 210 0 0 {name=Rinvert
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1420 140 3 0 {name=p11 lab=vdd}
C {devices/lab_wire.sym} 1420 255 0 0 {name=l17 sig_type=std_logic lab=mode_b}
C {sky130_fd_pr/nfet_01v8.sym} 1700 130 0 0 {name=Mpulldown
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
C {devices/lab_pin.sym} 1720 160 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 10 0 0 {name=Mpass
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
C {devices/lab_pin.sym} 1560 10 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 1560 -120 1 0 {name=p12 lab=dac_ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 130 0 0 {name=Cgate model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 160 2 0 {name=l20 sig_type=std_logic lab=vss}
T {sink array} -100 -520 0 0 0.3 0.3 {}
T {Mswitch0 to Mswitch3, 9 um a sink unit, L 0.15 um:
every bit drops the same across its switch} -100 -470 0 0 0.2 0.2 {}
T {bit 0, one unit} -100 -400 0 0 0.3 0.3 {}
T {bit 1, two units} 200 -400 0 0 0.3 0.3 {}
T {bit 2, four units} 500 -400 0 0 0.3 0.3 {}
T {bit 3, eight units} 800 -400 0 0 0.3 0.3 {}
T {sink unit 46 um (23 x 2 um), L 1 um, one instance a unit, so each has its own mismatch:
23/5 of the 10 um x 1 um reference diode, 230 uA at 27 C,
saturated with its switch down to a 0.45 V tail} -100 130 0 0 0.2 0.2 {}
T {mode logic} 1000 200 0 0 0.3 0.3 {}
T {Mpass 4 um, L 0.15 um: about 4 kohm at ss,
-40 C and 1.71 V, where dac_ref leaves it
little overdrive} 1600 -80 0 0 0.2 0.2 {}
T {Mpulldown 1 um, L 0.5 um: grounds
the sink gate line in wide mode,
with little leakage} 1750 190 0 0 0.2 0.2 {}
T {Cgate 25 x 25 um: holds the sink
gate line against the tail swing
at 4.8 GHz} 1990 110 0 0 0.2 0.2 {}
T {Rinvert 0.35 x 250 um and Minvert 1 um,
L 0.5 um: a resistor load, so the DAC has
no pfet. It draws about 7 uA while mode
is high.} 1460 340 0 0 0.2 0.2 {}
T {Rmode 0.35 x 250 um, about 250 kohm:
an open mode pin reads as wide} 1000 480 0 0 0.2 0.2 {}
