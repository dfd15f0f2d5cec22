v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/dorq_cap_bank.py, not to be edited by hand} 0 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} -860 -260 0 0 {name=p1 lab=out_p}
C {devices/iopin.sym} -860 -230 0 0 {name=p2 lab=out_n}
C {devices/iopin.sym} -860 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -860 -170 0 0 {name=p4 lab=vss}
T {code-0 capacitance, re-centred on the extracted tank} -880 -160 0 0 0.3 0.3 {}
T {two 20 x 10.6 um halves, 0.87 pF at tt, plates alternated for symmetry} -880 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 0 0 0 {name=Cfix_a model=cap_mim_m3_1 W=20.0 L=10.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -840 -30 2 0 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -840 30 2 0 {name=l6 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 0 0 0 {name=Cfix_b model=cap_mim_m3_1 W=20.0 L=10.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -30 2 0 {name=l7 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -700 30 2 0 {name=l8 sig_type=std_logic lab=out_p}
T {MOS share of the code-0 capacitance} -880 120 0 0 0.3 0.3 {}
T {190 x 0.5 um per side, 0.8 pF each in inversion: it does not follow the MIM corner, so the band edges spread less} -880 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -820 240 0 0 {name=Mcap_p
W=190
L=0.5
nf=38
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
C {devices/lab_pin.sym} -840 240 0 0 {name=l9 sig_type=std_logic lab=out_p}
N -800 210 -800 240 {lab=vss}
N -800 240 -800 270 {lab=vss}
C {devices/lab_pin.sym} -800 270 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -660 240 0 0 {name=Mcap_n
W=190
L=0.5
nf=38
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
C {devices/lab_pin.sym} -680 240 0 0 {name=l11 sig_type=std_logic lab=out_n}
N -640 210 -640 240 {lab=vss}
N -640 240 -640 270 {lab=vss}
C {devices/lab_pin.sym} -640 270 2 0 {name=l12 sig_type=std_logic lab=vss}
T {bit 0} 60 -160 0 0 0.4 0.4 {}
T {1 x 8.8 x 8.8 um per side, 1 x 45 um switch (45 um)} 160 -155 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 110 0 0 {name=p13 lab=bank0}
N -40 110 60 110 {lab=bank0}
N 60 110 60 30 {lab=bank0}
N 60 30 80 30 {lab=bank0}
N 60 110 60 190 {lab=bank0}
N 60 190 80 190 {lab=bank0}
C {sky130_fd_pr/pfet_01v8.sym} 100 30 0 0 {name=Mpinv0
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
C {devices/lab_pin.sym} 120 0 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 190 0 0 {name=Mninv0
W=0.5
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
C {devices/lab_pin.sym} 120 190 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 220 2 0 {name=l17 sig_type=std_logic lab=vss}
N 120 60 120 110 {lab=bias0}
N 120 110 120 160 {lab=bias0}
N 120 110 250 110 {lab=bias0}
C {devices/lab_wire.sym} 250 110 0 0 {name=l18 sig_type=std_logic lab=bias0}
N 250 110 250 60 {lab=bias0}
N 250 60 300 60 {lab=bias0}
N 250 110 250 220 {lab=bias0}
N 250 220 300 220 {lab=bias0}
C {sky130_fd_pr/res_high_po.sym} 300 30 0 0 {name=Ra0
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 190 0 0 {name=Rb0
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 190 0 0 {name=l20 sig_type=std_logic lab=vss}
N 300 0 300 -15 {lab=a0}
N 300 -15 450 -15 {lab=a0}
N 450 -15 450 55 {lab=a0}
N 300 160 300 140 {lab=b0}
N 300 140 450 140 {lab=b0}
N 450 140 450 165 {lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 2 0 {name=Cp0_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 110 0 0 {name=Msw0_0
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 220 0 0 {name=Cn0_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 110 2 0 {name=l21 sig_type=std_logic lab=vss}
N 520 -30 520 -60 {lab=out_p}
N 520 30 520 55 {lab=a0}
N 520 55 520 80 {lab=a0}
N 520 140 520 165 {lab=b0}
N 520 165 520 190 {lab=b0}
N 520 250 520 280 {lab=out_n}
N 480 110 480 125 {lab=bank0}
N 450 55 520 55 {lab=a0}
C {devices/lab_wire.sym} 450 55 0 0 {name=l22 sig_type=std_logic lab=a0}
N 450 165 520 165 {lab=b0}
C {devices/lab_wire.sym} 450 165 0 0 {name=l23 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 480 125 0 0 {name=l24 sig_type=std_logic lab=bank0}
N 520 -60 600 -60 {lab=out_p}
C {devices/lab_pin.sym} 600 -60 2 0 {name=l25 sig_type=std_logic lab=out_p}
N 520 280 600 280 {lab=out_n}
C {devices/lab_pin.sym} 600 280 2 0 {name=l26 sig_type=std_logic lab=out_n}
T {bit 1} 60 340 0 0 0.4 0.4 {}
T {2 x 8.8 x 8.8 um per side, 2 x 45 um switch (90 um)} 160 345 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 610 0 0 {name=p27 lab=bank1}
N -40 610 60 610 {lab=bank1}
N 60 610 60 530 {lab=bank1}
N 60 530 80 530 {lab=bank1}
N 60 610 60 690 {lab=bank1}
N 60 690 80 690 {lab=bank1}
C {sky130_fd_pr/pfet_01v8.sym} 100 530 0 0 {name=Mpinv1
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
C {devices/lab_pin.sym} 120 500 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 530 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 690 0 0 {name=Mninv1
W=0.5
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
C {devices/lab_pin.sym} 120 690 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 720 2 0 {name=l31 sig_type=std_logic lab=vss}
N 120 560 120 610 {lab=bias1}
N 120 610 120 660 {lab=bias1}
N 120 610 250 610 {lab=bias1}
C {devices/lab_wire.sym} 250 610 0 0 {name=l32 sig_type=std_logic lab=bias1}
N 250 610 250 560 {lab=bias1}
N 250 560 300 560 {lab=bias1}
N 250 610 250 720 {lab=bias1}
N 250 720 300 720 {lab=bias1}
C {sky130_fd_pr/res_high_po.sym} 300 530 0 0 {name=Ra1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 530 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 690 0 0 {name=Rb1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 690 0 0 {name=l34 sig_type=std_logic lab=vss}
N 300 500 300 485 {lab=a1}
N 300 485 450 485 {lab=a1}
N 450 485 450 555 {lab=a1}
N 300 660 300 640 {lab=b1}
N 300 640 450 640 {lab=b1}
N 450 640 450 665 {lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 500 2 0 {name=Cp1_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 610 0 0 {name=Msw1_0
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=Cn1_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 610 2 0 {name=l35 sig_type=std_logic lab=vss}
N 520 470 520 440 {lab=out_p}
N 520 530 520 555 {lab=a1}
N 520 555 520 580 {lab=a1}
N 520 640 520 665 {lab=b1}
N 520 665 520 690 {lab=b1}
N 520 750 520 780 {lab=out_n}
N 480 610 480 625 {lab=bank1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 500 2 0 {name=Cp1_1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 610 0 0 {name=Msw1_1
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 720 0 0 {name=Cn1_1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 610 2 0 {name=l36 sig_type=std_logic lab=vss}
N 680 470 680 440 {lab=out_p}
N 680 530 680 555 {lab=a1}
N 680 555 680 580 {lab=a1}
N 680 640 680 665 {lab=b1}
N 680 665 680 690 {lab=b1}
N 680 750 680 780 {lab=out_n}
N 640 610 640 625 {lab=bank1}
N 450 555 520 555 {lab=a1}
N 520 555 680 555 {lab=a1}
C {devices/lab_wire.sym} 450 555 0 0 {name=l37 sig_type=std_logic lab=a1}
N 450 665 520 665 {lab=b1}
N 520 665 680 665 {lab=b1}
C {devices/lab_wire.sym} 450 665 0 0 {name=l38 sig_type=std_logic lab=b1}
N 480 625 640 625 {lab=bank1}
C {devices/lab_pin.sym} 480 625 0 0 {name=l39 sig_type=std_logic lab=bank1}
N 520 440 680 440 {lab=out_p}
N 680 440 760 440 {lab=out_p}
C {devices/lab_pin.sym} 760 440 2 0 {name=l40 sig_type=std_logic lab=out_p}
N 520 780 680 780 {lab=out_n}
N 680 780 760 780 {lab=out_n}
C {devices/lab_pin.sym} 760 780 2 0 {name=l41 sig_type=std_logic lab=out_n}
T {bit 2} 60 840 0 0 0.4 0.4 {}
T {4 x 8.8 x 8.8 um per side, 4 x 45 um switch (180 um)} 160 845 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 1110 0 0 {name=p42 lab=bank2}
N -40 1110 60 1110 {lab=bank2}
N 60 1110 60 1030 {lab=bank2}
N 60 1030 80 1030 {lab=bank2}
N 60 1110 60 1190 {lab=bank2}
N 60 1190 80 1190 {lab=bank2}
C {sky130_fd_pr/pfet_01v8.sym} 100 1030 0 0 {name=Mpinv2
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
C {devices/lab_pin.sym} 120 1000 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1030 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1190 0 0 {name=Mninv2
W=0.5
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
C {devices/lab_pin.sym} 120 1190 2 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1220 2 0 {name=l46 sig_type=std_logic lab=vss}
N 120 1060 120 1110 {lab=bias2}
N 120 1110 120 1160 {lab=bias2}
N 120 1110 250 1110 {lab=bias2}
C {devices/lab_wire.sym} 250 1110 0 0 {name=l47 sig_type=std_logic lab=bias2}
N 250 1110 250 1060 {lab=bias2}
N 250 1060 300 1060 {lab=bias2}
N 250 1110 250 1220 {lab=bias2}
N 250 1220 300 1220 {lab=bias2}
C {sky130_fd_pr/res_high_po.sym} 300 1030 0 0 {name=Ra2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1190 0 0 {name=Rb2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l49 sig_type=std_logic lab=vss}
N 300 1000 300 985 {lab=a2}
N 300 985 450 985 {lab=a2}
N 450 985 450 1055 {lab=a2}
N 300 1160 300 1140 {lab=b2}
N 300 1140 450 1140 {lab=b2}
N 450 1140 450 1165 {lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1000 2 0 {name=Cp2_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1110 0 0 {name=Msw2_0
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1220 0 0 {name=Cn2_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1110 2 0 {name=l50 sig_type=std_logic lab=vss}
N 520 970 520 940 {lab=out_p}
N 520 1030 520 1055 {lab=a2}
N 520 1055 520 1080 {lab=a2}
N 520 1140 520 1165 {lab=b2}
N 520 1165 520 1190 {lab=b2}
N 520 1250 520 1280 {lab=out_n}
N 480 1110 480 1125 {lab=bank2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1000 2 0 {name=Cp2_1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 1110 0 0 {name=Msw2_1
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1220 0 0 {name=Cn2_1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1110 2 0 {name=l51 sig_type=std_logic lab=vss}
N 680 970 680 940 {lab=out_p}
N 680 1030 680 1055 {lab=a2}
N 680 1055 680 1080 {lab=a2}
N 680 1140 680 1165 {lab=b2}
N 680 1165 680 1190 {lab=b2}
N 680 1250 680 1280 {lab=out_n}
N 640 1110 640 1125 {lab=bank2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 2 0 {name=Cp2_2 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 1110 0 0 {name=Msw2_2
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1220 0 0 {name=Cn2_2 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1110 2 0 {name=l52 sig_type=std_logic lab=vss}
N 840 970 840 940 {lab=out_p}
N 840 1030 840 1055 {lab=a2}
N 840 1055 840 1080 {lab=a2}
N 840 1140 840 1165 {lab=b2}
N 840 1165 840 1190 {lab=b2}
N 840 1250 840 1280 {lab=out_n}
N 800 1110 800 1125 {lab=bank2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 2 0 {name=Cp2_3 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1110 0 0 {name=Msw2_3
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1220 0 0 {name=Cn2_3 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1110 2 0 {name=l53 sig_type=std_logic lab=vss}
N 1000 970 1000 940 {lab=out_p}
N 1000 1030 1000 1055 {lab=a2}
N 1000 1055 1000 1080 {lab=a2}
N 1000 1140 1000 1165 {lab=b2}
N 1000 1165 1000 1190 {lab=b2}
N 1000 1250 1000 1280 {lab=out_n}
N 960 1110 960 1125 {lab=bank2}
N 450 1055 520 1055 {lab=a2}
N 520 1055 680 1055 {lab=a2}
N 680 1055 840 1055 {lab=a2}
N 840 1055 1000 1055 {lab=a2}
C {devices/lab_wire.sym} 450 1055 0 0 {name=l54 sig_type=std_logic lab=a2}
N 450 1165 520 1165 {lab=b2}
N 520 1165 680 1165 {lab=b2}
N 680 1165 840 1165 {lab=b2}
N 840 1165 1000 1165 {lab=b2}
C {devices/lab_wire.sym} 450 1165 0 0 {name=l55 sig_type=std_logic lab=b2}
N 480 1125 640 1125 {lab=bank2}
N 640 1125 800 1125 {lab=bank2}
N 800 1125 960 1125 {lab=bank2}
C {devices/lab_pin.sym} 480 1125 0 0 {name=l56 sig_type=std_logic lab=bank2}
N 520 940 680 940 {lab=out_p}
N 680 940 840 940 {lab=out_p}
N 840 940 1000 940 {lab=out_p}
N 1000 940 1080 940 {lab=out_p}
C {devices/lab_pin.sym} 1080 940 2 0 {name=l57 sig_type=std_logic lab=out_p}
N 520 1280 680 1280 {lab=out_n}
N 680 1280 840 1280 {lab=out_n}
N 840 1280 1000 1280 {lab=out_n}
N 1000 1280 1080 1280 {lab=out_n}
C {devices/lab_pin.sym} 1080 1280 2 0 {name=l58 sig_type=std_logic lab=out_n}
T {bit 3} 60 1340 0 0 0.4 0.4 {}
T {8 x 8.8 x 8.8 um per side, 8 x 45 um switch (360 um)} 160 1345 0 0 0.3 0.3 {}
C {devices/ipin.sym} -40 1610 0 0 {name=p59 lab=bank3}
N -40 1610 60 1610 {lab=bank3}
N 60 1610 60 1530 {lab=bank3}
N 60 1530 80 1530 {lab=bank3}
N 60 1610 60 1690 {lab=bank3}
N 60 1690 80 1690 {lab=bank3}
C {sky130_fd_pr/pfet_01v8.sym} 100 1530 0 0 {name=Mpinv3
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
C {devices/lab_pin.sym} 120 1500 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1530 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1690 0 0 {name=Mninv3
W=0.5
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
C {devices/lab_pin.sym} 120 1690 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1720 2 0 {name=l63 sig_type=std_logic lab=vss}
N 120 1560 120 1610 {lab=bias3}
N 120 1610 120 1660 {lab=bias3}
N 120 1610 250 1610 {lab=bias3}
C {devices/lab_wire.sym} 250 1610 0 0 {name=l64 sig_type=std_logic lab=bias3}
N 250 1610 250 1560 {lab=bias3}
N 250 1560 300 1560 {lab=bias3}
N 250 1610 250 1720 {lab=bias3}
N 250 1720 300 1720 {lab=bias3}
C {sky130_fd_pr/res_high_po.sym} 300 1530 0 0 {name=Ra3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1690 0 0 {name=Rb3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 1690 0 0 {name=l66 sig_type=std_logic lab=vss}
N 300 1500 300 1485 {lab=a3}
N 300 1485 450 1485 {lab=a3}
N 450 1485 450 1555 {lab=a3}
N 300 1660 300 1640 {lab=b3}
N 300 1640 450 1640 {lab=b3}
N 450 1640 450 1665 {lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1500 2 0 {name=Cp3_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1610 0 0 {name=Msw3_0
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1720 0 0 {name=Cn3_0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1610 2 0 {name=l67 sig_type=std_logic lab=vss}
N 520 1470 520 1440 {lab=out_p}
N 520 1530 520 1555 {lab=a3}
N 520 1555 520 1580 {lab=a3}
N 520 1640 520 1665 {lab=b3}
N 520 1665 520 1690 {lab=b3}
N 520 1750 520 1780 {lab=out_n}
N 480 1610 480 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1500 2 0 {name=Cp3_1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 1610 0 0 {name=Msw3_1
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1720 0 0 {name=Cn3_1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1610 2 0 {name=l68 sig_type=std_logic lab=vss}
N 680 1470 680 1440 {lab=out_p}
N 680 1530 680 1555 {lab=a3}
N 680 1555 680 1580 {lab=a3}
N 680 1640 680 1665 {lab=b3}
N 680 1665 680 1690 {lab=b3}
N 680 1750 680 1780 {lab=out_n}
N 640 1610 640 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1500 2 0 {name=Cp3_2 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 1610 0 0 {name=Msw3_2
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1720 0 0 {name=Cn3_2 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1610 2 0 {name=l69 sig_type=std_logic lab=vss}
N 840 1470 840 1440 {lab=out_p}
N 840 1530 840 1555 {lab=a3}
N 840 1555 840 1580 {lab=a3}
N 840 1640 840 1665 {lab=b3}
N 840 1665 840 1690 {lab=b3}
N 840 1750 840 1780 {lab=out_n}
N 800 1610 800 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 2 0 {name=Cp3_3 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1610 0 0 {name=Msw3_3
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1720 0 0 {name=Cn3_3 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1610 2 0 {name=l70 sig_type=std_logic lab=vss}
N 1000 1470 1000 1440 {lab=out_p}
N 1000 1530 1000 1555 {lab=a3}
N 1000 1555 1000 1580 {lab=a3}
N 1000 1640 1000 1665 {lab=b3}
N 1000 1665 1000 1690 {lab=b3}
N 1000 1750 1000 1780 {lab=out_n}
N 960 1610 960 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1500 2 0 {name=Cp3_4 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1610 0 0 {name=Msw3_4
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1720 0 0 {name=Cn3_4 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1610 2 0 {name=l71 sig_type=std_logic lab=vss}
N 1160 1470 1160 1440 {lab=out_p}
N 1160 1530 1160 1555 {lab=a3}
N 1160 1555 1160 1580 {lab=a3}
N 1160 1640 1160 1665 {lab=b3}
N 1160 1665 1160 1690 {lab=b3}
N 1160 1750 1160 1780 {lab=out_n}
N 1120 1610 1120 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1500 2 0 {name=Cp3_5 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1610 0 0 {name=Msw3_5
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1720 0 0 {name=Cn3_5 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1610 2 0 {name=l72 sig_type=std_logic lab=vss}
N 1320 1470 1320 1440 {lab=out_p}
N 1320 1530 1320 1555 {lab=a3}
N 1320 1555 1320 1580 {lab=a3}
N 1320 1640 1320 1665 {lab=b3}
N 1320 1665 1320 1690 {lab=b3}
N 1320 1750 1320 1780 {lab=out_n}
N 1280 1610 1280 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1500 2 0 {name=Cp3_6 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1610 0 0 {name=Msw3_6
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1720 0 0 {name=Cn3_6 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1610 2 0 {name=l73 sig_type=std_logic lab=vss}
N 1480 1470 1480 1440 {lab=out_p}
N 1480 1530 1480 1555 {lab=a3}
N 1480 1555 1480 1580 {lab=a3}
N 1480 1640 1480 1665 {lab=b3}
N 1480 1665 1480 1690 {lab=b3}
N 1480 1750 1480 1780 {lab=out_n}
N 1440 1610 1440 1625 {lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1500 2 0 {name=Cp3_7 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 1610 0 0 {name=Msw3_7
W=45
L=0.15
nf=9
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1720 0 0 {name=Cn3_7 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1610 2 0 {name=l74 sig_type=std_logic lab=vss}
N 1640 1470 1640 1440 {lab=out_p}
N 1640 1530 1640 1555 {lab=a3}
N 1640 1555 1640 1580 {lab=a3}
N 1640 1640 1640 1665 {lab=b3}
N 1640 1665 1640 1690 {lab=b3}
N 1640 1750 1640 1780 {lab=out_n}
N 1600 1610 1600 1625 {lab=bank3}
N 450 1555 520 1555 {lab=a3}
N 520 1555 680 1555 {lab=a3}
N 680 1555 840 1555 {lab=a3}
N 840 1555 1000 1555 {lab=a3}
N 1000 1555 1160 1555 {lab=a3}
N 1160 1555 1320 1555 {lab=a3}
N 1320 1555 1480 1555 {lab=a3}
N 1480 1555 1640 1555 {lab=a3}
C {devices/lab_wire.sym} 450 1555 0 0 {name=l75 sig_type=std_logic lab=a3}
N 450 1665 520 1665 {lab=b3}
N 520 1665 680 1665 {lab=b3}
N 680 1665 840 1665 {lab=b3}
N 840 1665 1000 1665 {lab=b3}
N 1000 1665 1160 1665 {lab=b3}
N 1160 1665 1320 1665 {lab=b3}
N 1320 1665 1480 1665 {lab=b3}
N 1480 1665 1640 1665 {lab=b3}
C {devices/lab_wire.sym} 450 1665 0 0 {name=l76 sig_type=std_logic lab=b3}
N 480 1625 640 1625 {lab=bank3}
N 640 1625 800 1625 {lab=bank3}
N 800 1625 960 1625 {lab=bank3}
N 960 1625 1120 1625 {lab=bank3}
N 1120 1625 1280 1625 {lab=bank3}
N 1280 1625 1440 1625 {lab=bank3}
N 1440 1625 1600 1625 {lab=bank3}
C {devices/lab_pin.sym} 480 1625 0 0 {name=l77 sig_type=std_logic lab=bank3}
N 520 1440 680 1440 {lab=out_p}
N 680 1440 840 1440 {lab=out_p}
N 840 1440 1000 1440 {lab=out_p}
N 1000 1440 1160 1440 {lab=out_p}
N 1160 1440 1320 1440 {lab=out_p}
N 1320 1440 1480 1440 {lab=out_p}
N 1480 1440 1640 1440 {lab=out_p}
N 1640 1440 1720 1440 {lab=out_p}
C {devices/lab_pin.sym} 1720 1440 2 0 {name=l78 sig_type=std_logic lab=out_p}
N 520 1780 680 1780 {lab=out_n}
N 680 1780 840 1780 {lab=out_n}
N 840 1780 1000 1780 {lab=out_n}
N 1000 1780 1160 1780 {lab=out_n}
N 1160 1780 1320 1780 {lab=out_n}
N 1320 1780 1480 1780 {lab=out_n}
N 1480 1780 1640 1780 {lab=out_n}
N 1640 1780 1720 1780 {lab=out_n}
C {devices/lab_pin.sym} 1720 1780 2 0 {name=l79 sig_type=std_logic lab=out_n}
T {inverters 1 um / 0.5 um: they only hold a and b} 60 295 0 0 0.3 0.3 {}
T {res_high_po 0.35 x 50 um, about 50 kohm: bank Q at code 0 stays near 600} 60 325 0 0 0.3 0.3 {}
T {8.8 um unit MIM: 71 fF differential step at tt with the schematic's off-capacitance, less once extracted} 520 1830 0 0 0.3 0.3 {}
T {every bit repeats the same unit MIM and switch, so the edge terms scale with the weight too} 520 1860 0 0 0.3 0.3 {}
T {45 um unit switch, nf 9: 360 um in bit 3 gives Q about 29 at ss_hot (Ron*W 1.15 kohm um there)} 520 1890 0 0 0.3 0.3 {}
T {odd nf gives a and b the same junction area} 520 1920 0 0 0.3 0.3 {}
T {met3 plates (c1) face out_p/out_n to keep plate parasitics off a and b} 520 1950 0 0 0.3 0.3 {}
