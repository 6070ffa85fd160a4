ophwin overshoot bench: holder recovery after a -3,000 e charge
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.param electron = 1.602176634e-19
.param width = 10n

* negative charge of 3,000 e at 5 us
Ineg IN VSSA PULSE(0 {3000*electron/width} 5u 1n 1n {width-1n} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT)
tran 10n 80u 0 50n
wrdata undershoot.txt v(SHAPER_OUT)
.endc
.end
