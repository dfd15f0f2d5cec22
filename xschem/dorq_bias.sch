v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -600 -370 0 0 {name=p2 lab=bias_p}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=bias_n}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=dac_ref}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {reference} -100 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {L 1 um, 5 x 2 um: DAC reference,
same fingers as the DAC units} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rref
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 2 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 -170 2 0 {name=l6 sig_type=std_logic lab=dac_ref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 2.4 kohm, keeps iref and dac_ref as separate pins.
It carries no DC current and adds less noise than Mref.} 40 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mshare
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
C {devices/lab_pin.sym} 620 -30 2 0 {name=l8 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 2 0 {name=l11 sig_type=std_logic lab=vss}
T {8 fingers like Mref, L 1 um: replica feed} 660 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mpdiode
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
C {devices/lab_pin.sym} 620 -330 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 620 -270 2 0 {name=l14 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 620 -300 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=Mpsource
W=20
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
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l17 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l18 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l19 sig_type=std_logic lab=vdd}
T {pfet mirror 11:10, L 1 um: sources the replica current.
The ratio trims M1 to 2.0 mA, because M1 runs at a
higher Vds than its replica.} 580 -440 0 0 0.25 0.25 {}
T {M1 replica} 1100 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mreplica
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
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l20 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l23 sig_type=std_logic lab=vss}
T {2 x 5 um, L 0.15 um: 1:25 of each M1.
A single finger runs a fifth weaker per finger
than M1, so two are used.} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cgate model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 2 0 {name=l24 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 1800 30 2 0 {name=l25 sig_type=std_logic lab=vss}
T {25 x 25 um: RF ground on the gate line,
the two halves stay apart} 1840 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=Rbias_p
W=0.35
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -330 2 0 {name=l26 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 1800 -270 2 0 {name=l27 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=Rbias_n
W=0.35
L=23
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -330 2 0 {name=l29 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 2000 -270 2 0 {name=l30 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l31 sig_type=std_logic lab=vss}
T {W 0.35 um, L 23 um: 20 kohm or more at every corner
to keep their noise current at the gates low} 1760 -420 0 0 0.25 0.25 {}
C {devices/capa.sym} 2500 0 0 0 {name=Cwire_gate_line
m=1
value=20f}
C {devices/lab_pin.sym} 2500 -30 2 0 {name=l32 sig_type=std_logic lab=gate_line}
C {devices/lab_pin.sym} 2500 30 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=Cwire_dac_ref
m=1
value=15f}
C {devices/lab_pin.sym} 2600 -30 2 0 {name=l34 sig_type=std_logic lab=dac_ref}
C {devices/lab_pin.sym} 2600 30 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2700 0 0 0 {name=Cwire_share
m=1
value=5f}
C {devices/lab_pin.sym} 2700 -30 2 0 {name=l36 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 2700 30 2 0 {name=l37 sig_type=std_logic lab=vss}
T {estimated wire load, removed when drawn} 2460 60 0 0 0.25 0.25 {}
