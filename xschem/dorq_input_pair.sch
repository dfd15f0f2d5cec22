v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=gate_p}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=gate_n}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=src_p}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=src_n}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=out_n}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2P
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
C {devices/lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1P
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M2N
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
C {devices/lab_pin.sym} 720 -230 2 0 {name=l9 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -170 2 0 {name=l11 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M1N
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
C {devices/lab_pin.sym} 720 -30 2 0 {name=l13 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 30 2 0 {name=l15 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 720 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode} -100 -330 0 0 0.25 0.25 {}
T {M2 W 80 um (16 x 5 um):
signal current within 2 % of a full-size cascode
at a third of its drain load on the tank} 60 -240 0 0 0.25 0.25 {}
T {input devices} -100 -70 0 0 0.25 0.25 {}
T {M1 W 250 um (50 x 5 um), L 0.15 um:
moderate inversion at 2 mA, Cgs sized with the pad
for the 50 ohm match} 60 40 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cwire_gate_p
m=1
value=10f}
C {devices/lab_pin.sym} 1400 -30 2 0 {name=l17 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1400 30 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 0 0 0 {name=Cwire_gate_n
m=1
value=10f}
C {devices/lab_pin.sym} 1500 -30 2 0 {name=l19 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1500 30 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -200 0 0 {name=Cwire_out_p
m=1
value=15f}
C {devices/lab_pin.sym} 1400 -230 2 0 {name=l21 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1400 -170 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 -200 0 0 {name=Cwire_out_n
m=1
value=15f}
C {devices/lab_pin.sym} 1500 -230 2 0 {name=l23 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1500 -170 2 0 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire load, removed when drawn} 1360 60 0 0 0.25 0.25 {}
