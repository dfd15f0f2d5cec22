v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -160 0 {lab=iref}
N -160 0 -40 0 {lab=iref}
N -40 0 20 0 {lab=iref}
N 20 0 180 0 {lab=iref}
N -160 0 -160 -50 {lab=iref}
N -40 0 -40 100 {lab=iref}
N -40 100 -20 100 {lab=iref}
N 20 0 20 70 {lab=iref}
N 180 0 180 100 {lab=iref}
N 180 100 220 100 {lab=iref}
N 180 100 180 160 {lab=iref}
N 180 160 320 160 {lab=iref}
N 320 160 320 100 {lab=iref}
N 320 100 340 100 {lab=iref}
N -160 -110 -160 -180 {lab=dac_ref}
N -160 -180 -160 -240 {lab=dac_ref}
N 260 70 260 -90 {lab=share}
N 260 -90 260 -140 {lab=share}
N 260 -140 260 -170 {lab=share}
N 220 -200 200 -200 {lab=share}
N 200 -200 200 -140 {lab=share}
N 200 -140 260 -140 {lab=share}
N 260 -140 500 -140 {lab=share}
N 500 -140 500 -200 {lab=share}
N 500 -200 520 -200 {lab=share}
N 100 -300 260 -300 {lab=vdd}
N 260 -300 560 -300 {lab=vdd}
N 260 -300 260 -230 {lab=vdd}
N 560 -300 560 -230 {lab=vdd}
N 560 -170 560 -110 {lab=top}
N 560 -110 560 -90 {lab=top}
N 560 -110 720 -110 {lab=top}
N 720 -110 720 -90 {lab=top}
N 560 -30 560 70 {lab=replica_drain}
N 720 -30 720 0 {lab=gate_line}
N 380 70 380 0 {lab=gate_line}
N 380 0 500 0 {lab=gate_line}
N 500 0 500 100 {lab=gate_line}
N 500 100 520 100 {lab=gate_line}
N 500 0 720 0 {lab=gate_line}
N 720 0 860 0 {lab=gate_line}
N 860 0 1240 0 {lab=gate_line}
N 1240 0 1360 0 {lab=gate_line}
N 860 0 860 70 {lab=gate_line}
N 1240 0 1240 -30 {lab=gate_line}
N 1360 0 1360 -30 {lab=gate_line}
N 1240 -90 1240 -240 {lab=bias_p}
N 1360 -90 1360 -240 {lab=bias_n}
N 20 130 20 220 {lab=vss}
N 260 130 260 220 {lab=vss}
N 560 130 560 220 {lab=vss}
N 860 130 860 220 {lab=vss}
N 380 130 380 220 {lab=vss}
N 20 220 260 220 {lab=vss}
N 260 220 380 220 {lab=vss}
N 380 220 400 220 {lab=vss}
N 400 220 560 220 {lab=vss}
N 560 220 860 220 {lab=vss}
N 400 220 400 280 {lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -160 -240 3 0 {name=p4 lab=dac_ref}
C {devices/opin.sym} 1240 -240 3 0 {name=p2 lab=bias_p}
C {devices/opin.sym} 1360 -240 3 0 {name=p3 lab=bias_n}
C {devices/iopin.sym} 100 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 400 280 1 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mref
W=10
L=1
nf=5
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
C {devices/lab_pin.sym} 20 100 2 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -80 0 0 {name=Rref
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=Mshare
W=16
L=1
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
C {devices/lab_pin.sym} 260 100 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=Mpdiode
W=22
L=1
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -200 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=Mshift
W=5
L=1
nf=5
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
C {devices/lab_pin.sym} 380 100 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=Mpsource
W=31
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -200 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -60 0 0 {name=Mcasc
W=3.2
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
C {devices/lab_pin.sym} 520 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -60 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -60 0 0 {name=Rshift
W=0.35
L=19.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=Mreplica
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
C {devices/lab_pin.sym} 560 100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 100 0 0 {name=Cgate model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1240 -60 0 0 {name=Rbias_p
W=0.35
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 -60 0 0 {name=Rbias_n
W=0.35
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l10 sig_type=std_logic lab=vss}
T {reference} -300 150 0 0 0.3 0.3 {}
T {Mref 10 um (5 x 2 um), L 1 um: the DAC reference,
with the DAC units' own finger} -300 180 0 0 0.2 0.2 {}
T {Rref about 2.4 kohm keeps iref and dac_ref apart as pins.
It carries no DC current and adds less noise than Mref.
Inside the diode loop it let the DAC's gate capacitance ring.} -300 -340 0 0 0.2 0.2 {}
T {Mshare 16 um (8 x 2 um), L 1 um: replica feed} 160 260 0 0 0.2 0.2 {}
T {pfet mirror 22:31, L 1 um. Mpsource feeds the replica
and the level shift, 76 and 23 uA at tt, which sets M1
near 2.0 mA.} 160 -420 0 0 0.2 0.2 {}
T {M1 replica} 480 150 0 0 0.3 0.3 {}
T {Mreplica 2 x 5 um, L 0.15 um: 1:25 of each M1.
One finger runs a fifth weaker per finger than M1.} 480 180 0 0 0.2 0.2 {}
T {Mcasc 3.2 um, L 0.15 um: 1:25 of M2.
It holds the replica's drain near M1's.} 840 -150 0 0 0.2 0.2 {}
T {Rshift 0.35 x 19.3 um, about 20 kohm, shifts
top 0.46 V above the gate line at tt, so that
Mcasc saturates. At ff_cold the shift falls to
0.29 V and Mcasc enters triode. A longer bar
starves Mpsource at ss_hot.} 840 -90 0 0 0.2 0.2 {}
T {Mshift 5 um (5 x 1 um), L 1 um: half of Mref.
Its narrower finger sinks 23 uA at tt, not 25.} 440 250 0 0 0.2 0.2 {}
T {Cgate 25 x 25 um: RF ground on the gate line} 820 260 0 0 0.2 0.2 {}
T {Rbias 0.35 x 23 um: 20 kohm or more at every
corner keeps their noise current at the gates low} 1200 -340 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 500 -140 0 0 {name=l11 sig_type=std_logic lab=share}
C {devices/lab_wire.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=gate_line}
C {devices/lab_wire.sym} 660 -110 0 0 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 560 50 0 1 {name=l18 sig_type=std_logic lab=replica_drain}
