ophwin holder trip bench: detector trip level against the output's rest level
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

* output forced from 10 us, from VBL - 30 mV to VBL + 45 mV and back at 1 mV/us
* The switch is open while the rest level is read. Once closed, its 1 ohm holds the
* output within microvolts of the ramp against stage 2b, so the detector sees the ramp
* alone. The detector lags the ramp by about 1 us, so the trip level is the mean of the
* rising and the falling crossing.
.model forcesw sw vt=0.5 vh=0 ron=1 roff=1e15
Vclose close VSSA PWL(0 0 10u 0 10.01u 1)
Sforce SHAPER_OUT force close VSSA forcesw
Vforce force VSSA PWL(0 0.27 12u 0.27 87u 0.345 162u 0.27)

.control
set num_threads=1
save v(SHAPER_OUT) v(VDDA) v(xch.xshp.busy)
tran 20n 165u 0 100n

* rest level and its drift over the window
meas tran rest avg v(SHAPER_OUT) from=5u to=10u
meas tran rest_early avg v(SHAPER_OUT) from=5u to=6u
meas tran rest_late avg v(SHAPER_OUT) from=9u to=10u
meas tran busy_at_rest max v(xch.xshp.busy) from=5u to=10u

* crossings of busy at half the rail
meas tran vdda_level avg v(VDDA) from=5u to=10u
let half = vdda_level / 2
meas tran trip_rising find v(SHAPER_OUT) when v(xch.xshp.busy)=$&half rise=1 from=12u
meas tran trip_falling find v(SHAPER_OUT) when v(xch.xshp.busy)=$&half fall=1 from=87u

let rest_mv = rest * 1e3
let rest_drift_mv = (rest_late - rest_early) * 1e3
let trip_mv = (trip_rising + trip_falling) / 2 * 1e3
let trip_lag_mv = (trip_rising - trip_falling) / 2 * 1e3
let trip_less_rest_mv = trip_mv - rest_mv
echo "rest_mv = $&rest_mv"
echo "rest_drift_mv = $&rest_drift_mv"
echo "trip_mv = $&trip_mv"
echo "trip_lag_mv = $&trip_lag_mv"
echo "trip_less_rest_mv = $&trip_less_rest_mv"
.endc
.end
