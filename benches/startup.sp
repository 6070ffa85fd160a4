ophwin startup bench: bias currents after a 10 us ramp of every rail
.include benches/common/channel_probed.inc
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel_probed

* rails ramp together in 10 us, tester lines with them
* The ramp starts at 0.3 V, where every device is still off, and this bench keeps the
* default gmin, because ngspice finds no operating point of the whole channel at zero
* supply, nor at 0.2 V with the low gmin of the other benches, nor at 0.2 V at ss_hot
* with the extracted shaper.
Vddp vddp_src 0 PWL(0 0.3 10u {vdd_pre})
Vdda vdda_src 0 PWL(0 0.3 10u {vdd})
.options gmin=1e-12
Vvbl vbl_src 0 PWL(0 0 10u 0.3)
Vthl thl_src 0 PWL(0 0 10u 1.5)
Vthh thh_src 0 PWL(0 0 10u 1.5)


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v.xch.vib_pre#branch v.xch.vib_mf#branch v.xch.vib_shp#branch v.xch.vib_disl#branch v.xch.vib_dish#branch v.xch.vib_inj#branch
tran 10n 150u 0 50n
wrdata startup.txt v.xch.vib_pre#branch v.xch.vib_mf#branch v.xch.vib_shp#branch v.xch.vib_disl#branch v.xch.vib_dish#branch v.xch.vib_inj#branch
.endc
.end
