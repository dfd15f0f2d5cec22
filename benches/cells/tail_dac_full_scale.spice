* tail dac full-scale current at q code 15, selective mode, tail at 0.6 V

Vsupply vdd 0 {vdd}
Vtail tail 0 0.6

* reference diode fed from a ptat source, 50 uA at 27 C
Bref vdd dac_ref I={50u*(temper+273.15)/300.15}
Xref dac_ref dac_ref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

Xdut tail tail tail tail dac_ref vdd vdd vdd vdd vdd vdd 0 dorq_tail_dac

.control
set num_threads=1
op
let full_scale_ua = -i(vtail) * 1e6
print full_scale_ua
.endc
.end
