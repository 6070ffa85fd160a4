ophwin power-up bench: rails from 0.3 V, then 9,000 e pulses through both thresholds
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.param electron = 1.602176634e-19
.param width = 10n

* rails and tester lines ramp together in 10 us from 0.3 V
* At 0.2 V of rail, and at 0 V, ngspice finds no operating point of the channel at
* ss_cold; at 0.3 V every device is still off. Gear with reltol 1e-4 and the default
* gmin get through the stages leaving their rails.
Vddp vddp_src 0 PWL(0 0.3 10u {vdd_pre})
Vdda vdda_src 0 PWL(0 0.3 10u {vdd})
.options gmin=1e-12 method=gear reltol=1e-4
Vvbl vbl_src 0 PWL(0 0 10u 0.3)

* The strip's 1 nA comes up with the rails too, since at 0 V of rail only gmin would
* carry it.
.param leakage = 0
Ileak_ramp VSSA IN PWL(0 0 10u 1n)

* thresholds at 2,000 and 6,000 e from the nominal 40 uV/e
Vthl thl_src 0 PWL(0 0 10u 0.38)
Vthh thh_src 0 PWL(0 0 10u 0.54)

* 9,000 e every 250 us from 250 us; ophwin.post takes the same times
Iq VSSA IN PULSE(0 {9000*electron/width} 250u 1n 1n {width-1n} 250u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) v(DISC_L) v(DISC_H) v(VBL)
tran 0.1u 1.4m 0 1u
wrdata powerup.txt v(SHAPER_OUT) v(DISC_L) v(DISC_H) v(VBL)
.endc
.end
