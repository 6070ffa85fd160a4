ophwin stability bench: loop gains at the cell joints and the closed-loop response to a strip charge
.include benches/common/fixture.inc
.include benches/common/levels.inc

* channel with each joint taken out to a probe
xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xpre IN G_PRE PZ VIN_REP G_REP IB_PRE IB_MF VDDP VSSA ophwin_preamp
Cwire_sum PZ VSSA 20f
xshp PZ G1 N2A G2A N2B G2B SENSE VIN_REP VBL SHAPER_OUT IB_SHP VDDP VDDA VSSA ophwin_shaper
xdisl SHAPER_OUT VTHL DISC_L IB_DISL VDDA VSSA ophwin_discriminator
xdish SHAPER_OUT VTHH DISC_H IB_DISH VDDA VSSA ophwin_discriminator
xinj CODE3 CODE2 CODE1 CODE0 STROBE IN VCAL IB_INJ VDDA VSSA ophwin_injector

* joint probes
* A 0 V source runs from each loop's return node to its gate port, so every loop stays
* closed at DC and keeps its loading. The voltage run sets the source's AC level and the
* current run sets that of the current source into the return node.
Vp_preamp IN G_PRE DC 0 AC 0
Ip_preamp VSSA IN DC 0 AC 0
Vp_buffer VIN_REP G_REP DC 0 AC 0
Ip_buffer VSSA VIN_REP DC 0 AC 0
Vp_stage1 PZ G1 DC 0 AC 0
Ip_stage1 VSSA PZ DC 0 AC 0
Vp_stage2a N2A G2A DC 0 AC 0
Ip_stage2a VSSA N2A DC 0 AC 0
Vp_stage2b N2B G2B DC 0 AC 0
Ip_stage2b VSSA N2B DC 0 AC 0
Vp_holder SHAPER_OUT SENSE DC 0 AC 0
Ip_holder VSSA SHAPER_OUT DC 0 AC 0

* strip charge for the closed-loop check, 9,000 e in 10 ns at 1 us
.param electron = 1.602176634e-19
Icharge VSSA IN PULSE(0 {9000*electron/10n} 1u 1n 1n 9n 1)

* parks the output below VBL for the holder's states: the hold node is forced at DC
* through 1e12 H, which is open at the loop's frequencies. Between those runs 100 Gohm
* ties the hold node to 0.6 V: the free hold node gives no operating point at ss_cold,
* and 1 Gohm gives none at ss_hot. Against the holder loop's conductance of about 1 uS
* the tie moves the rest level by a few microvolts.
V_hold hold_force VSSA DC 0.6
R_hold hold_force hold_series 1e11
L_hold hold_series xshp.hold 1e12

* The holder's sweeps do not converge at ss_hot with the low gmin of the other benches;
* a gmin of 1e-12 S moves the rest level by about 1 mV, which the loop gains do not see.
.options gmin=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* preamp loop
alter Vp_preamp acmag = 1
ac dec 20 1 1g
let tv = -v(IN)/v(G_PRE)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_preamp_v.txt tv_re tv_im
alter Vp_preamp acmag = 0
alter Ip_preamp acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_preamp))/i(Vp_preamp)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_preamp_i.txt ti_re ti_im
alter Ip_preamp acmag = 0

* VIN_REP buffer loop
alter Vp_buffer acmag = 1
ac dec 20 1 1g
let tv = -v(VIN_REP)/v(G_REP)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_buffer_v.txt tv_re tv_im
alter Vp_buffer acmag = 0
alter Ip_buffer acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_buffer))/i(Vp_buffer)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_buffer_i.txt ti_re ti_im
alter Ip_buffer acmag = 0

* stage1 loop
alter Vp_stage1 acmag = 1
ac dec 20 1 1g
let tv = -v(PZ)/v(G1)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_stage1_v.txt tv_re tv_im
alter Vp_stage1 acmag = 0
alter Ip_stage1 acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_stage1))/i(Vp_stage1)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_stage1_i.txt ti_re ti_im
alter Ip_stage1 acmag = 0

* stage2a loop
alter Vp_stage2a acmag = 1
ac dec 20 1 1g
let tv = -v(N2A)/v(G2A)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_stage2a_v.txt tv_re tv_im
alter Vp_stage2a acmag = 0
alter Ip_stage2a acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_stage2a))/i(Vp_stage2a)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_stage2a_i.txt ti_re ti_im
alter Ip_stage2a acmag = 0

* stage2b loop
alter Vp_stage2b acmag = 1
ac dec 20 1 1g
let tv = -v(N2B)/v(G2B)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_stage2b_v.txt tv_re tv_im
alter Vp_stage2b acmag = 0
alter Ip_stage2b acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_stage2b))/i(Vp_stage2b)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_stage2b_i.txt ti_re ti_im
alter Ip_stage2b acmag = 0

* holder loop at rest
alter Vp_holder acmag = 1
ac dec 20 1 1g
let tv = -v(SHAPER_OUT)/v(SENSE)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_holder_v.txt tv_re tv_im
alter Vp_holder acmag = 0
alter Ip_holder acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_holder))/i(Vp_holder)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_holder_i.txt ti_re ti_im
alter Ip_holder acmag = 0

* holder loop with the output 10 and 20 mV below VBL
* VBL draws no current, so the pin sits at the 0.30 V of its source
set level_10 = 0.29
set level_20 = 0.28
* The sweep starts from the rest level of the hold node, forced there, and runs down in
* 2.5 mV steps, so every point continues from a converged neighbour. Sweeps from a hold
* level that turns the holder's device off stopped at 0.63 and 0.705 V at ss_hot, and
* at ss_cold a sweep 40 mV long stopped at 0.461 V, well past the two levels it needs.
* Each point costs a gmin stepping (about 2 s). At tt the 0.5 mV steps put the levels
* at 0.599186 and 0.596063 V and the 2.5 mV steps within 3 uV of both.
op
let rest_hold = v(xshp.hold)
let sweep_end = rest_hold - 25e-3
alter V_hold dc = $&rest_hold
alter R_hold = 1
dc V_hold $&rest_hold $&sweep_end -2.5m
meas dc coarse_10 when v(SHAPER_OUT)=$level_10 cross=1
meas dc coarse_20 when v(SHAPER_OUT)=$level_20 cross=1
set coarse_10 = $&coarse_10
set coarse_20 = $&coarse_20

* 10 mV below VBL
alter V_hold dc = $coarse_10
alter Vp_holder acmag = 1
ac dec 20 1 1g
let tv = -v(SHAPER_OUT)/v(SENSE)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_holder_below_10_v.txt tv_re tv_im
alter Vp_holder acmag = 0
alter Ip_holder acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_holder))/i(Vp_holder)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_holder_below_10_i.txt ti_re ti_im
alter Ip_holder acmag = 0

* 20 mV below VBL
alter V_hold dc = $coarse_20
alter Vp_holder acmag = 1
ac dec 20 1 1g
let tv = -v(SHAPER_OUT)/v(SENSE)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_holder_below_20_v.txt tv_re tv_im
alter Vp_holder acmag = 0
alter Ip_holder acmag = 1
ac dec 20 1 1g
let ti = (1 - i(Vp_holder))/i(Vp_holder)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_holder_below_20_i.txt ti_re ti_im
alter Ip_holder acmag = 0

* closed-loop response, with the hold node tied by 100 Gohm again
* The 1e12 H choke stalls the transient's first step, so it goes to 1 uH here: the tie
* to 10 pF is then a 1 s time constant against the 9 us run.
alter V_hold dc = 0.6
alter R_hold = 1e11
alter L_hold = 1u
save v(xpre.out) v(xshp.out1) v(SHAPER_OUT)
tran 1n 9u 0 5n
wrdata step.txt v(xpre.out) v(xshp.out1) v(SHAPER_OUT)
.endc
.end
