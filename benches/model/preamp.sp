ophwin model bench: preamplifier, reset and pole-zero charge
.include @HEADER@
.include @NETLIST@

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xpre IN IN PZ VIN_REP VIN_REP IB_PRE IB_MF VDDP VSSA ophwin_preamp

Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vssa VSSA 0 0

* strip with its leakage and one charge
.param electron = 1.602176634e-19
Cstrip IN VSSA 3p
Ileak VSSA IN 1n
Iq VSSA IN PULSE(0 {@CHARGE@*electron/10n} 5u 1n 1n 9n 1)

* summing node held at VIN_REP, with the pole-zero current read in Vpz
Epz pz_held VSSA VIN_REP VSSA 1
Vpz pz_held PZ 0
Cwire_sum PZ VSSA 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(IN) v(xpre.out) i(Vpz)
op
let vds = v(IN) - v(xpre.out)
echo "preamp_vds_v = $&vds"
tran 2n 25u 0 20n
wrdata @DATA@ v(IN) v(xpre.out) i(Vpz)
.endc
.end
