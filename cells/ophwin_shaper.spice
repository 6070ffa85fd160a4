* ophwin shaper: CR-(RC)^2 stages and baseline holder

* Two-stage amplifier with an nMOS input pair. The first stage is a
* current-mirror OTA whose output node is referred to VSSA, and the second
* stage is an nMOS common source under a pMOS source, so VDDA ripple reaches
* neither high-impedance node. k1 counts 2 uA tail units, k2 counts 4 uA
* output units, cc and rz set the Miller capacitor and its zero resistor.
.subckt ophwin_shaper_amp INP INN OUT VBN VBP VDDA VSSA k1=1 k2=1 cc=15.8 rz=20

* input pair and tail
XMT tail VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W={4*k1} L=2 nf=1 ad={1.16*k1} as={1.16*k1} pd={8*k1+0.58} ps={8*k1+0.58} $ 2 uA per k1 at the vbn density
XM1 d1 INP tail VSSA sky130_fd_pr__nfet_01v8 W={8*k1} L=1 nf=1 ad={2.32*k1} as={2.32*k1} pd={16*k1+0.58} ps={16*k1+0.58} $ weak inversion for gm, 1 uA a side per k1
XM2 d2 INN tail VSSA sky130_fd_pr__nfet_01v8 W={8*k1} L=1 nf=1 ad={2.32*k1} as={2.32*k1} pd={16*k1+0.58} ps={16*k1+0.58} $ matches XM1

* low-vt diode loads keep the pair drains above 1.1 V at VDDA = 1.71 V
XP1 d1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={4*k1} L=2 nf=1 ad={1.16*k1} as={1.16*k1} pd={8*k1+0.58} ps={8*k1+0.58} $ low-vt at 0.25 uA/um, VSG near 0.55 V
XP2 d2 d2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={4*k1} L=2 nf=1 ad={1.16*k1} as={1.16*k1} pd={8*k1+0.58} ps={8*k1+0.58} $ matches XP1
XP3 x d1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={4*k1} L=2 nf=1 ad={1.16*k1} as={1.16*k1} pd={8*k1+0.58} ps={8*k1+0.58} $ 1:1 copy of XP1
XP4 n1 d2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={4*k1} L=2 nf=1 ad={1.16*k1} as={1.16*k1} pd={8*k1+0.58} ps={8*k1+0.58} $ 1:1 copy of XP2

* output mirror at the current density of the second stage
XN3 x x VSSA VSSA sky130_fd_pr__nfet_01v8 W={2*k1} L=2 nf=1 ad={0.58*k1} as={0.58*k1} pd={4*k1+0.58} ps={4*k1+0.58} $ 0.5 uA/um like XM6, so n1 rests at x
XN4 n1 x VSSA VSSA sky130_fd_pr__nfet_01v8 W={2*k1} L=2 nf=1 ad={0.58*k1} as={0.58*k1} pd={4*k1+0.58} ps={4*k1+0.58} $ matches XN3

* second stage
XM6 OUT n1 VSSA VSSA sky130_fd_pr__nfet_01v8 W={8*k2} L=2 nf=1 ad={2.32*k2} as={2.32*k2} pd={16*k2+0.58} ps={16*k2+0.58} $ 4 uA per k2
XM7 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W={8*k2} L=2 nf=1 ad={2.32*k2} as={2.32*k2} pd={16*k2+0.58} ps={16*k2+0.58} $ 0.5 uA/um, the IB_SHP diode density

* compensation
XRZ n1 z VSSA sky130_fd_pr__res_high_po w=0.35 l={rz} $ zero placed near the output pole
XCC z OUT sky130_fd_pr__cap_mim_m3_1 w={cc} l={cc} $ sets the unity-gain frequency
.ends ophwin_shaper_amp

* Each loop has a joint at a pair of ports: the amplifiers' inverting gates
* (G1, G2A, G2B) and the holder's sense gates (SENSE) are ports of their own,
* which the channel joins to SUM, N2A, N2B and OUT. The stability bench
* probes every loop at its joint, in the drawn cell too.
.subckt ophwin_shaper SUM G1 N2A G2A N2B G2B SENSE VIN_REP VBL OUT IB_SHP
+ VDDP VDDA VSSA

* bias: local pMOS diode for IB_SHP and an nMOS line for the tails
XPB IB_SHP IB_SHP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at 0.5 uA/um
XPBN vbn IB_SHP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA for the tail line
XNBN vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA at 0.5 uA/um

* stage 1: charge amplifier held at VIN_REP
xamp1 VIN_REP G1 out1 vbn IB_SHP VDDA VSSA ophwin_shaper_amp k1=8 k2=1 cc=28 rz=20 $ 16 uA tail for low 1/f noise
XC1 SUM out1 sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 345 fF, 365 fF with its drawn wiring: charge gain 5.5, top plate on SUM
XR1A SUM r1a VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ ten 100 kohm units make R1
XR1B r1a r1b VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1C r1b r1c VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1D r1c r1d VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1E r1d r1e VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1F r1e r1f VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1G r1f r1g VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1H r1g r1h VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1I r1h r1i VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR1J r1i out1 VSSA sky130_fd_pr__res_high_po w=0.35 l=100

* stage 2a: inverting about VIN_REP
* Gain and time constant sit below 4.3 and 0.4 us because the amplifier
* bandwidth adds about 0.1 us of delay. The three stage capacitors were trimmed
* on the extracted shaper, whose wiring adds about 16.7 fF beside each of them
* and slows the amplifiers' outputs, for 40 uV/e and the schematic's 0.89 us
* of peaking at tt.
XR2AI1 out1 r2ai VSSA sky130_fd_pr__res_high_po w=0.35 l=97 $ two units, gain 4.14 with XR2AF
XR2AI2 r2ai N2A VSSA sky130_fd_pr__res_high_po w=0.35 l=97
XR2AF1 N2A r2af1 VSSA sky130_fd_pr__res_high_po w=0.35 l=100 $ eight 100 kohm units, 0.29 us with XC2A and its wiring
XR2AF2 r2af1 r2af2 VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR2AF3 r2af2 r2af3 VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR2AF4 r2af3 r2af4 VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR2AF5 r2af4 r2af5 VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR2AF6 r2af5 r2af6 VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR2AF7 r2af6 r2af7 VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XR2AF8 r2af7 out2a VSSA sky130_fd_pr__res_high_po w=0.35 l=100
XC2A N2A out2a sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 345 fF, trimmed like XC1
xamp2a VIN_REP G2A out2a vbn IB_SHP VDDA VSSA ophwin_shaper_amp k1=2 k2=1 cc=18 rz=45 $ zero on the second pole of the drawn output node, 74 deg or more

* baseline follower for the stage 2b reference divider
XBT bt IB_SHP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA tail
XB1 bd1 VBL bt bt sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-vt pair for a 0.3 V input
XB2 vblb vblb bt bt sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XB1
XBN1 bd1 bd1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA at 0.5 uA/um
XBN2 vblb bd1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XBN1

* reference divider, with the same 1 : 4.09 ratio as stage 2b
XRDT1 VIN_REP rdt1 VSSA sky130_fd_pr__res_high_po w=0.35 l=93 $ four units of the stage 2b input resistor
XRDT2 rdt1 rdt2 VSSA sky130_fd_pr__res_high_po w=0.35 l=93
XRDT3 rdt2 rdt3 VSSA sky130_fd_pr__res_high_po w=0.35 l=93
XRDT4 rdt3 vrefb VSSA sky130_fd_pr__res_high_po w=0.35 l=93
XRDB1 vrefb rdb1 VSSA sky130_fd_pr__res_high_po w=0.35 l=95 $ sixteen units of the stage 2b feedback resistor
XRDB2 rdb1 rdb2 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB3 rdb2 rdb3 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB4 rdb3 rdb4 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB5 rdb4 rdb5 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB6 rdb5 rdb6 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB7 rdb6 rdb7 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB8 rdb7 rdb8 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB9 rdb8 rdb9 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB10 rdb9 rdb10 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB11 rdb10 rdb11 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB12 rdb11 rdb12 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB13 rdb12 rdb13 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB14 rdb13 rdb14 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB15 rdb14 rdb15 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XRDB16 rdb15 vblb VSSA sky130_fd_pr__res_high_po w=0.35 l=95

* stage 2b: inverting, output resting at VBL
XR2BI1 out2a r2bi VSSA sky130_fd_pr__res_high_po w=0.35 l=93 $ two units, gain 4.09 with XR2BF
XR2BI2 r2bi N2B VSSA sky130_fd_pr__res_high_po w=0.35 l=93
XR2BF1 N2B r2bf1 VSSA sky130_fd_pr__res_high_po w=0.35 l=95 $ eight 95 kohm units, 0.28 us with XC2B and its wiring
XR2BF2 r2bf1 r2bf2 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XR2BF3 r2bf2 r2bf3 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XR2BF4 r2bf3 r2bf4 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XR2BF5 r2bf4 r2bf5 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XR2BF6 r2bf5 r2bf6 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XR2BF7 r2bf6 r2bf7 VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XR2BF8 r2bf7 OUT VSSA sky130_fd_pr__res_high_po w=0.35 l=95
XC2B N2B OUT sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 345 fF, trimmed like XC1
xamp2b vrefb G2B OUT vbn IB_SHP VDDA VSSA ophwin_shaper_amp k1=2 k2=2 cc=22.2 rz=25 $ 8 uA output stage for the 1.5 pF load

* holder bias: pMOS and nMOS lines of about 110 nA
XNN pn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 120 nA for the holder bias
XPN pn pn VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the holder pMOS line
XPR nr pn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.4 L=4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ about 110 nA into XNR
XNR nr nr VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.4 L=4 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ diode for the holder nMOS line

* hold capacitor and the device that feeds SUM
* The hold node is fed by nanoamperes and picoamperes, so a picoampere of leakage
* there moves the baseline by a fraction of a millivolt. The hold capacitor is
* therefore MIM and not a thin-oxide MOS capacitor.
* The XMH stack, its replica XHR and the hold capacitor are on VDDP. SUM rests one input
* VSG under VDDP, so the stack keeps at least 0.38 V and stays saturated at every corner
* and rail. From VDDA it would keep only 0.2 V at VDDP = 1.89 V with VDDA = 1.71 V.
XCH hold VDDP sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF, sets the holder's rates
* The long pMOS devices of the holder are stacks of L = 10 units. A single pfet_01v8
* of W = 0.42 and L = 20 sits where its model bin's Pclm is near zero (0.001 at tt),
* and at ss it goes negative: ngspice then evaluates NaN on a Newton step with a large
* drain voltage, and the operating point is lost at ss_hot and ss_cold. At L = 10 the
* same bin gives 0.35.
XMH1 mh1 hold VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four L = 10 units in series, L = 40, for low gm and noise
XMH2 mh hold mh1 VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3 mh3 hold mh VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH4 SUM hold mh3 VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Standing sink at SUM, so the holder can also take current out of the node
* when the strip leakage is near zero.
XMK1 SUM nr mk1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 nA standing sink, four L = 5 units (see XNS1)
XMK2 mk1 nr mk2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 mk2 nr mk3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 mk3 nr VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* restore: a one-sided transconductor
* Only the sense device's current above that of its VBL twin (mirrored through fd)
* raises the hold node, so the branch answers undershoot alone and its knee sits at
* the pair's own balance. A constant pull-down of about 85 pA sets how far the hold
* node moves during a pulse above VBL, and at rest the branch returns exactly that.
* After each pulse z and pd must climb back from the rail before the branch acts
* again. They are kept to a few femtofarads with narrow devices, so that this takes
* about a microsecond at the rest current of about 16 nA. The 1:192 mirror keeps the
* restore current of a deep undershoot small, so the hold node cannot be driven far
* past its level (the overshoot row). A cascode that capped the current instead put
* the noise of its bias line nr into the hold node (ENC 248 e against 179 e without it).
XPF ft IB_SHP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail
XF1 z SENSE ft VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, about 1.6 mV of offset
XF2 fd VBL ft VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XF1
XFD fd fd VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 um2 for about 0.5% mirror error
XFM z fd VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XFD
XND z z VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow for a high current density
XNM pd z VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1:8 by length
XPD pd pd VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow for a high current density
XPM hold pd VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=12 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1:24, 1:192 in all, sets the holder loop gain
XKP pd dn VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 90 pA keeper, so XPD is never fully off

* constant pull-down of the hold node, less the keeper's share through XPM
* An nfet_01v8 of W = 0.42 and L = 20 has a Pclm of 0.03 at tt that goes negative at
* ss_cold, as the pMOS above; the L = 20 nMOS devices here are four L = 5 units.
XNS1 ps nr ns1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 nA into XPS
XNS2 ns1 nr ns2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS3 ns2 nr ns3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS4 ns3 nr VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS ps ps VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide diode in weak inversion
XPT1 pt1 ps VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four L = 10 units, L = 40 in all, about 90 pA
XPT2 pt ps pt1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3 pt3 ps pt VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4 dn ps pt3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN1 dn dn VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the pull-down
XDN2 hold dn VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy into the hold node

* pulse detector
* The sense side has four units and the VBL side three, so the detector trips above
* VBL with no reference of its own: 16 mV above the rest level at tt, 9.6 mV in the
* worst of 30 mismatch samples (make holder-trip). The units share one
* geometry, because devices of W = 5 and 7 um fall in model bins whose thresholds
* differ by more than that offset. The detector drives the time-out below. It does
* not gate the 85 pA pull-down: a switch in the pull-down's source took the charge of
* that node out of the hold node at every pulse, which moved the 1 ms train further
* than the pull-down itself.
XDT dt IB_SHP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA tail
XD1A dd SENSE dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense side, four units
XD1B dd SENSE dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1C dd SENSE dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1D dd SENSE dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2A dq VBL dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VBL side, three units
XD2B dq VBL dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2C dq VBL dt VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDM1 dd dd VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, 16 um2
XDM2 dq dd VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XDM1
XDC quiet dq VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage
XDL quiet IB_SHP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.25 uA load

* time-out
* An output that stays above the trip level for about 60 us is no pulse but a
* baseline far too high (after power-up, or after a long overload). Random pulses
* at 200 kHz keep it above the trip for 20 us now and then, but not for 60 us. The
* strong pull-down below then brings it back until the output falls below the trip.
XTC1 tc pn VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charging current, two L = 10 units
XTC2 late pn tc VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTR late quiet VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the time-out below the trip
XCTO late VSSA sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, about 60 us
XIP1 lateb late VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long devices limit the current of the slow input
XIN1 lateb late VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 ready lateb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 ready lateb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3 busy quiet VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 busy quiet VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* strong pull-down with a floor
* A pMOS pair compares the hold node with the replica XHR and hands its tail to the
* pull-down mirror while the hold node is above the replica level. With the output held
* high for 500 us (make holder-overload) the hold node still falls past that level to a
* few millivolts, because the pull-down fades only slowly below it. Stage 1 then keeps
* over 0.5 V to its rails, so the loop never reaches the state where its sign turns, and
* the baseline returns once the overload ends.
XCT ct pn VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 20 nA
XCA VSSA hold ct VDDP sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the tail once hold falls below the floor, in the stack's VDDP well
XCB cm hr ct VDDP sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XCA
XCM1 cm cm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode of the pull-down mirror
XCM2 sa cm VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1:1 copy
* The switch that closes at every pulse (busy) sits on the mirror's side, so that its
* node sc, with the wiring to the time-out row, shares charge with sa and never with
* the hold node. With busy on the hold side the 25 fF of sc took charge out of the hold
* node at each pulse: -70 e of baseline 24 us after one pulse at tt, extracted.
XSR hold ready sc VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ past the time-out
XSS sc busy sa VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and while tripped
XHR1 hr1 hr VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica of the XMH stack, its gates on hr
XHR2 hr2 hr hr1 VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR3 hr3 hr hr2 VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHR4 hr hr hr3 VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the diode end
XHN hr nr VSSA VSSA sky130_fd_pr__nfet_01v8 W=2.1 L=4 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ sets the floor about 200 mV under the rest level at tt
.ends ophwin_shaper
