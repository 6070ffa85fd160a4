ophwin model bench: injector step and plate return
.include @HEADER@
.include @NETLIST@

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xinj CODE3 CODE2 CODE1 CODE0 STROBE OUT VCAL IB_INJ VDDA VSSA ophwin_injector
Ccal VCAL VSSA 1p

Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 0.5
Vssa VSSA 0 0

* output held at the preamplifier's input level, its charge integrated on 1 fF
Vout out_src 0 1.25
Vprobe out_src OUT 0
Fq VSSA QINJ Vprobe 1
Cq QINJ VSSA 1f
Rq QINJ VSSA 1e15

* code 15, strobed for 10 us from 2 us
Vcode3 CODE3 VSSA {vdd_dig}
Vcode2 CODE2 VSSA {vdd_dig}
Vcode1 CODE1 VSSA {vdd_dig}
Vcode0 CODE0 VSSA {vdd_dig}
Vstrobe STROBE VSSA PWL(0 0 2u 0 2.001u {vdd_dig} 12u {vdd_dig} 12.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(STROBE) v(QINJ)
tran 5n 15u 0 20n
wrdata @DATA@ v(STROBE) v(QINJ)
.endc
.end
