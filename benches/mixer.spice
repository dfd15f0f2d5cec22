* mixer switching pair as the load
Xmixer_p mixer_drain_p out_p mixer_tail 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Xmixer_n mixer_drain_n out_n mixer_tail 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Rmixer_p vdd_bench mixer_drain_p 500 noisy=0
Rmixer_n vdd_bench mixer_drain_n 500 noisy=0
Imixer mixer_tail 0 1m

