v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 0 -120 0 {lab=mode}
N -120 0 -60 0 {lab=mode}
N -120 0 -120 50 {lab=mode}
N -60 0 -60 -80 {lab=mode}
N -60 -80 -20 -80 {lab=mode}
N -60 0 -60 80 {lab=mode}
N -60 80 -20 80 {lab=mode}
N -260 -220 400 -220 {lab=replica_en}
N 400 -220 400 -20 {lab=replica_en}
N 400 -20 360 -20 {lab=replica_en}
N 400 -20 400 80 {lab=replica_en}
N 400 80 420 80 {lab=replica_en}
N -260 -160 20 -160 {lab=vdd}
N 20 -160 320 -160 {lab=vdd}
N 20 -160 20 -110 {lab=vdd}
N 320 -160 320 -130 {lab=vdd}
N -260 200 -120 200 {lab=vss}
N -120 200 20 200 {lab=vss}
N 20 200 320 200 {lab=vss}
N 320 200 460 200 {lab=vss}
N -120 110 -120 200 {lab=vss}
N 20 110 20 200 {lab=vss}
N 320 110 320 200 {lab=vss}
N 460 110 460 200 {lab=vss}
N 20 -50 20 0 {lab=mode_b}
N 20 0 20 50 {lab=mode_b}
N 20 0 200 0 {lab=mode_b}
N 200 0 200 -100 {lab=mode_b}
N 200 -100 280 -100 {lab=mode_b}
N 200 0 200 80 {lab=mode_b}
N 200 80 280 80 {lab=mode_b}
N 320 -70 320 -50 {lab=pull_up}
N 320 10 320 30 {lab=enable}
N 320 30 320 50 {lab=enable}
N 320 30 460 30 {lab=enable}
N 460 30 460 50 {lab=enable}
N 460 30 600 30 {lab=enable}
C {devices/ipin.sym} -260 0 0 0 {name=p1 lab=mode}
C {devices/ipin.sym} -260 -220 0 0 {name=p2 lab=replica_en}
C {devices/opin.sym} 600 30 0 0 {name=p3 lab=enable}
C {devices/iopin.sym} -260 -160 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -260 200 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -120 80 0 0 {name=Rmode
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -140 80 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 110 0 0 0 {name=l8 sig_type=std_logic lab=mode_b}
C {devices/lab_wire.sym} 320 -60 0 0 {name=l9 sig_type=std_logic lab=pull_up}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=Mpinvert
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mninvert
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
C {devices/lab_pin.sym} 20 80 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mpmode
W=2
L=0.5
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
C {devices/lab_pin.sym} 320 -100 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -20 0 1 {name=Mpreplica
W=2
L=0.5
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
C {devices/lab_pin.sym} 320 -20 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=Mnmode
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
C {devices/lab_pin.sym} 320 80 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 0 {name=Mnreplica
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
C {devices/lab_pin.sym} 460 80 2 0 {name=l7 sig_type=std_logic lab=vss}
T {enable = mode and not replica_en: the main tail stays off while the replica runs} -260 -320 0 0 0.3 0.3 {}
T {Rmode 0.35 x 250 um, about 250 kohm,
as the DAC's own: an open mode
pin reads as wide (enable low)} -300 240 0 0 0.2 0.2 {}
T {inverter 1 um, L 0.5 um: it drives
two small gates, and the long
channel keeps the idle leakage low} -100 -300 0 0 0.2 0.2 {}
T {stack 2 um each, L 0.5 um: in series they
source the 7.2 uA of the DAC's mode pull-down
with under 0.1 V lost at ss_hot} 440 -170 0 0 0.2 0.2 {}
T {1 um, L 0.5 um: the DAC's own
pull-down helps them hold enable low} 500 110 0 0 0.2 0.2 {}
