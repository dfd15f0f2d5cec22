v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -760 -300 -220 -300 {lab=out_p}
N -220 -300 600 -300 {lab=out_p}
N 600 -300 1500 -300 {lab=out_p}
N 1500 -300 2400 -300 {lab=out_p}
N 2400 -300 3300 -300 {lab=out_p}
N -760 300 -220 300 {lab=out_n}
N -220 300 600 300 {lab=out_n}
N 600 300 1500 300 {lab=out_n}
N 1500 300 2400 300 {lab=out_n}
N 2400 300 3300 300 {lab=out_n}
N -560 -30 -560 -80 {lab=out_p,out_n}
N -560 30 -560 80 {lab=out_n,out_p}
N -220 -300 -220 -130 {lab=out_p}
N -180 -160 -180 -130 {lab=vss}
N -180 -130 -180 -100 {lab=vss}
N -220 130 -220 300 {lab=out_n}
N -180 100 -180 130 {lab=vss}
N -180 130 -180 160 {lab=vss}
N 600 -300 600 -190 {lab=out_p}
N 600 -130 600 -90 {lab=a0}
N 600 -90 600 -30 {lab=a0}
N 600 30 600 90 {lab=b0}
N 600 90 600 130 {lab=b0}
N 600 190 600 300 {lab=out_n}
N 550 -90 600 -90 {lab=a0}
N 550 90 600 90 {lab=b0}
N 490 -90 460 -90 {lab=bias0}
N 460 -145 460 -90 {lab=bias0}
N 460 -90 460 90 {lab=bias0}
N 460 90 490 90 {lab=bias0}
N 380 -160 380 -145 {lab=bias0}
N 380 -145 380 -130 {lab=bias0}
N 380 -145 460 -145 {lab=bias0}
N 380 -220 380 -190 {lab=vdd}
N 380 -100 380 -70 {lab=vss}
N 340 -190 320 -190 {lab=bank0}
N 320 -190 320 -100 {lab=bank0}
N 340 -100 320 -100 {lab=bank0}
N 320 -100 320 0 {lab=bank0}
N 240 0 320 0 {lab=bank0}
N 320 0 560 0 {lab=bank0}
N 1500 -300 1500 -190 {lab=out_p}
N 1500 -130 1500 -90 {lab=a1}
N 1500 -90 1500 -30 {lab=a1}
N 1500 30 1500 90 {lab=b1}
N 1500 90 1500 130 {lab=b1}
N 1500 190 1500 300 {lab=out_n}
N 1450 -90 1500 -90 {lab=a1}
N 1450 90 1500 90 {lab=b1}
N 1390 -90 1360 -90 {lab=bias1}
N 1360 -145 1360 -90 {lab=bias1}
N 1360 -90 1360 90 {lab=bias1}
N 1360 90 1390 90 {lab=bias1}
N 1280 -160 1280 -145 {lab=bias1}
N 1280 -145 1280 -130 {lab=bias1}
N 1280 -145 1360 -145 {lab=bias1}
N 1280 -220 1280 -190 {lab=vdd}
N 1280 -100 1280 -70 {lab=vss}
N 1240 -190 1220 -190 {lab=bank1}
N 1220 -190 1220 -100 {lab=bank1}
N 1240 -100 1220 -100 {lab=bank1}
N 1220 -100 1220 0 {lab=bank1}
N 1140 0 1220 0 {lab=bank1}
N 1220 0 1460 0 {lab=bank1}
N 2400 -300 2400 -190 {lab=out_p}
N 2400 -130 2400 -90 {lab=a2}
N 2400 -90 2400 -30 {lab=a2}
N 2400 30 2400 90 {lab=b2}
N 2400 90 2400 130 {lab=b2}
N 2400 190 2400 300 {lab=out_n}
N 2350 -90 2400 -90 {lab=a2}
N 2350 90 2400 90 {lab=b2}
N 2290 -90 2260 -90 {lab=bias2}
N 2260 -145 2260 -90 {lab=bias2}
N 2260 -90 2260 90 {lab=bias2}
N 2260 90 2290 90 {lab=bias2}
N 2180 -160 2180 -145 {lab=bias2}
N 2180 -145 2180 -130 {lab=bias2}
N 2180 -145 2260 -145 {lab=bias2}
N 2180 -220 2180 -190 {lab=vdd}
N 2180 -100 2180 -70 {lab=vss}
N 2140 -190 2120 -190 {lab=bank2}
N 2120 -190 2120 -100 {lab=bank2}
N 2140 -100 2120 -100 {lab=bank2}
N 2120 -100 2120 0 {lab=bank2}
N 2040 0 2120 0 {lab=bank2}
N 2120 0 2360 0 {lab=bank2}
N 3300 -300 3300 -190 {lab=out_p}
N 3300 -130 3300 -90 {lab=a3}
N 3300 -90 3300 -30 {lab=a3}
N 3300 30 3300 90 {lab=b3}
N 3300 90 3300 130 {lab=b3}
N 3300 190 3300 300 {lab=out_n}
N 3250 -90 3300 -90 {lab=a3}
N 3250 90 3300 90 {lab=b3}
N 3190 -90 3160 -90 {lab=bias3}
N 3160 -145 3160 -90 {lab=bias3}
N 3160 -90 3160 90 {lab=bias3}
N 3160 90 3190 90 {lab=bias3}
N 3080 -160 3080 -145 {lab=bias3}
N 3080 -145 3080 -130 {lab=bias3}
N 3080 -145 3160 -145 {lab=bias3}
N 3080 -220 3080 -190 {lab=vdd}
N 3080 -100 3080 -70 {lab=vss}
N 3040 -190 3020 -190 {lab=bank3}
N 3020 -190 3020 -100 {lab=bank3}
N 3040 -100 3020 -100 {lab=bank3}
N 3020 -100 3020 0 {lab=bank3}
N 2940 0 3020 0 {lab=bank3}
N 3020 0 3260 0 {lab=bank3}
C {devices/iopin.sym} -760 -300 0 1 {name=p1 lab=out_p}
C {devices/iopin.sym} -760 300 0 1 {name=p2 lab=out_n}
C {devices/iopin.sym} -760 -460 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -760 -420 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 0 0 0 {name=Cfix[1:0] model=cap_mim_m3_1 W=11 L=10.13 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -80 1 0 {name=l35 sig_type=std_logic lab=out_p,out_n}
C {devices/lab_pin.sym} -560 80 3 0 {name=l36 sig_type=std_logic lab=out_n,out_p}
C {sky130_fd_pr/nfet_01v8.sym} -200 -130 0 0 {name=Mcap_p
W=103.635
L=0.5
nf=21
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
C {devices/lab_pin.sym} -180 -100 2 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 130 0 0 {name=Mcap_n
W=103.635
L=0.5
nf=21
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
C {devices/lab_pin.sym} -180 160 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 240 0 0 0 {name=p5 lab=bank0}
C {sky130_fd_pr/pfet_01v8.sym} 360 -190 0 0 {name=Mpinv0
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
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=Mninv0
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
C {devices/lab_pin.sym} 380 -220 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -70 3 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 460 -145 0 0 {name=l5 sig_type=std_logic lab=bias0}
C {sky130_fd_pr/res_high_po.sym} 520 -90 1 1 {name=Ra0
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -70 3 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 90 1 0 {name=Rb0
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 70 1 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -160 2 0 {name=Cp0 model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 600 -90 0 0 {name=l8 sig_type=std_logic lab=a0}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=Msw0
W=25.1
L=0.15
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
C {devices/lab_pin.sym} 600 0 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 600 90 0 0 {name=l10 sig_type=std_logic lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=Cn0 model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/ipin.sym} 1140 0 0 0 {name=p6 lab=bank1}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -190 0 0 {name=Mpinv1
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=Mninv1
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
C {devices/lab_pin.sym} 1280 -220 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -70 3 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1360 -145 0 0 {name=l13 sig_type=std_logic lab=bias1}
C {sky130_fd_pr/res_high_po.sym} 1420 -90 1 1 {name=Ra1
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -70 3 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 90 1 0 {name=Rb1
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 70 1 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -160 2 0 {name=Cp1[1:0] model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1500 -90 0 0 {name=l16 sig_type=std_logic lab=a1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=Msw1[1:0]
W=25.1
L=0.15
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
C {devices/lab_pin.sym} 1500 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1500 90 0 0 {name=l18 sig_type=std_logic lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 160 0 0 {name=Cn1[1:0] model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/ipin.sym} 2040 0 0 0 {name=p7 lab=bank2}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -190 0 0 {name=Mpinv2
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 -100 0 0 {name=Mninv2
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
C {devices/lab_pin.sym} 2180 -220 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -70 3 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2260 -145 0 0 {name=l21 sig_type=std_logic lab=bias2}
C {sky130_fd_pr/res_high_po.sym} 2320 -90 1 1 {name=Ra2
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2320 -70 3 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 90 1 0 {name=Rb2
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2320 70 1 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -160 2 0 {name=Cp2[3:0] model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 2400 -90 0 0 {name=l24 sig_type=std_logic lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=Msw2[3:0]
W=25.1
L=0.15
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
C {devices/lab_pin.sym} 2400 0 2 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2400 90 0 0 {name=l26 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 160 0 0 {name=Cn2[3:0] model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/ipin.sym} 2940 0 0 0 {name=p8 lab=bank3}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -190 0 0 {name=Mpinv3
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 -100 0 0 {name=Mninv3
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
C {devices/lab_pin.sym} 3080 -220 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -70 3 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3160 -145 0 0 {name=l29 sig_type=std_logic lab=bias3}
C {sky130_fd_pr/res_high_po.sym} 3220 -90 1 1 {name=Ra3
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3220 -70 3 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3220 90 1 0 {name=Rb3
W=0.35
L=91.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3220 70 1 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -160 2 0 {name=Cp3[7:0] model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 3300 -90 0 0 {name=l32 sig_type=std_logic lab=a3}
C {sky130_fd_pr/nfet_01v8.sym} 3280 0 0 0 {name=Msw3[7:0]
W=25.1
L=0.15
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
C {devices/lab_pin.sym} 3300 0 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3300 90 0 0 {name=l34 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 160 0 0 {name=Cn3[7:0] model=cap_mim_m3_1 W=6.48 L=6.48 MF=1 spiceprefix=X}
T {code-0 capacitance} -760 340 0 0 0.3 0.3 {}
T {Cfix[1:0], 11 x 10.13 um each: 6/11 of the main bank's code-0
capacitance with each bank's own wiring, extracted, at tt. Near
square, so the MIM's edge term moves it least over the corners.
Cfix[1] has its top plate on out_p and Cfix[0] on out_n. L alone
sets the replica's code-0 capacitance.} -760 380 0 0 0.2 0.2 {}
T {Mcap_p and Mcap_n, 103.635 um (21 x 4.935 um), L 0.5 um:
6/11 of the main bank's 190 um in 21 fingers against its 38,
so the finger edges scale with the gate area} -260 380 0 0 0.2 0.2 {}
T {bit 0, one unit} 240 -480 0 0 0.4 0.4 {}
T {Mpinv0 1 um and Mninv0 0.5 um, L 0.15 um:
as in the main bank, they only hold a0 and b0} 240 -410 0 0 0.2 0.2 {}
T {Ra0 and Rb0, 0.35 x 91.6 um: 11/6 of the main bank's 50 um
resistor would be 92.47 um with its head. The longer bar puts
more of its own capacitance on a0 and b0, which lowers the loss
it brings to the tank, so it is 1% shorter to keep the bank's
conductance at code 0 at 6/11.} 240 340 0 0 0.2 0.2 {}
T {Cp0 and Cn0, 6.48 x 6.48 um unit MIM:
the kit's model is 2 fF/um2 over (W + 0.15)
by (L + 0.15), so 6/11 of the 8.8 um unit is
6.46 um, not the 6.50 um of 6/11 of its area.
6.48 um makes up for the plate wiring, which
does not shrink with the plate (swing at tt,
extracted). The metal3 plate (c1) faces the
tank node, as in the main bank.} 770 -285 0 0 0.2 0.2 {}
T {Msw0, 25.1 um (5 x 5.02 um), L 0.15 um:
2% over 6/11 of the main unit switch, since the
extracted unit has more capacitance in series
with Ron than 6/11 of the main unit's. 5.02 um
fingers stay in the main switch's model bin
(5 um and up), so Ron tracks it over the corners.
Odd nf gives a0 and b0 the same junction area.} 770 -20 0 0 0.2 0.2 {}
T {bit 1, two units} 1140 -480 0 0 0.4 0.4 {}
T {inverter and resistors as in bit 0} 1140 -410 0 0 0.2 0.2 {}
T {each unit repeats bit 0's MIMs and switch,
so the edge terms scale with the weight too} 1670 -260 0 0 0.2 0.2 {}
T {2 x 25.1 um} 1670 -20 0 0 0.2 0.2 {}
T {bit 2, four units} 2040 -480 0 0 0.4 0.4 {}
T {inverter and resistors as in bit 0} 2040 -410 0 0 0.2 0.2 {}
T {each unit repeats bit 0's MIMs and switch} 2570 -260 0 0 0.2 0.2 {}
T {4 x 25.1 um} 2570 -20 0 0 0.2 0.2 {}
T {bit 3, eight units} 2940 -480 0 0 0.4 0.4 {}
T {inverter and resistors as in bit 0} 2940 -410 0 0 0.2 0.2 {}
T {each unit repeats bit 0's MIMs and switch} 3470 -260 0 0 0.2 0.2 {}
T {8 x 25.1 um} 3470 -20 0 0 0.2 0.2 {}
