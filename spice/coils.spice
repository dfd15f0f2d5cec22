* coil models of dorq_tank_lna

* coil with series and parallel loss
* the two losses are equal at f, which flattens q around it
.subckt coil_two_loss a b params: l=1n q=8 f=2.45g
L1 a mid {l}
Rseries mid b {6.283185307*f*l/(2*q)}
Rparallel a b {2*q*6.283185307*f*l}
.ends coil_two_loss

* centre-tapped tank coil
* two coupled halves, l_diff = 2 l_half (1 + k)
.subckt coil_tank p n ct params: ldiff=2n k=0.6 q=8 f=2.45g
L1 p mid_p {ldiff/(2*(1+k))}
Rseries_p mid_p ct {6.283185307*f*ldiff/(4*q)}
L2 ct mid_n {ldiff/(2*(1+k))}
Rseries_n mid_n n {6.283185307*f*ldiff/(4*q)}
K1 L1 L2 {k}
Rparallel p n {2*q*6.283185307*f*ldiff}
.ends coil_tank

* replica tank coil, 11/6 of the tank coil's inductance
* q and fpeak are its own, so that a coil whose q or peak differs from the tank coil's can be run
.subckt coil_replica p n ct params: ldiff=3.6667n k=0.6 q=8 fpeak=2.45g
Xhalves p n ct coil_tank ldiff={ldiff} k={k} q={q} f={fpeak}
.ends coil_replica
