* channel wired as the top, with ammeters on the injector output and the bias lines
.subckt ophwin_channel_probed IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL
+ DISC_L DISC_H SHAPER_OUT VDDP VDDA VSSA
xbias VDDP VSSA BPRE BMF BSHP BDISL BDISH BINJ ophwin_bias
Vib_pre BPRE IB_PRE 0
Vib_mf BMF IB_MF 0
Vib_shp BSHP IB_SHP 0
Vib_disl BDISL IB_DISL 0
Vib_dish BDISH IB_DISH 0
Vib_inj BINJ IB_INJ 0
xpre IN IN PZ VIN_REP VIN_REP IB_PRE IB_MF VDDP VSSA ophwin_preamp
Cwire_sum PZ VSSA 20f
xshp PZ PZ N2A N2A N2B N2B SHAPER_OUT VIN_REP VBL SHAPER_OUT IB_SHP VDDP VDDA VSSA ophwin_shaper
xdisl SHAPER_OUT VTHL DISC_L IB_DISL VDDA VSSA ophwin_discriminator
xdish SHAPER_OUT VTHH DISC_H IB_DISH VDDA VSSA ophwin_discriminator
xinj CODE3 CODE2 CODE1 CODE0 STROBE INJ VCAL IB_INJ VDDA VSSA ophwin_injector
Vinj INJ IN 0

* injected charge, integrated by the simulator on 1 fF (1 V per fC); integrating the
* saved current afterwards rings with the trapezoidal steps
Fq VSSA QINJ Vinj 1
Cq QINJ VSSA 1f
Rq QINJ VSSA 1e15
.ends ophwin_channel_probed
