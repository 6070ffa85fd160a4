ophwin leakage step bench: strip leakage from 0 to 1 nA under 9,000 e pulses every 10 us
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.param electron = 1.602176634e-19
.param width = 10n

* the fixture's 1 nA, cancelled until the step at 25 us
Icancel IN VSSA PWL(0 1n 25u 1n 25.01u 0)

* calibration pulse at 5 us, then one pulse every 10 us from 30 us
Ical VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1)
Ipulse VSSA IN PULSE(0 {9000*electron/width} 30u 1n 1n {width-1n} 10u)

.control
set num_threads=1
save v(SHAPER_OUT) v(DISC_L)

* gain from the calibration pulse, then the low threshold at 5,000 e
stop when time > 15u
tran 5n 230u 0 20n
meas tran cal_base avg v(SHAPER_OUT) from=3u to=5u
meas tran cal_peak max v(SHAPER_OUT) from=5u to=12u
let gain = (cal_peak - cal_base) / 9000
let thr_low = cal_base + 5000 * gain
alter Vthl = $&thr_low
delete all
resume

* each pulse read against the gain and baseline before the step
let pulses = 20
let reading = vector(20)
let baseline = vector(20)
let k = 0
while k < pulses
  let t_pulse = 30u + k * 10u
  let t_before = t_pulse - 1u
  let t_after = t_pulse + 5u
  let peak = 0
  let base = 0
  meas tran base avg v(SHAPER_OUT) from=$&t_before to=$&t_pulse
  meas tran peak max v(SHAPER_OUT) from=$&t_pulse to=$&t_after
  let reading[k] = (peak - cal_base) / gain - 9000
  let baseline[k] = (base - cal_base) / gain
  let k = k + 1
end

* dead time: the last pulse read more than 500 e off
let dead_us = 0
let worst_e = 0
let k = 0
while k < pulses
  if abs(reading[k]) gt 500
    let dead_us = 30 + k * 10 + 10 - 25
  end
  if abs(reading[k]) gt abs(worst_e)
    let worst_e = reading[k]
  end
  let k = k + 1
end

* low-threshold edges after the step, against the 20 pulses
let last = length(time) - 1
let before_last = last - 1
let after_step = time[1,$&last] gt 25u
let low_rises = (v(DISC_L)[1,$&last] gt 0.9) * (v(DISC_L)[0,$&before_last] le 0.9)
let low_edges = mean(low_rises * after_step) * length(after_step)
let extra_counts = low_edges - pulses

let gain_uv_per_e = gain * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"
let reading_1_e = reading[0]
echo "reading_1_e = $&reading_1_e"
let reading_2_e = reading[1]
echo "reading_2_e = $&reading_2_e"
let reading_3_e = reading[2]
echo "reading_3_e = $&reading_3_e"
let reading_5_e = reading[4]
echo "reading_5_e = $&reading_5_e"
let reading_10_e = reading[9]
echo "reading_10_e = $&reading_10_e"
let reading_20_e = reading[19]
echo "reading_20_e = $&reading_20_e"
let baseline_1_e = baseline[0]
echo "baseline_1_e = $&baseline_1_e"
let baseline_5_e = baseline[4]
echo "baseline_5_e = $&baseline_5_e"
let baseline_20_e = baseline[19]
echo "baseline_20_e = $&baseline_20_e"
echo "worst_reading_e = $&worst_e"
echo "dead_time_us = $&dead_us"
echo "extra_low_counts = $&extra_counts"
.endc
.end
