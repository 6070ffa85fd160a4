ophwin model bench: shaper and holder behind a preamplifier stand-in
.include @HEADER@
.include @NETLIST@

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xshp SUM SUM N2A N2A N2B N2B SHAPER_OUT VIN_REP VBL SHAPER_OUT IB_SHP VDDP VDDA VSSA ophwin_shaper

* next stage and pad, as in the channel
xdisl SHAPER_OUT VTHL DISC_L IB_DISL VDDA VSSA ophwin_discriminator
xdish SHAPER_OUT VTHH DISC_H IB_DISH VDDA VSSA ophwin_discriminator
Cpad SHAPER_OUT VSSA 1p
Cdisc_l DISC_L VSSA 20f
Cdisc_h DISC_H VSSA 20f

* preamplifier side of the summing node
* Cpz is 20 units of Cf to the preamplifier output, which sits near VIN_REP, and Mpz
* carries 19 times the strip leakage out of the node with about 0.6 uS at 1 nA.
XCPZ1 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ2 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ3 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ4 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ5 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ6 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ7 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ8 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ9 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ10 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ11 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ12 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ13 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ14 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ15 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ16 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ17 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ18 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ19 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCPZ20 SUM VIN_REP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
Impz SUM VSSA 19n
Rmpz SUM VIN_REP 1.6Meg
Cwire_sum SUM VSSA 20f

* VIN_REP from an lvt diode like the preamplifier's input device, fed from IB_PRE
XREP VIN_REP VIN_REP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=48 L=0.7 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
Vib_pre VIN_REP IB_PRE 0

* rails and tester levels
Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 0.5
Vssa VSSA 0 0
Vvbl vbl_src 0 0.3
Rvbl vbl_src VBL 10k
Cvbl VBL VSSA 2p
Vthl thl_src 0 1.5
Rthl thl_src VTHL 10k
Cthl VTHL VSSA 2p
Vthh thh_src 0 1.5
Rthh thh_src VTHH 10k
Cthh VTHH VSSA 2p

* a positive summing-node charge at 5 us and a negative one at 20 us, drawn out of and
* into the node as the preamplifier's output does
.param electron = 1.602176634e-19
Ipos SUM VSSA PULSE(0 {@POSITIVE@*electron/10n} 5u 1n 1n 9n 1)
Ineg VSSA SUM PULSE(0 {@NEGATIVE@*electron/10n} 20u 1n 1n 9n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) v(VBL) v(xshp.hold)
op
let hold_low = v(xshp.hold)
echo "hold_at_rest_v = $&hold_low"
alter Impz dc = 29n
op
let hold_high = v(xshp.hold)
echo "hold_at_more_current_v = $&hold_high"
alter Impz dc = 19n
tran 5n 40u 0 20n
wrdata @DATA@ v(SHAPER_OUT) v(VBL) v(xshp.hold)
.endc
.end
