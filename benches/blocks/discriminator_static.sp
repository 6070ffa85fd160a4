* ophwin discriminator: threshold-stage gain, hysteresis and offset
.param vbl=0.30 vth=0.6616

xdisc IN VTH OUT IB VDDA 0 ophwin_discriminator
vdda VDDA 0 {vdd}
ib IB 0 10u
vth VTHS 0 {vth}
rth VTHS VTH 10k
vin INS 0 {vth}
rin INS IN 1k
Cload OUT 0 20f

.control
set num_threads=1

* gain of the threshold stage, below the upper trip point
dc vin 0.6516 0.6716 0.0005
let vdiff = v(xdisc.dref) - v(xdisc.din)
let slope = (vdiff[14] - vdiff[6])/0.004
let gain = slope
print gain
set gain_value = $&gain

* gain at the top of the input range, VBL + 0.48 V
alter vth dc = 0.78
dc vin 0.77 0.79 0.0005
let vdiff_top = v(xdisc.dref) - v(xdisc.din)
let gain_top = (vdiff_top[14] - vdiff_top[6])/0.004
print gain_top
alter vth dc = 0.6616

* hysteresis and offset from a slow triangle, 0.2 mV/us
alter vin pwl = [ 0 0.6516 100u 0.6716 200u 0.6516 ]
tran 20n 200u
meas tran trip_up find v(in) when v(out)=0.9 rise=1
meas tran trip_down find v(in) when v(out)=0.9 fall=1
let hyst_in_mv = (trip_up - trip_down)*1000
let hyst_cmp_mv = hyst_in_mv*$gain_value
let offset_mv = ((trip_up + trip_down)/2 - 0.6616)*1000
print hyst_in_mv hyst_cmp_mv offset_mv
meas tran idd avg i(vdda) from=10u to=40u
let supply_ua = -idd*1e6
print supply_ua
.endc
.end
