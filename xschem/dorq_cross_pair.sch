v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -100 20 -100 {lab=out_p}
N 20 -100 260 -100 {lab=out_p}
N 260 -100 420 -100 {lab=out_p}
N 420 -100 660 -100 {lab=out_p}
N 660 -100 820 -100 {lab=out_p}
N 820 -100 1060 -100 {lab=out_p}
N 1060 -100 1220 -100 {lab=out_p}
N 1220 -100 1460 -100 {lab=out_p}
N -160 -140 -60 -140 {lab=out_n}
N -60 -140 180 -140 {lab=out_n}
N 180 -140 340 -140 {lab=out_n}
N 340 -140 580 -140 {lab=out_n}
N 580 -140 740 -140 {lab=out_n}
N 740 -140 980 -140 {lab=out_n}
N 980 -140 1140 -140 {lab=out_n}
N 1140 -140 1380 -140 {lab=out_n}
N 20 -100 20 -30 {lab=out_p}
N 180 -140 180 -30 {lab=out_n}
N -60 -140 -60 0 {lab=out_n}
N -60 0 -20 0 {lab=out_n}
N 260 -100 260 0 {lab=out_p}
N 260 0 220 0 {lab=out_p}
N 20 30 20 80 {lab=tail0}
N 20 80 100 80 {lab=tail0}
N 100 80 180 80 {lab=tail0}
N 180 80 180 30 {lab=tail0}
N 100 80 100 160 {lab=tail0}
N 20 0 60 0 {lab=vss}
N 180 0 140 0 {lab=vss}
N 420 -100 420 -30 {lab=out_p}
N 580 -140 580 -30 {lab=out_n}
N 340 -140 340 0 {lab=out_n}
N 340 0 380 0 {lab=out_n}
N 660 -100 660 0 {lab=out_p}
N 660 0 620 0 {lab=out_p}
N 420 30 420 80 {lab=tail1}
N 420 80 500 80 {lab=tail1}
N 500 80 580 80 {lab=tail1}
N 580 80 580 30 {lab=tail1}
N 500 80 500 160 {lab=tail1}
N 420 0 460 0 {lab=vss}
N 580 0 540 0 {lab=vss}
N 820 -100 820 -30 {lab=out_p}
N 980 -140 980 -30 {lab=out_n}
N 740 -140 740 0 {lab=out_n}
N 740 0 780 0 {lab=out_n}
N 1060 -100 1060 0 {lab=out_p}
N 1060 0 1020 0 {lab=out_p}
N 820 30 820 80 {lab=tail2}
N 820 80 900 80 {lab=tail2}
N 900 80 980 80 {lab=tail2}
N 980 80 980 30 {lab=tail2}
N 900 80 900 160 {lab=tail2}
N 820 0 860 0 {lab=vss}
N 980 0 940 0 {lab=vss}
N 1220 -100 1220 -30 {lab=out_p}
N 1380 -140 1380 -30 {lab=out_n}
N 1140 -140 1140 0 {lab=out_n}
N 1140 0 1180 0 {lab=out_n}
N 1460 -100 1460 0 {lab=out_p}
N 1460 0 1420 0 {lab=out_p}
N 1220 30 1220 80 {lab=tail3}
N 1220 80 1300 80 {lab=tail3}
N 1300 80 1380 80 {lab=tail3}
N 1380 80 1380 30 {lab=tail3}
N 1300 80 1300 160 {lab=tail3}
N 1220 0 1260 0 {lab=vss}
N 1380 0 1340 0 {lab=vss}
C {devices/iopin.sym} -160 -100 0 1 {name=p1 lab=out_p}
C {devices/iopin.sym} -160 -140 0 1 {name=p2 lab=out_n}
C {devices/iopin.sym} 100 160 1 0 {name=p3 lab=tail0}
C {devices/iopin.sym} 500 160 1 0 {name=p4 lab=tail1}
C {devices/iopin.sym} 900 160 1 0 {name=p5 lab=tail2}
C {devices/iopin.sym} 1300 160 1 0 {name=p6 lab=tail3}
C {devices/iopin.sym} -160 -60 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 2 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_a0
W=1.33
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=M_b0
W=1.33
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M_a1
W=2.66
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 1 {name=M_b1
W=2.66
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M_a2
W=5.32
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 1 {name=M_b2
W=5.32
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M_a3
W=10.64
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 1 {name=M_b3
W=10.64
L=0.3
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
T {one slice a q bit, each of two nfet_01v8 at L 0.3 um} -160 -330 0 0 0.3 0.3 {}
T {1.33 um a finger: 15 fingers a side keep the 20 um of one pair, sized for
3.45 mA at q 15 and 27 C. L 0.3 um spreads gm less over the corners than
L 0.15 um at the same overdrive.} -160 -290 0 0 0.2 0.2 {}
T {1.33 um as 1 x 1.33 um: bit 0
has one sink unit, so the slice
runs at 115 uA a finger, the
full-scale density, at any code} -60 230 0 0 0.2 0.2 {}
T {2.66 um as 2 x 1.33 um: bit 1
has two sink units, so the slice
runs at 115 uA a finger, the
full-scale density, at any code} 340 230 0 0 0.2 0.2 {}
T {5.32 um as 4 x 1.33 um: bit 2
has four sink units, so the slice
runs at 115 uA a finger, the
full-scale density, at any code} 740 230 0 0 0.2 0.2 {}
T {10.64 um as 8 x 1.33 um: bit 3
has eight sink units, so the slice
runs at 115 uA a finger, the
full-scale density, at any code} 1140 230 0 0 0.2 0.2 {}
