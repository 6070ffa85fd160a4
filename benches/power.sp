ophwin power bench: analog rails at rest
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.control
set num_threads=1
save i(Vddp) i(Vdda) v(vddp_src) v(vdda_src)
tran 10n 20u
meas tran preamp_rail_a avg i(Vddp) from=10u to=20u
meas tran shaper_rail_a avg i(Vdda) from=10u to=20u
meas tran preamp_rail_v avg v(vddp_src) from=10u to=20u
meas tran shaper_rail_v avg v(vdda_src) from=10u to=20u
let analog_mw = -(preamp_rail_a * preamp_rail_v + shaper_rail_a * shaper_rail_v) * 1e3
echo "analog_mw = $&analog_mw"
.endc
.end
