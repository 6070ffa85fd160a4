* preamplifier step response and pole-zero charge

.param qe=1000

Vddp vddp 0 {vdd_pre}
Ipre ib_pre 0 20u
Imf ib_mf 0 1u

* strip with a 10 ns charge pulse at 5 us
Cdet in 0 3p
Ileak 0 in 1n
Iq 0 in PULSE(0 {qe*1.602e-19/10n} 5u 1n 1n 9n 1)

xpre in in pz vin_rep vin_rep ib_pre ib_mf vddp 0 ophwin_preamp
* summing node held at the DC level of VIN_REP, set after the first operating point
Vpz pzref 0 1.28
Vsense pzref pz 0

.control
set num_threads=1
let charges = vector(3)
let charges[0] = 1000
let charges[1] = 9000
let charges[2] = 12000
let k = 0
while k < 3
  let q = charges[k]
  alterparam qe = $&q
  reset
  op
  let vrep = v(vin_rep)
  alter vpz dc = vrep
  tran 2n 45u 0 20n
  let ipz = i(vsense)
  meas tran ipz_base avg ipz from=1u to=4.9u
  meas tran out_base avg v(xpre.out) from=1u to=4.9u
  meas tran out_min min v(xpre.out) from=5u to=6u
  meas tran q_all integ ipz from=4.9u to=45u
  meas tran q_late integ ipz from=6u to=45u
  meas tran ipz_end avg ipz from=40u to=45u
  let qsig = q*1.602e-19
  let pz_charge_ratio = (q_all - ipz_base*40.1e-6)/(20*qsig)
  let pz_tail_pct = 100*(q_late - ipz_base*39e-6)/(20*qsig)
  let out_step_uv_per_e = (out_base - out_min)/q*1e6
  let end_shift_pa = (ipz_end - ipz_base)*1e12
  echo "q=$&q"
  print pz_charge_ratio pz_tail_pct out_step_uv_per_e end_shift_pa
  let k = k + 1
end
.endc
.end
