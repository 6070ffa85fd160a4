ophwin ripple bench: 20 mV pp, 1 MHz on the shaper-and-discriminator rail
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.param electron = 1.602176634e-19
.param width = 10n

* rails, ripple on VDDA from 30 us to 70 us
Vddp vddp_src 0 {vdd_pre}
Vdda vdda_src vdda_ripple {vdd}
Vripple vdda_ripple 0 PULSE(0 20m 30u 5n 5n 495n 1u 40)

* tester levels; the low threshold goes to 1,500 e once the gain is known
Vvbl vbl_src 0 0.3
Vthl thl_src 0 1.5
Vthh thh_src 0 1.5

* gain pulse of 9,000 e at 5 us
Ical VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) v(DISC_L)
stop when time > 20u
tran 5n 80u 0 20n
meas tran cal_base avg v(SHAPER_OUT) from=3u to=5u
meas tran cal_peak max v(SHAPER_OUT) from=5u to=12u
let gain_v = (cal_peak - cal_base) / 9000
let thr_low = cal_base + 1500 * gain_v
alter Vthl = $&thr_low
delete all
resume
wrdata ripple.txt v(SHAPER_OUT) v(DISC_L)
echo "ripple_base_v = $&cal_base"
echo "ripple_gain_v = $&gain_v"
.endc
.end
