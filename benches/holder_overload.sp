ophwin holder overload bench: output held at 1.2 V for 500 us, then released
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.param electron = 1.602176634e-19
.param width = 10n

* calibration pulse of 9,000 e at 5 us
Ical VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1)

* output forced to 1.2 V from 20 us to 520 us
* We force the output because no DC current into the input keeps it high that long. At
* tt the holder cancels 10 or 100 nA well within 500 us with the hold node about 80 mV
* down, since the PZ current into the summing node stays bounded (the preamplifier
* rails at 100 nA). With the output forced the detector stays tripped, so the time-out's
* pull-down runs for the last 440 us or so.
.model forcesw sw vt=0.5 vh=0 ron=1 roff=1e15
Vclose close VSSA PWL(0 0 20u 0 20.1u 1 520u 1 520.1u 0)
Sforce SHAPER_OUT force close VSSA forcesw
Vforce force VSSA 1.2

.control
set num_threads=1
save v(SHAPER_OUT) v(xch.xshp.hold) v(xch.xshp.hr) v(xch.xshp.out1) v(VDDA)
tran 50n 3.02m 0 1u

* gain and rest levels
meas tran rest avg v(SHAPER_OUT) from=3u to=5u
meas tran peak max v(SHAPER_OUT) from=5u to=12u
meas tran hold_rest avg v(xch.xshp.hold) from=3u to=5u
meas tran floor_rest avg v(xch.xshp.hr) from=3u to=5u
meas tran out1_rest avg v(xch.xshp.out1) from=3u to=5u
meas tran vdda_level avg v(VDDA) from=3u to=5u
let gain = (peak - rest) / 9000

* hold node against its floor, and stage 1, during the overload
let margin = v(xch.xshp.hold) - v(xch.xshp.hr)
meas tran margin_least min margin from=20u to=520u
meas tran hold_late avg v(xch.xshp.hold) from=510u to=520u
meas tran floor_late avg v(xch.xshp.hr) from=510u to=520u
meas tran out_over avg v(SHAPER_OUT) from=30u to=520u
meas tran out1_least_over min v(xch.xshp.out1) from=20u to=520u
meas tran out1_most_over max v(xch.xshp.out1) from=20u to=520u
let below = margin lt 0
meas tran below_floor integ below from=20u to=520u

* recovery: last time after the release outside 100 e of the rest level
* A baseline still outside the band when the run ends gives the whole 2.5 ms and
* recovered = 0.
let band = 100 * gain
let after = time gt 520.1u
let outside = abs(v(SHAPER_OUT) - rest) gt band
let last_outside = vecmax(time * after * outside)
let last = length(time) - 1
let recovered = 1 - outside[$&last]
meas tran out_after avg v(SHAPER_OUT) from=530u to=540u
meas tran out1_least_after min v(xch.xshp.out1) from=520u to=3.02m
meas tran out1_most_after max v(xch.xshp.out1) from=520u to=3.02m
meas tran hold_end avg v(xch.xshp.hold) from=3.01m to=3.02m
meas tran out_end avg v(SHAPER_OUT) from=3.01m to=3.02m

let gain_uv_per_e = gain * 1e6
let rest_mv = rest * 1e3
let hold_rest_mv = hold_rest * 1e3
let floor_rest_mv = floor_rest * 1e3
let hold_above_floor_least_mv = margin_least * 1e3
let hold_above_floor_late_mv = (hold_late - floor_late) * 1e3
let hold_drop_mv = (hold_rest - hold_late) * 1e3
let out_over_mv = out_over * 1e3
let out1_rest_mv = out1_rest * 1e3
let out1_least_over_mv = out1_least_over * 1e3
let out1_most_over_mv = out1_most_over * 1e3
let out1_least_after_mv = out1_least_after * 1e3
let out1_most_after_mv = out1_most_after * 1e3
let out1_headroom_least_mv = min(out1_least_over, out1_least_after) * 1e3
let out1_headroom_most_mv = (vdda_level - max(out1_most_over, out1_most_after)) * 1e3
let out_after_mv = out_after * 1e3
let below_floor_us = below_floor * 1e6
let out_end_less_rest_e = (out_end - rest) / gain
let hold_end_less_rest_mv = (hold_end - hold_rest) * 1e3
let recovery_us = (last_outside - 520u) * 1e6
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "rest_mv = $&rest_mv"
echo "hold_rest_mv = $&hold_rest_mv"
echo "floor_rest_mv = $&floor_rest_mv"
echo "hold_above_floor_least_mv = $&hold_above_floor_least_mv"
echo "hold_above_floor_late_mv = $&hold_above_floor_late_mv"
echo "hold_drop_mv = $&hold_drop_mv"
echo "below_floor_us = $&below_floor_us"
echo "out_over_mv = $&out_over_mv"
echo "out1_rest_mv = $&out1_rest_mv"
echo "out1_least_over_mv = $&out1_least_over_mv"
echo "out1_most_over_mv = $&out1_most_over_mv"
echo "out1_least_after_mv = $&out1_least_after_mv"
echo "out1_most_after_mv = $&out1_most_after_mv"
echo "out1_headroom_least_mv = $&out1_headroom_least_mv"
echo "out1_headroom_most_mv = $&out1_headroom_most_mv"
echo "out_after_mv = $&out_after_mv"
echo "out_end_less_rest_e = $&out_end_less_rest_e"
echo "hold_end_less_rest_mv = $&hold_end_less_rest_mv"
echo "recovery_us = $&recovery_us"
echo "recovered = $&recovered"
.endc
.end
