ophwin shaper ripple bench: 20 mV pp, 1 MHz on VDDA, a charge into the summing node
.include cells/ophwin_bias.spice
.include cells/ophwin_discriminator.spice

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xshp SUM SUM N2A N2A N2B N2B SHAPER_OUT VIN_REP VBL SHAPER_OUT IB_SHP VDDP VDDA VSSA ophwin_shaper

* next stage and pad, as in the channel
xdisl SHAPER_OUT VTHL DISC_L IB_DISL VDDA VSSA ophwin_discriminator
xdish SHAPER_OUT VTHH DISC_H IB_DISH VDDA VSSA ophwin_discriminator
Cpad SHAPER_OUT VSSA 1p
Cdisc_l DISC_L VSSA 20f
Cdisc_h DISC_H VSSA 20f

* preamplifier side of the summing node
* Cpz is 20 units of Cf to the preamplifier output, which sits near VIN_REP. Mpz carries
* 19 times the strip leakage out of the node, with about 0.6 uS of conductance at 1 nA.
* Without that conductance the operating point at ss_hot landed with the output railed.
.param leakage = 1n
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
Impz SUM VSSA {19*leakage}
Rmpz SUM VIN_REP 1.6Meg
Cwire_sum SUM VSSA 20f

* VIN_REP level
* The preamplifier's input sits one VSG of its lvt input device below VDDP. A diode of
* the same device near the same current density, fed from IB_PRE, gives that level within
* 8 mV at every corner.
XREP VIN_REP VIN_REP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=48 L=0.7 nf=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
Vib_pre VIN_REP IB_PRE 0

* rails, ripple on VDDA from 20 us to 40 us
Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vdda vdda_src vdda_ripple {vdd}
Vripple vdda_ripple 0 PULSE(0 20m 20u 5n 5n 495n 1u 20)
Rdda vdda_src VDDA 0.5
Vssa VSSA 0 0

* tester levels; the low threshold goes to 1,500 e once the gain is known
Vvbl vbl_src 0 0.3
Rvbl vbl_src VBL 10k
Cvbl VBL VSSA 2p
Vthl thl_src 0 1.5
Rthl thl_src VTHL 10k
Cthl VTHL VSSA 2p
Vthh thh_src 0 1.5
Rthh thh_src VTHH 10k
Cthh VTHH VSSA 2p


* gain pulse at 5 us: the summing-node image of 9,000 e at the strip, Cpz / Cf = 20 times
* the charge, drawn out of the node as the preamplifier's falling output does
.param electron = 1.602176634e-19
.param width = 10n
Isig SUM VSSA PULSE(0 {20*9000*electron/width} 5u 1n 1n {width-1n} 1)

* The bench keeps the configuration's gmin of 1e-15 S. The 1e-12 S it once needed at
* ss_hot and ss_cold went with the holder's L = 20 pMOS devices (see the design notes),
* and with 1e-12 S the operating point at tt and ff_cold then came from the transient
* fallback, with the output 270 mV above VBL.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) v(DISC_L)
stop when time > 14u
tran 5n 40u 0 20n
meas tran cal_base avg v(SHAPER_OUT) from=3u to=5u
meas tran cal_peak max v(SHAPER_OUT) from=5u to=12u
let gain_v = (cal_peak - cal_base) / 9000
let thr_low = cal_base + 1500 * gain_v
alter Vthl = $&thr_low
delete all
resume
wrdata ripple.txt v(SHAPER_OUT) v(DISC_L)
echo "ripple_base_v = $&cal_base"
echo "ripple_gain_v = $&gain_v"
.endc
.end
