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

* thresholds parked high, then 1 mV/us from VBL + 20 mV to VBL - 20 mV
* The window is eight sigma of the offset each way. The discriminator's delay at this
* rate is a fixed 0.1 mV or so, the same in every sample.
Vthl thl_src 0 PWL(0 1.5 15u 1.5 20u 0.32 60u 0.28)
Vthh thh_src 0 PWL(0 1.5 15u 1.5 20u 0.32 60u 0.28)

* gain pulse of 9,000 e at 5 us
Ical VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) v(DISC_L) v(DISC_H) v(VTHL) v(VTHH)
tran 20n 62u 0 50n
wrdata ramp.txt v(SHAPER_OUT) v(DISC_L) v(DISC_H) v(VTHL) v(VTHH)
.endc
.end
