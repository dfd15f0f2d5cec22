v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -240 -60 -240 {lab=vdd}
N -60 -240 460 -240 {lab=vdd}
N -60 -240 -60 -60 {lab=vdd}
N -60 -60 -20 -60 {lab=vdd}
N 460 -240 460 -60 {lab=vdd}
N 460 -60 420 -60 {lab=vdd}
N 20 -90 20 -160 {lab=out_p}
N 380 -90 380 -160 {lab=out_n}
N 20 -30 20 20 {lab=casc_p}
N 20 20 20 70 {lab=casc_p}
N 380 -30 380 20 {lab=casc_n}
N 380 20 380 70 {lab=casc_n}
N -200 100 -20 100 {lab=gate_p}
N 420 100 600 100 {lab=gate_n}
N 20 130 20 200 {lab=src_p}
N 380 130 380 200 {lab=src_n}
N 20 -60 80 -60 {lab=vss}
N 80 -60 80 100 {lab=vss}
N 20 100 80 100 {lab=vss}
N 80 100 80 260 {lab=vss}
N 380 -60 320 -60 {lab=vss}
N 320 -60 320 100 {lab=vss}
N 380 100 320 100 {lab=vss}
N 320 100 320 260 {lab=vss}
N 80 260 200 260 {lab=vss}
N 200 260 320 260 {lab=vss}
N 200 260 200 320 {lab=vss}
C {devices/iopin.sym} -200 -240 0 1 {name=p7 lab=vdd}
C {devices/opin.sym} 20 -160 3 0 {name=p5 lab=out_p}
C {devices/opin.sym} 380 -160 3 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -200 100 0 0 {name=p1 lab=gate_p}
C {devices/ipin.sym} 600 100 2 0 {name=p2 lab=gate_n}
C {devices/iopin.sym} 20 200 1 0 {name=p3 lab=src_p}
C {devices/iopin.sym} 380 200 1 0 {name=p4 lab=src_n}
C {devices/iopin.sym} 200 320 1 0 {name=p8 lab=vss}
C {devices/lab_wire.sym} 20 20 0 1 {name=l1 sig_type=std_logic lab=casc_p}
C {devices/lab_wire.sym} 380 20 0 0 {name=l2 sig_type=std_logic lab=casc_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2P
W=80
L=0.15
nf=16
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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1P
W=250
L=0.15
nf=50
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 1 {name=M2N
W=80
L=0.15
nf=16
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
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 1 {name=M1N
W=250
L=0.15
nf=50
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
T {cascode} -200 -130 0 0 0.3 0.3 {}
T {M2 80 um (16 x 5 um), L 0.15 um:
passes 98 % of the signal current of a
250 um cascode with a third of its
drain capacitance on the tank} -200 -100 0 0 0.2 0.2 {}
T {input devices} -200 140 0 0 0.3 0.3 {}
T {M1 250 um (50 x 5 um), L 0.15 um, 2 mA:
Cgs + 2 Cgd with the 100 fF pad and the
1.1 nH source coil give 41 + j6 ohm
at 2.4 GHz with the 10 nH gate coil} -200 170 0 0 0.2 0.2 {}
T {the n half mirrors the p half} 440 140 0 0 0.2 0.2 {}
