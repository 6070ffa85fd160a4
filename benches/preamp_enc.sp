ophwin preamplifier ENC bench: 3 pF and 1 nA, the PZ current into the shaper's summing node
.include cells/ophwin_bias.spice
.include cells/ophwin_shaper.spice

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xpre IN IN PZ VIN_REP VIN_REP IB_PRE IB_MF VDDP VSSA ophwin_preamp

* next stage as in the channel, with an ammeter in the summing-node wire
* The current through Vsum is read at 1 V/nA on SENSE.
Cwire_sum PZ VSSA 20f
Vsum PZ SUM 0
Hsum SENSE VSSA Vsum 1e9
xshp SUM SUM N2A N2A N2B N2B SHAPER_OUT VIN_REP VBL SHAPER_OUT IB_SHP VDDP VDDA VSSA ophwin_shaper
Cpad SHAPER_OUT VSSA 1p

* rails
Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 0.5
Vssa VSSA 0 0

* baseline level from the tester
Vvbl vbl_src 0 0.3
Rvbl vbl_src VBL 10k
Cvbl VBL VSSA 2p

* strip
Cstrip IN VSSA 3p
Ileak VSSA IN 1n

* shot noise of the leakage: 2qI from a 2kT/(qI) resistor held at 27 C, AC-coupled
Rshot IN shot_ac 51.7Meg temp=27
Cshot shot_ac VSSA 1

* 9,000 e at 1 us for the gain; also the .noise input
.param electron = 1.602176634e-19
.param width = 10n
Isig VSSA IN PULSE(0 {9000*electron/width} 1u 1n 1n {width-1n} 1) AC 1

* start the holder in its normal state
* With the extracted preamplifier at ss_hot the operating point otherwise lands in the
* holder's second state (hold node at 0 V), and the transient stops on its first steps.
.nodeset v(xshp.hold)=0.54

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SENSE) v(VIN_REP)
tran 2n 5u
meas tran vin_rep_v avg v(VIN_REP) from=0.2u to=0.9u
wrdata pulse.txt v(SENSE)
save all
noise v(SENSE) Isig dec 20 100 100Meg 1
setplot noise1
wrdata spectrum.txt all
.endc
.end
