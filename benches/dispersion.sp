ophwin dispersion bench: both thresholds ramped down through the held baseline
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.param electron = 1.602176634e-19
.param width = 10n

* rails and baseline
Vddp vddp_src 0 {vdd_pre}
Vdda vdda_src 0 {vdd}
Vvbl vbl_src 0 0.3

* thresholds parked high, then 0.5 mV/us from VBL + 25 mV to VBL - 25 mV
Vthl thl_src 0 PWL(0 1.5 15u 1.5 20u 0.325 120u 0.275)
Vthh thh_src 0 PWL(0 1.5 15u 1.5 20u 0.325 120u 0.275)

* gain pulse of 9,000 e at 5 us
Ical VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) v(DISC_L) v(DISC_H) v(VTHL) v(VTHH)
tran 10n 125u
wrdata ramp.txt v(SHAPER_OUT) v(DISC_L) v(DISC_H) v(VTHL) v(VTHH)
.endc
.end
