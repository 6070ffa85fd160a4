* ophwin injector: plate return ramp and two code-15 strobes at the shortest period
.param period=10m

xinj CODE3 CODE2 CODE1 CODE0 STROBE OUT VCAL IB VDDA 0 ophwin_injector
vdda VDDA 0 {vdd}
ib IB 0 10u

* preamplifier input held at 1.2 V, its current integrated on 1 fF (1 V per fC)
vout OUT 0 1.2
fq 0 QN vout 1
cq QN 0 1f
rq QN 0 1e15

* code 15, strobes 10 us high from 2 us on
vcode CS 0 pwl(0 0 0.5u 0 0.501u {vdd_dig})
rc0 CS CODE0 50
rc1 CS CODE1 50
rc2 CS CODE2 50
rc3 CS CODE3 50
vstb STBS 0 pulse(0 {vdd_dig} 2u 1n 1n 10u {period})
rstb STBS STROBE 50

.control
set num_threads=1
save qn xinj.plate

* single strobe: settling on the tap and the ramp back
tran 10n 3m 0 1u
meas tran vtap find v(xinj.plate) at=11.9u
meas tran vplate_1us find v(xinj.plate) at=3u
let settle_1us_mv = (vtap - vplate_1us)*1000
meas tran vrest find v(xinj.plate) at=3m
* The ramp ends when the plate is back within 0.2 mV of VSSA, about 12 e at OUT.
meas tran tramp when v(xinj.plate)=0.2m fall=1
let ramp_us = (tramp - 12.001u)*1e6
meas tran va find v(xinj.plate) at=20u
meas tran vb find v(xinj.plate) at=100u
let slope_mv_per_us = (va - vb)*1000/80
let return_pa = slope_mv_per_us*1e-3*10.03e-15/1e-6*1e12
let rest_mv = vrest*1000
print settle_1us_mv ramp_us slope_mv_per_us return_pa rest_mv

* two strobes at a period of 10 us plus the ramp time
let per = (10 + ramp_us)*1e-6
set per_value = $&per
let stop = 2u + 2*per + 10u
set stop_value = $&stop
alterparam period = $per_value
reset
tran 10n $stop_value 0 1u
meas tran q0 find v(qn) at=1.5u
meas tran q1 find v(qn) at=11.9u
let t2a = 1.5u + $per_value
let t2b = 11.9u + $per_value
meas tran q2 find v(qn) at=$&t2a
meas tran q3 find v(qn) at=$&t2b
let first_e = (q1 - q0)*1e-15/1.602e-19
let second_e = (q3 - q2)*1e-15/1.602e-19
let repeat_diff_e = second_e - first_e
print first_e second_e repeat_diff_e
.endc
.end
