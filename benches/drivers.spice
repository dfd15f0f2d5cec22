* reference and code drivers

* code bits
.param bank0={vdd*(bank-2*floor(bank/2))} bank1={vdd*(floor(bank/2)-2*floor(bank/4))}
.param bank2={vdd*(floor(bank/4)-2*floor(bank/8))} bank3={vdd*(floor(bank/8)-2*floor(bank/16))}
.param q0={vdd*(qcode-2*floor(qcode/2))} q1={vdd*(floor(qcode/2)-2*floor(qcode/4))}
.param q2={vdd*(floor(qcode/4)-2*floor(qcode/8))} q3={vdd*(floor(qcode/8)-2*floor(qcode/16))}
.param mode_level={vdd*mode} replica_en_level={vdd*replica_en}

* ptat reference, 50 uA at 27 C
Bref vdd_bench iref I={iref_scale*50u*(temper+273.15)/300.15}

* code drivers, 1 kohm with 100 ps edges
* codes_from_zero = 1 starts every code at 0 and steps it at code_at
Vbank0 bank0_drive 0 pwl(0 {bank0*(1-codes_from_zero)} {code_at} {bank0*(1-codes_from_zero)} {code_at+100p} {bank0})
Vbank1 bank1_drive 0 pwl(0 {bank1*(1-codes_from_zero)} {code_at} {bank1*(1-codes_from_zero)} {code_at+100p} {bank1})
Vbank2 bank2_drive 0 pwl(0 {bank2*(1-codes_from_zero)} {code_at} {bank2*(1-codes_from_zero)} {code_at+100p} {bank2})
Vbank3 bank3_drive 0 pwl(0 {bank3*(1-codes_from_zero)} {code_at} {bank3*(1-codes_from_zero)} {code_at+100p} {bank3})
Vq0 q0_drive 0 pwl(0 {q0*(1-codes_from_zero)} {code_at} {q0*(1-codes_from_zero)} {code_at+100p} {q0})
Vq1 q1_drive 0 pwl(0 {q1*(1-codes_from_zero)} {code_at} {q1*(1-codes_from_zero)} {code_at+100p} {q1})
Vq2 q2_drive 0 pwl(0 {q2*(1-codes_from_zero)} {code_at} {q2*(1-codes_from_zero)} {code_at+100p} {q2})
Vq3 q3_drive 0 pwl(0 {q3*(1-codes_from_zero)} {code_at} {q3*(1-codes_from_zero)} {code_at+100p} {q3})
Vmode mode_drive 0 pwl(0 {mode_level*(1-codes_from_zero)} {code_at} {mode_level*(1-codes_from_zero)} {code_at+100p} {mode_level})
Vreplica_en replica_en_drive 0 pwl(0 {replica_en_level*(1-codes_from_zero)} {code_at} {replica_en_level*(1-codes_from_zero)} {code_at+100p} {replica_en_level})
Rbank0 bank0_drive bank0 1k noisy=0
Rbank1 bank1_drive bank1 1k noisy=0
Rbank2 bank2_drive bank2 1k noisy=0
Rbank3 bank3_drive bank3 1k noisy=0
Rq0 q0_drive q0 1k noisy=0
Rq1 q1_drive q1 1k noisy=0
Rq2 q2_drive q2 1k noisy=0
Rq3 q3_drive q3 1k noisy=0
Rmode mode_drive mode 1k noisy=0
Rreplica_en replica_en_drive replica_en 1k noisy=0
