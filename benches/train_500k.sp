ophwin 500 kHz train bench: 9,000 e every 2 us for 1 ms on 1 nA of leakage
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.param electron = 1.602176634e-19
.param width = 10n

* calibration pulse at 5 us, then 500 pulses from 30 us
Ical VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1)
Itrain VSSA IN PULSE(0 {9000*electron/width} 30u 1n 1n {width-1n} 2u 500)

.control
set num_threads=1
save v(SHAPER_OUT) v(DISC_L)

* gain from the calibration pulse, then the low threshold at 5,000 e
stop when time > 15u
tran 10n 1031u 0 20n
meas tran cal_base avg v(SHAPER_OUT) from=3u to=5u
meas tran cal_peak max v(SHAPER_OUT) from=5u to=12u
let gain = (cal_peak - cal_base) / 9000
let thr_low = cal_base + 5000 * gain
alter Vthl = $&thr_low
delete all
resume

* low-threshold edges in the first and the last 200 pulses
let last = length(time) - 1
let before_last = last - 1
let later = time[1,$&last]
let low_rises = (v(DISC_L)[1,$&last] gt 0.9) * (v(DISC_L)[0,$&before_last] le 0.9)
let early = (later gt 29u) * (later lt 429u)
let late = (later gt 629u) * (later lt 1029u)
let early_edges = mean(low_rises * early) * length(early)
let late_edges = mean(low_rises * late) * length(late)

* output swing of the last pulses
meas tran late_top max v(SHAPER_OUT) from=1020u to=1030u
meas tran late_bottom min v(SHAPER_OUT) from=1020u to=1030u
meas tran early_top max v(SHAPER_OUT) from=40u to=50u
meas tran early_bottom min v(SHAPER_OUT) from=40u to=50u
let early_swing_e = (early_top - early_bottom) / gain
let late_swing_e = (late_top - late_bottom) / gain

let gain_uv_per_e = gain * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "early_low_edges = $&early_edges"
echo "late_low_edges = $&late_edges"
echo "early_swing_e = $&early_swing_e"
echo "late_swing_e = $&late_swing_e"
.endc
.end
