v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -100 20 -100 {lab=out_p}
N 20 -100 260 -100 {lab=out_p}
N 20 -100 20 -30 {lab=out_p}
N 260 -100 260 0 {lab=out_p}
N 260 0 220 0 {lab=out_p}
N -160 -140 -60 -140 {lab=out_n}
N -60 -140 180 -140 {lab=out_n}
N 180 -140 180 -30 {lab=out_n}
N -60 -140 -60 0 {lab=out_n}
N -60 0 -20 0 {lab=out_n}
N 20 30 20 80 {lab=tail}
N 20 80 100 80 {lab=tail}
N 100 80 180 80 {lab=tail}
N 180 80 180 30 {lab=tail}
N 100 80 100 160 {lab=tail}
N 20 0 60 0 {lab=vss}
N 180 0 140 0 {lab=vss}
C {devices/iopin.sym} -160 -100 0 1 {name=p1 lab=out_p}
C {devices/iopin.sym} -160 -140 0 1 {name=p2 lab=out_n}
C {devices/iopin.sym} 100 160 1 0 {name=p3 lab=tail}
C {devices/iopin.sym} 100 220 1 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_a
W=20
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M_b
W=20
L=0.3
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
T {20 um (4 x 5 um) each, L 0.3 um} -160 -260 0 0 0.3 0.3 {}
T {3.45 mA at q 15 and 27 C: twice the first cut's overdrive for
the selective-mode IIP3, with r at q 15 near 0.59 at 2.4 GHz.
Wider puts r above 0.82 at ff_cold and bank code 0, narrower
drops it below 0.53 at ss_hot. L 0.3 um spreads gm less over
the corners than L 0.15 um at the same overdrive.} -160 -230 0 0 0.2 0.2 {}
T {even nf puts the outer diffusions on tail,
so out_p and out_n stay light} 260 60 0 0 0.2 0.2 {}
