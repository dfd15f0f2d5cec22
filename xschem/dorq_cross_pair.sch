v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=out_p}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=out_n}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_a
W=18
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 1 {name=M_b
W=18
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
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {18 um, nf 8, L 0.15 each} -80 -130 0 0 0.35 0.35 {}
T {-gm/2 about 2.9 mS at 2 mA tail (r 0.62), overdrive 0.19 V} -80 -100 0 0 0.25 0.25 {}
T {wider raises r above 0.82 at ff_cold, narrower drops it below 0.55 at ss_hot} -80 -80 0 0 0.25 0.25 {}
T {even nf puts the outer diffusions on tail to keep out_p/out_n light} -80 60 0 0 0.25 0.25 {}
T {estimated wire load, removed when drawn} -300 130 0 0 0.3 0.3 {}
C {devices/capa.sym} -260 230 0 0 {name=Cwire_out_p value=10f}
C {devices/lab_pin.sym} -260 200 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -260 260 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} -140 230 0 0 {name=Cwire_out_n value=10f}
C {devices/lab_pin.sym} -140 200 0 1 {name=l11 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -140 260 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/capa.sym} -20 230 0 0 {name=Cwire_tail value=5f}
C {devices/lab_pin.sym} -20 200 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 260 0 1 {name=l14 sig_type=std_logic lab=vss}
