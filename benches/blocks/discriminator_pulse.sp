* ophwin discriminator: delay on shaped pulses and a clean 9,540 e crossing
* Thresholds sit at VBL + 40 uV x 9,040 e. Pulse 1 peaks 1 mV over it, pulse 2 is 9,540 e (20 mV over).
.param vbl=0.30 vth=0.6616 tau=0.4u t0=1u
.param amp1={vth - vbl + 0.001} amp2={40u*9540}

vdda VDDA 0 {vdd}
vth VTHS 0 {vth}

* shaper stand-ins, CR-(RC)^2 pulses normalised to their peak at 2 tau
bin1 INS1 0 V = {vbl} + (time > {t0} ? {amp1}*pow((time-{t0})/{tau},2)*exp(-(time-{t0})/{tau})/0.541341 : 0)
bin2 INS2 0 V = {vbl} + (time > {t0} ? {amp2}*pow((time-{t0})/{tau},2)*exp(-(time-{t0})/{tau})/0.541341 : 0)
rin1 INS1 IN1 1k
rin2 INS2 IN2 1k

xdisc1 IN1 VTH1 OUT1 IB1 VDDA 0 ophwin_discriminator
rth1 VTHS VTH1 10k
ib1 IB1 0 10u
Cload1 OUT1 0 20f

xdisc2 IN2 VTH2 OUT2 IB2 VDDA 0 ophwin_discriminator
rth2 VTHS VTH2 10k
ib2 IB2 0 10u
Cload2 OUT2 0 20f

.control
set num_threads=1
save in1 in2 out1 out2 vth1 vth2
tran 1n 5u

* delays from the input crossing the threshold to the output at half rail
meas tran tin1 when v(in1)=0.6616 rise=1
meas tran tout1 when v(out1)=0.9 rise=1
meas tran tin2 when v(in2)=0.6616 rise=1
meas tran tout2 when v(out2)=0.9 rise=1
let delay_1mv_ns = (tout1 - tin1)*1e9
let delay_20mv_ns = (tout2 - tin2)*1e9
print delay_1mv_ns delay_20mv_ns

* output edges of the 9,540 e pulse, sampled every 1 ns
linearize out2
let high = v(out2) gt 0.9
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let rises_9540 = mean(step gt 0.5)*(n-1)
let falls_9540 = mean(step lt -0.5)*(n-1)
meas tran width2 trig v(out2) val=0.9 rise=1 targ v(out2) val=0.9 fall=1
let width_9540_ns = width2*1e9
print rises_9540 falls_9540 width_9540_ns
.endc
.end
