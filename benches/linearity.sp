ophwin linearity bench: shaper peaks for 1,000 to 12,000 e
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.param electron = 1.602176634e-19
.param width = 10n

* one pulse every 10 us from 10 us, 1,000 e apart
Iq1 VSSA IN PULSE(0 {1000*electron/width} 10u 1n 1n {width-1n} 1)
Iq2 VSSA IN PULSE(0 {2000*electron/width} 20u 1n 1n {width-1n} 1)
Iq3 VSSA IN PULSE(0 {3000*electron/width} 30u 1n 1n {width-1n} 1)
Iq4 VSSA IN PULSE(0 {4000*electron/width} 40u 1n 1n {width-1n} 1)
Iq5 VSSA IN PULSE(0 {5000*electron/width} 50u 1n 1n {width-1n} 1)
Iq6 VSSA IN PULSE(0 {6000*electron/width} 60u 1n 1n {width-1n} 1)
Iq7 VSSA IN PULSE(0 {7000*electron/width} 70u 1n 1n {width-1n} 1)
Iq8 VSSA IN PULSE(0 {8000*electron/width} 80u 1n 1n {width-1n} 1)
Iq9 VSSA IN PULSE(0 {9000*electron/width} 90u 1n 1n {width-1n} 1)
Iq10 VSSA IN PULSE(0 {10000*electron/width} 100u 1n 1n {width-1n} 1)
Iq11 VSSA IN PULSE(0 {11000*electron/width} 110u 1n 1n {width-1n} 1)
Iq12 VSSA IN PULSE(0 {12000*electron/width} 120u 1n 1n {width-1n} 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT)
tran 5n 130u 0 20n
wrdata peaks.txt v(SHAPER_OUT)
.endc
.end
