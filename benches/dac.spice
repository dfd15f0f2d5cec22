* tail current over the q codes, into the cross pair

.param bank=0 qcode=0 mode=1 replica_en=0 iref_scale=1
.param codes_from_zero=0 code_at=1n
.include drivers.spice

Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {vdd}
Vtank tank 0 {vdd}

Xbias iref bias_p bias_n dac_ref vdd 0 dorq_bias
Xdac tail0 tail1 tail2 tail3 dac_ref q0 q1 q2 q3 mode vdd 0 dorq_tail_dac
Xpair tank tank tail0 tail1 tail2 tail3 0 dorq_cross_pair
Rgate_p bias_p 0 1g
Rgate_n bias_n 0 1g

.control
let current = vector(16)
let code = 0
while code < 16
  alterparam qcode = $&code
  reset
  op
  let current[code] = -i(vtank)
  let code = code + 1
end
let lsb = current[15] / 15
let steps = (current[1,15] - current[0,14]) / lsb
let full_scale_ua = current[15] * 1e6
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let monotonic = vecmin(steps) gt 0
print current
print full_scale_ua step_min_lsb step_max_lsb monotonic
.endc
