* ophwin injector: charge of every code into a held preamplifier input
.param code=15
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8)}

xinj CODE3 CODE2 CODE1 CODE0 STROBE OUT VCAL IB VDDA 0 ophwin_injector
vdda VDDA 0 {vdd}
ib IB 0 10u

* preamplifier input held at its operating point
* Its current is integrated on 1 fF by the simulator itself, so QN reads 1 V per fC. Integrating
* the saved current afterwards was off by up to 100 e because of trapezoidal ringing.
vout OUT 0 1.2
fq 0 QN vout 1
cq QN 0 1f
rq QN 0 1e15

* logic drivers, 1 ns edges through 50 ohm
vc0 C0S 0 pwl(0 0 0.5u 0 0.501u {b0*vdd_dig})
vc1 C1S 0 pwl(0 0 0.5u 0 0.501u {b1*vdd_dig})
vc2 C2S 0 pwl(0 0 0.5u 0 0.501u {b2*vdd_dig})
vc3 C3S 0 pwl(0 0 0.5u 0 0.501u {b3*vdd_dig})
vstb STBS 0 pulse(0 {vdd_dig} 2u 1n 1n 10u 1)
rc0 C0S CODE0 50
rc1 C1S CODE1 50
rc2 C2S CODE2 50
rc3 C3S CODE3 50
rstb STBS STROBE 50

.control
set num_threads=1
save qn xinj.plate vcal
let charge = vector(16)
let falling = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  tran 2n 15u
  meas tran qa find v(qn) at=1.5u
  meas tran qb find v(qn) at=11.9u
  meas tran qc find v(qn) at=14u
  meas tran vcal_v find v(vcal) at=11.9u
  let q_e = (qb - qa)*1e-15/1.602e-19
  let qf_e = (qc - qb)*1e-15/1.602e-19
  let const.charge[$c] = q_e
  let const.falling[$c] = qf_e
  set vcal_value = $&vcal_v
end

* best straight line through all 16 codes
setplot const
let x = vector(16)
let step_e = mean((x - 7.5)*(charge - mean(charge)))*16/340
let residual = charge - mean(charge) - step_e*(x - 7.5)
let inl_e = max(vecmax(residual), -vecmin(residual))
let code15_e = charge[15]
let falling_worst_e = max(vecmax(falling), -vecmin(falling))
let vcal_mv = $vcal_value*1000
print charge residual falling
print vcal_mv step_e code15_e inl_e falling_worst_e
.endc
.end
