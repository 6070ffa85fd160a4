ophwin model bench: discriminator offset and hysteresis
.include @HEADER@
.include @NETLIST@

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xdisl IN VTH DISC_L IB_DISL VDDA VSSA ophwin_discriminator
xdish IN VTH DISC_H IB_DISH VDDA VSSA ophwin_discriminator
Cdisc_l DISC_L VSSA 20f
Cdisc_h DISC_H VSSA 20f

Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 0.5
Vssa VSSA 0 0

* threshold at 0.5 V and a slow triangle of 20 mV about it, 1 mV/us
Vth th_src 0 0.5
Rth th_src VTH 10k
Cth VTH VSSA 2p
Vin in_src 0 PWL(0 0.49 2u 0.49 22u 0.51 42u 0.49)
Rin in_src IN 1k
Cin IN VSSA 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(IN) v(VTH) v(DISC_L) v(DISC_H)
tran 5n 42u 0 20n
wrdata @DATA@ v(IN) v(VTH) v(DISC_L) v(DISC_H)
.endc
.end
