v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -680 0 -600 0 {lab=en}
N -600 -120 -600 -60 {lab=en}
N -600 -60 -600 0 {lab=en}
N -600 0 -600 60 {lab=en}
N -600 -60 -580 -60 {lab=en}
N -600 60 -580 60 {lab=en}
N -600 -120 -400 -120 {lab=en}
N -540 -30 -540 0 {lab=en_b}
N -540 0 -540 30 {lab=en_b}
N -540 0 -470 0 {lab=en_b}
N -470 0 -400 0 {lab=en_b}
N -460 -180 -360 -180 {lab=dac_ref}
N -360 -180 -360 -150 {lab=dac_ref}
N -360 -90 -360 -60 {lab=bias}
N -360 -60 -360 -30 {lab=bias}
N -360 -60 -260 -60 {lab=bias}
N -200 -300 -120 -300 {lab=vdd}
N -120 -300 120 -300 {lab=vdd}
N -120 -300 -120 -270 {lab=vdd}
N 120 -300 120 -270 {lab=vdd}
N -120 -210 -120 -180 {lab=out_p}
N -120 -180 -120 -150 {lab=out_p}
N 120 -210 120 -160 {lab=out_n}
N 120 -160 120 -150 {lab=out_n}
N -240 -120 -160 -120 {lab=in_p}
N 160 -120 240 -120 {lab=in_n}
N -120 -90 -120 -60 {lab=tail}
N -120 -60 0 -60 {lab=tail}
N 0 -60 120 -60 {lab=tail}
N 120 -60 120 -90 {lab=tail}
N 0 -60 0 -30 {lab=tail}
N -120 -180 40 -180 {lab=out_p}
N 40 -180 320 -180 {lab=out_p}
N 320 -180 740 -180 {lab=out_p}
N 120 -160 460 -160 {lab=out_n}
N 460 -160 600 -160 {lab=out_n}
N 600 -160 880 -160 {lab=out_n}
N 320 -180 320 -130 {lab=out_p}
N 740 -180 740 -130 {lab=out_p}
N 460 -160 460 -130 {lab=out_n}
N 880 -160 880 -130 {lab=out_n}
N 320 -70 320 -40 {lab=gate_a}
N 320 -40 360 -40 {lab=gate_a}
N 400 -10 400 20 {lab=src_a}
N 400 20 400 50 {lab=src_a}
N 400 20 460 20 {lab=src_a}
N 460 -70 460 20 {lab=src_a}
N 460 20 520 20 {lab=src_a}
N 520 20 520 50 {lab=src_a}
N 880 -70 880 -40 {lab=gate_b}
N 880 -40 860 -40 {lab=gate_b}
N 860 -40 840 -40 {lab=gate_b}
N 800 -10 800 20 {lab=src_b}
N 800 20 800 50 {lab=src_b}
N 740 20 800 20 {lab=src_b}
N 740 -70 740 20 {lab=src_b}
N 680 20 740 20 {lab=src_b}
N 680 20 680 50 {lab=src_b}
N 520 110 520 160 {lab=sig}
N 520 160 600 160 {lab=sig}
N 600 160 680 160 {lab=sig}
N 680 160 680 110 {lab=sig}
N 680 160 1100 160 {lab=sig}
N 1100 160 1100 20 {lab=sig}
N 1100 20 1140 20 {lab=sig}
N 1180 50 1180 80 {lab=cmp_tail}
N 1180 80 1240 80 {lab=cmp_tail}
N 1240 80 1300 80 {lab=cmp_tail}
N 1300 80 1300 50 {lab=cmp_tail}
N 1240 80 1240 110 {lab=cmp_tail}
N 1180 -70 1180 -40 {lab=cmp_d}
N 1180 -40 1180 -10 {lab=cmp_d}
N 1120 -40 1180 -40 {lab=cmp_d}
N 1120 -100 1120 -40 {lab=cmp_d}
N 1120 -100 1140 -100 {lab=cmp_d}
N 1120 -160 1120 -100 {lab=cmp_d}
N 1120 -160 1240 -160 {lab=cmp_d}
N 1240 -160 1360 -160 {lab=cmp_d}
N 1360 -160 1360 -100 {lab=cmp_d}
N 1340 -100 1360 -100 {lab=cmp_d}
N 1300 -70 1300 -40 {lab=cmp}
N 1300 -40 1300 -10 {lab=cmp}
N 1340 20 1400 20 {lab=ref}
N 1400 20 1400 120 {lab=ref}
N 1400 120 1520 120 {lab=ref}
N 1520 90 1520 120 {lab=ref}
N 1520 120 1520 150 {lab=ref}
N 1520 120 1680 120 {lab=ref}
N 1680 180 1680 210 {lab=hys}
N 1300 -40 1500 -40 {lab=cmp}
N 1500 -40 1760 -40 {lab=cmp}
N 1760 -40 1760 -100 {lab=cmp}
N 1760 -100 1780 -100 {lab=cmp}
N 1820 -70 1820 -40 {lab=x}
N 1820 -40 1820 50 {lab=x}
N 1820 -40 1980 -40 {lab=x}
N 1980 -70 1980 -40 {lab=x}
N 1980 -40 2040 -40 {lab=x}
N 2040 -40 2040 -30 {lab=x}
N 2040 -40 2080 -40 {lab=x}
N 2080 -40 2120 -40 {lab=x}
N 2120 -160 2120 -40 {lab=x}
N 2120 -40 2120 60 {lab=x}
N 2120 -160 2140 -160 {lab=x}
N 2120 60 2140 60 {lab=x}
N 2180 -130 2180 -110 {lab=nor}
N 2180 -110 2180 -90 {lab=nor}
N 2180 -30 2180 0 {lab=flag}
N 2180 0 2180 30 {lab=flag}
N 2180 0 2300 0 {lab=flag}
N 2300 0 2300 30 {lab=flag}
N 2300 0 2400 0 {lab=flag}
C {devices/ipin.sym} -240 -120 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 240 -120 2 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -460 -180 0 0 {name=p3 lab=dac_ref}
C {devices/ipin.sym} -680 0 0 0 {name=p4 lab=en}
C {devices/opin.sym} 2400 0 0 0 {name=p5 lab=flag}
C {devices/iopin.sym} -200 -300 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -240 60 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 -60 0 0 {name=Menb_p
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} -560 60 0 0 {name=Menb_n
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} -380 -120 0 0 {name=Mpass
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
C {sky130_fd_pr/nfet_01v8.sym} -380 0 0 0 {name=Mpulldown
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
C {sky130_fd_pr/res_high_po.sym} -120 -240 0 0 {name=Rload_p
W=0.35
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -240 0 0 {name=Rload_n
W=0.35
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -140 -120 0 0 {name=Min_p
W=14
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
C {sky130_fd_pr/nfet_01v8.sym} 140 -120 0 1 {name=Min_n
W=14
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
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=Mtail
W=50
L=1
nf=10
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -100 0 0 {name=Cgate_a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=Csrc_a model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -100 0 0 {name=Csrc_b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -100 0 0 {name=Cgate_b model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 -10 0 0 {name=Rgate_a
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 380 -40 0 0 {name=Mfol_a
W=7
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
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=Msink_a
W=1
L=4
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
C {sky130_fd_pr/res_high_po.sym} 520 80 0 0 {name=Ravg_a
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 -10 0 0 {name=Rgate_b
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 820 -40 0 1 {name=Mfol_b
W=7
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
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 1 {name=Msink_b
W=1
L=4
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
C {sky130_fd_pr/res_high_po.sym} 680 80 0 0 {name=Ravg_b
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1160 20 0 0 {name=Mcmp_sig
W=8
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 20 0 1 {name=Mcmp_ref
W=8
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1220 140 0 0 {name=Mcmp_tail
W=1
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -100 0 0 {name=Mdiode
W=1
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -100 0 1 {name=Mmirror
W=1
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=Mfol_ref
W=42
L=0.15
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=Msink_ref
W=4
L=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1660 150 0 0 {name=Mhys_sw
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1660 240 0 0 {name=Mhys
W=1
L=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=Mgain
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=Mgain_sink
W=1
L=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 -100 0 0 {name=Mpreset
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 0 {name=Cdeglitch model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -160 0 0 {name=Mnor_px
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 1 {name=Mnor_pe
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 60 0 0 {name=Mnor_nx
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 60 0 1 {name=Mnor_ne
W=1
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
C {devices/lab_pin.sym} -540 -90 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -540 -60 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -540 90 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 60 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -470 0 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -360 -120 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 -60 2 0 {name=l9 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -120 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 -60 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -40 0 0 0 {name=l15 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 0 30 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 40 -180 0 0 {name=l18 sig_type=std_logic lab=out_p}
C {devices/lab_wire.sym} 600 -160 0 0 {name=l19 sig_type=std_logic lab=out_n}
C {devices/lab_wire.sym} 340 -40 0 0 {name=l20 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 320 20 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -70 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -40 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 460 20 0 0 {name=l25 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 360 80 0 0 {name=l26 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 400 110 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 80 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 80 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 860 -40 0 0 {name=l30 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 880 20 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -10 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 740 20 0 0 {name=l35 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 840 80 2 0 {name=l36 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 800 110 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 80 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 80 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 600 160 0 0 {name=l40 sig_type=std_logic lab=sig}
C {devices/lab_pin.sym} 1180 20 2 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1240 80 0 0 {name=l43 sig_type=std_logic lab=cmp_tail}
C {devices/lab_pin.sym} 1200 140 0 0 {name=l44 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1240 170 2 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 140 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -130 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -100 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1240 -160 0 0 {name=l51 sig_type=std_logic lab=cmp_d}
C {devices/lab_wire.sym} 1400 120 0 0 {name=l52 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 60 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l56 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1520 210 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 180 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 150 0 0 {name=l59 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1680 150 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1680 180 0 0 {name=l61 sig_type=std_logic lab=hys}
C {devices/lab_pin.sym} 1640 240 0 0 {name=l62 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1680 270 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 240 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1500 -40 0 0 {name=l65 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -100 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l68 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1820 110 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 80 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -100 0 0 {name=l71 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1980 -130 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -100 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2080 -40 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2040 30 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -190 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -160 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -60 2 0 {name=l78 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2180 -110 0 0 {name=l80 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 2180 90 2 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 60 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 60 2 0 {name=l83 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2300 90 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 60 0 0 {name=l85 sig_type=std_logic lab=vss}
T {enable} -700 160 0 0 0.3 0.3 {}
T {Mpass W 4 um, L 0.15 um and Mpulldown W 1 um, L 0.5 um,
as in dorq_tail_dac: the detector switches its own gate
line, so dac_ref itself is never pulled down.} -700 200 0 0 0.2 0.2 {}
T {input pair} -260 -500 0 0 0.3 0.3 {}
T {Min 14 um (4 x 3.5 um), L 0.15 um: about 23 fF a side on the tank.
Rload 0.35 x 2.2 um, about 3.1 kohm: a gain near 3 with its pole
above 4 GHz. Its 0.37 V drop at tt keeps Min saturated at ss_hot.
Mtail 50 um (10 x 5 um), L 1 um: 250 uA, most of the budget.} -260 -460 0 0 0.2 0.2 {}
T {rectifier} 300 240 0 0 0.3 0.3 {}
T {Mfol 7 um, L 0.15 um on one sink unit, in weak inversion.
Each gate is coupled from one output and each source from the
other, so Vgs swings at twice the output and the source rises
by n Ut ln I0(2a / n Ut). The input pair's offset does not reach it.
MIM 7 x 7 um, its bottom plate on the follower, which keeps
that plate's substrate capacitance off the outputs.
Rgate 0.35 x 20 um, about 19 kohm, biases the gates at vdd.
Ravg 0.35 x 40 um averages the two sources, whose swings cancel.} 300 280 0 0 0.2 0.2 {}
T {reference} 1380 320 0 0 0.3 0.3 {}
T {Mfol_ref 42 um (6 x 7 um) on four sink units: 1.5 times a follower's
width for each unit of current, so ref sits n Ut ln 1.5 above sig at
rest, and the flag rises where I0(2a / n Ut) reaches 1.5, about 25 mV
at the input. Every sink is the same 1 x 4 um unit.
Mhys L 16 um, about a quarter unit, pulls ref down while the flag
is high: a few mV of hysteresis.} 1380 360 0 0 0.2 0.2 {}
T {comparator} 1100 -460 0 0 0.3 0.3 {}
T {Mcmp 8 um (2 x 4 um), L 1 um: a small offset against the 20 mV
that the reference sets. lvt pfet mirror with its diode on the
sig side, so the output starts low after en, in the no-flag state.} 1100 -420 0 0 0.2 0.2 {}
T {output} 1760 -460 0 0 0.3 0.3 {}
T {Cdeglitch 5 x 5 um on the 5 uA of Mgain_sink: x takes about
15 ns to fall, so a flag must last that long to pass. This hides
the start-up after en. Mpreset holds x high and the nor holds
the flag low while en is low.} 1760 -420 0 0 0.2 0.2 {}
