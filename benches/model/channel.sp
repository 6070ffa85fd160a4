ophwin model bench: transistor channel, the same charges as the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ophwin_channel.spice
.include @ROOT@/benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include @ROOT@/benches/common/levels.inc

.param electron = 1.602176634e-19
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT)
tran 5n @STOP@ 0 20n
wrdata @DATA@ v(SHAPER_OUT)
.endc
.end
