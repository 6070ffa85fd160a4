* ophwin channel top (schematic)

.subckt ophwin_channel IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL
+ DISC_L DISC_H SHAPER_OUT VDDP VDDA VSSA

* bias reference and block currents
xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias

* preamplifier with reset, PZ network and VIN replica; input gate joined here
xpre IN IN PZ VIN_REP VIN_REP IB_PRE IB_MF VDDP VSSA ophwin_preamp

* summing-node wire
Cwire_sum PZ VSSA 20f

* shaper with baseline holder; each loop's gate is joined here
xshp PZ PZ N2A N2A N2B N2B SHAPER_OUT VIN_REP VBL SHAPER_OUT IB_SHP VDDP VDDA VSSA ophwin_shaper

* discriminators
xdisl SHAPER_OUT VTHL DISC_L IB_DISL VDDA VSSA ophwin_discriminator
xdish SHAPER_OUT VTHH DISC_H IB_DISH VDDA VSSA ophwin_discriminator

* charge injector
xinj CODE3 CODE2 CODE1 CODE0 STROBE IN VCAL IB_INJ VDDA VSSA ophwin_injector

.ends ophwin_channel
