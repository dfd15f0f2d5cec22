v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=out_p}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=out_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=bank0}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=bank1}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=bank2}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=bank3}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
T {code-0 capacitance, trimmed at integration} -420 -120 0 0 0.3 0.3 {}
T {two 20 x 12.8 um halves, 1.04 pF at tt, plates alternated for symmetry} -420 -95 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 0 0 0 {name=Cfix_a model=cap_mim_m3_1 W=20.0 L=12.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l1 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -380 30 0 1 {name=l2 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 0 0 0 {name=Cfix_b model=cap_mim_m3_1 W=20.0 L=12.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -30 0 1 {name=l3 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -240 30 0 1 {name=l4 sig_type=std_logic lab=out_p}
T {estimated wire load, removed when drawn} -420 120 0 0 0.3 0.3 {}
C {devices/capa.sym} -380 220 0 0 {name=Cwire_out_p value=15f}
C {devices/lab_pin.sym} -380 190 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -380 250 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} -280 220 0 0 {name=Cwire_out_n value=15f}
C {devices/lab_pin.sym} -280 190 0 1 {name=l7 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -280 250 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/capa.sym} -180 220 0 0 {name=Cwire_a3 value=5f}
C {devices/lab_pin.sym} -180 190 0 1 {name=l9 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} -180 250 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} -80 220 0 0 {name=Cwire_b3 value=5f}
C {devices/lab_pin.sym} -80 190 0 1 {name=l11 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} -80 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bit 0} 60 -120 0 0 0.4 0.4 {}
T {1 x 8.75 x 8.75 um per side, 1 x 45 um switch (45 um)} 160 -115 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 120 60 0 1 {name=l13 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 30 0 0 {name=l15 sig_type=std_logic lab=bank0}
C {devices/lab_pin.sym} 120 30 0 1 {name=l16 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 120 160 0 1 {name=l17 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 120 220 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 190 0 0 {name=l19 sig_type=std_logic lab=bank0}
C {devices/lab_pin.sym} 120 190 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 30 0 0 {name=Ra0
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 0 0 1 {name=l21 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 300 60 0 1 {name=l22 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 280 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 190 0 0 {name=Rb0
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 160 0 1 {name=l24 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 300 220 0 1 {name=l25 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 280 190 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 2 0 {name=Cp0_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l28 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 520 80 0 1 {name=l29 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 520 140 0 1 {name=l30 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 480 110 0 0 {name=l31 sig_type=std_logic lab=bank0}
C {devices/lab_pin.sym} 520 110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 220 0 0 {name=Cn0_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 1 {name=l33 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 520 250 0 1 {name=l34 sig_type=std_logic lab=out_n}
T {bit 1} 60 380 0 0 0.4 0.4 {}
T {2 x 8.75 x 8.75 um per side, 2 x 45 um switch (90 um)} 160 385 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 120 560 0 1 {name=l35 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 120 500 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 530 0 0 {name=l37 sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 120 530 0 1 {name=l38 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 120 660 0 1 {name=l39 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 120 720 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 690 0 0 {name=l41 sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 120 690 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 530 0 0 {name=Ra1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 500 0 1 {name=l43 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 300 560 0 1 {name=l44 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 280 530 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 690 0 0 {name=Rb1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 660 0 1 {name=l46 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 300 720 0 1 {name=l47 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 280 690 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 500 2 0 {name=Cp1_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 1 {name=l49 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 520 470 0 1 {name=l50 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 520 580 0 1 {name=l51 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 520 640 0 1 {name=l52 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 480 610 0 0 {name=l53 sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 520 610 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=Cn1_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 690 0 1 {name=l55 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 520 750 0 1 {name=l56 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 500 2 0 {name=Cp1_1 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 530 0 1 {name=l57 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 470 0 1 {name=l58 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 680 580 0 1 {name=l59 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 680 640 0 1 {name=l60 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 640 610 0 0 {name=l61 sig_type=std_logic lab=bank1}
C {devices/lab_pin.sym} 680 610 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 720 0 0 {name=Cn1_1 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 690 0 1 {name=l63 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 680 750 0 1 {name=l64 sig_type=std_logic lab=out_n}
T {bit 2} 60 880 0 0 0.4 0.4 {}
T {4 x 8.75 x 8.75 um per side, 4 x 45 um switch (180 um)} 160 885 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 120 1060 0 1 {name=l65 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1030 0 0 {name=l67 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l68 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 120 1160 0 1 {name=l69 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1190 0 0 {name=l71 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1030 0 0 {name=Ra2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1000 0 1 {name=l73 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 300 1060 0 1 {name=l74 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1190 0 0 {name=Rb2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1160 0 1 {name=l76 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l77 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 280 1190 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1000 2 0 {name=Cp2_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l79 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 970 0 1 {name=l80 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 520 1080 0 1 {name=l81 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 520 1140 0 1 {name=l82 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 480 1110 0 0 {name=l83 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1220 0 0 {name=Cn2_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1190 0 1 {name=l85 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l86 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1000 2 0 {name=Cp2_1 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l87 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 680 970 0 1 {name=l88 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 680 1080 0 1 {name=l89 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 680 1140 0 1 {name=l90 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 640 1110 0 0 {name=l91 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 680 1110 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1220 0 0 {name=Cn2_1 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1190 0 1 {name=l93 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 1250 0 1 {name=l94 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 2 0 {name=Cp2_2 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l95 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 840 970 0 1 {name=l96 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 840 1080 0 1 {name=l97 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 840 1140 0 1 {name=l98 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l99 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1220 0 0 {name=Cn2_2 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l101 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 840 1250 0 1 {name=l102 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 2 0 {name=Cp2_3 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l103 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l104 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 1000 1080 0 1 {name=l105 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1000 1140 0 1 {name=l106 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 960 1110 0 0 {name=l107 sig_type=std_logic lab=bank2}
C {devices/lab_pin.sym} 1000 1110 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1220 0 0 {name=Cn2_3 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1190 0 1 {name=l109 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 1250 0 1 {name=l110 sig_type=std_logic lab=out_n}
T {bit 3} 60 1380 0 0 0.4 0.4 {}
T {8 x 8.75 x 8.75 um per side, 8 x 45 um switch (360 um)} 160 1385 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 120 1560 0 1 {name=l111 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1530 0 0 {name=l113 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l114 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 120 1660 0 1 {name=l115 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1690 0 0 {name=l117 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1530 0 0 {name=Ra3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1500 0 1 {name=l119 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 300 1560 0 1 {name=l120 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1690 0 0 {name=Rb3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1660 0 1 {name=l122 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 300 1720 0 1 {name=l123 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 280 1690 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1500 2 0 {name=Cp3_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l125 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l126 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 520 1580 0 1 {name=l127 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 520 1640 0 1 {name=l128 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 480 1610 0 0 {name=l129 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 520 1610 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1720 0 0 {name=Cn3_0 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1690 0 1 {name=l131 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 520 1750 0 1 {name=l132 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1500 2 0 {name=Cp3_1 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1530 0 1 {name=l133 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 680 1470 0 1 {name=l134 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 680 1580 0 1 {name=l135 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 680 1640 0 1 {name=l136 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 640 1610 0 0 {name=l137 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 680 1610 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 1720 0 0 {name=Cn3_1 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 1690 0 1 {name=l139 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 680 1750 0 1 {name=l140 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1500 2 0 {name=Cp3_2 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l141 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 840 1470 0 1 {name=l142 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 840 1580 0 1 {name=l143 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 840 1640 0 1 {name=l144 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 800 1610 0 0 {name=l145 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 840 1610 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1720 0 0 {name=Cn3_2 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1690 0 1 {name=l147 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 840 1750 0 1 {name=l148 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 2 0 {name=Cp3_3 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l149 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l150 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 1000 1580 0 1 {name=l151 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1000 1640 0 1 {name=l152 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 960 1610 0 0 {name=l153 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 1000 1610 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1720 0 0 {name=Cn3_3 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1690 0 1 {name=l155 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1000 1750 0 1 {name=l156 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1500 2 0 {name=Cp3_4 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1530 0 1 {name=l157 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l158 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 1160 1580 0 1 {name=l159 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1160 1640 0 1 {name=l160 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1120 1610 0 0 {name=l161 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 1160 1610 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1720 0 0 {name=Cn3_4 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1690 0 1 {name=l163 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1160 1750 0 1 {name=l164 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1500 2 0 {name=Cp3_5 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l165 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l166 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 1320 1580 0 1 {name=l167 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1320 1640 0 1 {name=l168 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1280 1610 0 0 {name=l169 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 1320 1610 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1720 0 0 {name=Cn3_5 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1690 0 1 {name=l171 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1320 1750 0 1 {name=l172 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1500 2 0 {name=Cp3_6 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1530 0 1 {name=l173 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1480 1470 0 1 {name=l174 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 1480 1580 0 1 {name=l175 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1480 1640 0 1 {name=l176 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1440 1610 0 0 {name=l177 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 1480 1610 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1720 0 0 {name=Cn3_6 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1690 0 1 {name=l179 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1480 1750 0 1 {name=l180 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1500 2 0 {name=Cp3_7 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1530 0 1 {name=l181 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1640 1470 0 1 {name=l182 sig_type=std_logic lab=out_p}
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
C {devices/lab_pin.sym} 1640 1580 0 1 {name=l183 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1640 1640 0 1 {name=l184 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1600 1610 0 0 {name=l185 sig_type=std_logic lab=bank3}
C {devices/lab_pin.sym} 1640 1610 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1720 0 0 {name=Cn3_7 model=cap_mim_m3_1 W=8.75 L=8.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 1690 0 1 {name=l187 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1640 1750 0 1 {name=l188 sig_type=std_logic lab=out_n}
T {8.75 um unit MIM: 69 fF differential step at tt, switch off-capacitance included} 520 1810 0 0 0.3 0.3 {}
T {every bit repeats the same unit MIM and switch, so the edge terms scale with the weight too} 520 1840 0 0 0.3 0.3 {}
T {45 um unit switch, nf 9: 360 um in bit 3 gives Q about 29 at ss_hot (Ron*W 1.15 kohm um there)} 520 1870 0 0 0.3 0.3 {}
T {odd nf gives a and b the same junction area} 520 1900 0 0 0.3 0.3 {}
T {inverters 1 um / 0.5 um: they only hold a and b} 60 295 0 0 0.3 0.3 {}
T {res_high_po 0.35 x 50 um, about 50 kohm: bank Q at code 0 stays near 600} 60 325 0 0 0.3 0.3 {}
T {met3 plates (c1) face out_p/out_n to keep plate parasitics off a and b} 520 1930 0 0 0.3 0.3 {}
T {MOS share of the code-0 capacitance} -420 -680 0 0 0.3 0.3 {}
T {190 x 0.5 um per side, 0.8 pF each in inversion: it does not follow the MIM corner, so the band edges spread less} -420 -655 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -560 0 0 {name=Mcap_p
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
C {devices/lab_pin.sym} -380 -560 0 0 {name=lmMcap_pg sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -340 -590 0 1 {name=lmMcap_pd sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 -530 0 1 {name=lmMcap_ps sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 -560 0 1 {name=lmMcap_pb sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -560 0 0 {name=Mcap_n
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
C {devices/lab_pin.sym} -220 -560 0 0 {name=lmMcap_ng sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -180 -590 0 1 {name=lmMcap_nd sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -530 0 1 {name=lmMcap_ns sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -560 0 1 {name=lmMcap_nb sig_type=std_logic lab=vss}
