* preamplifier ENC through an ideal CR-(RC)^2 behind the PZ current

Vddp vddp 0 {vdd_pre}
Ipre ib_pre 0 20u
Imf ib_mf 0 1u

* strip: 3 pF, 1 nA and its shot noise from a 51.7 Mohm resistor that carries no DC
Cdet in 0 3p
Ileak 0 in 1n
Rshot in shot 51.7meg temp=27
Cshot shot 0 1
Iq 0 in DC 0 AC 1 PULSE(0 {1000*1.602e-19/10n} 2u 1n 1n 9n 1)

xpre in pz vin_rep ib_pre ib_mf vddp 0 ophwin_preamp

* summing node held at the DC level of VIN_REP, set after the first operating point,
* and its current sensed at 1 V/nA
Vpz pzref 0 1.28
Vsense pzref pz 0
Hsense s0 0 Vsense 1e9

* three real poles at 0.4 us on the PZ current, the CR-(RC)^2 of the preamplifier step
R1 s0 n1 1
C1 n1 0 0.4u
E1 b1 0 n1 0 1
R2 b1 n2 1
C2 n2 0 0.4u
E2 b2 0 n2 0 1
R3 b2 n3 1
C3 n3 0 0.4u
E3 shaped 0 n3 0 1

.control
set num_threads=1
op
let vrep = v(vin_rep)
alter vpz dc = vrep
tran 2n 6u 0 10n
meas tran base avg v(shaped) from=1u to=1.95u
meas tran top max v(shaped) from=2u to=6u
meas tran t_top when v(shaped)=top
let gain_per_e = (top - base)/1000
let peaking_us = (t_top - 2u)*1e6
noise v(shaped) Iq dec 20 1k 100meg 1
setplot noise2
let gain_per_e = tran1.gain_per_e
let peaking_us = tran1.peaking_us
let enc_e = onoise_total/gain_per_e
print gain_per_e peaking_us enc_e
print all
.endc
.end
