* ophwin charge injector

.subckt ophwin_injector CODE3 CODE2 CODE1 CODE0 STROBE OUT VCAL IB VDDA VSSA

* ladder current, 9.3 uA, L=4 for the 1.4 V of VSD difference
XMBIAS IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLADDER VCAL IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ladder, 15 steps of 1.2 kohm (11.2 mV at 9.3 uA), tap 0 is VSSA
* Every step is the same resistor with its head on the upper end, so the heads add to every step alike.
* w=2.85 is a width that Magic's res_high_po generator draws, and l=9.3 keeps the 1.2 kohm.
XR1 T1 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR2 T2 T1 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR3 T3 T2 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR4 T4 T3 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR5 T5 T4 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR6 T6 T5 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR7 T7 T6 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR8 T8 T7 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR9 T9 T8 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR10 T10 T9 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR11 T11 T10 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR12 T12 T11 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR13 T13 T12 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR14 T14 T13 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3
XR15 VCAL T14 VSSA sky130_fd_pr__res_high_po w=2.85 l=9.3

* code inverters, minimum size
XMCODEN0 CODEB0 CODE0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODEP0 CODEB0 CODE0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCODEN1 CODEB1 CODE1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODEP1 CODEB1 CODE1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCODEN2 CODEB2 CODE2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODEP2 CODEB2 CODE2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCODEN3 CODEB3 CODE3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODEP3 CODEB3 CODE3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap tree, CODE0 nearest the ladder
* W=1 keeps four switches in series near 6 kohm, small against the ladder
XMTREE0_0 A0 CODEB0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_1 A0 CODE0 T1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_2 A1 CODEB0 T2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_3 A1 CODE0 T3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_4 A2 CODEB0 T4 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_5 A2 CODE0 T5 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_6 A3 CODEB0 T6 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_7 A3 CODE0 T7 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_8 A4 CODEB0 T8 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_9 A4 CODE0 T9 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_10 A5 CODEB0 T10 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_11 A5 CODE0 T11 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_12 A6 CODEB0 T12 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_13 A6 CODE0 T13 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_14 A7 CODEB0 T14 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE0_15 A7 CODE0 VCAL VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_0 B0 CODEB1 A0 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_1 B0 CODE1 A1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_2 B1 CODEB1 A2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_3 B1 CODE1 A3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_4 B2 CODEB1 A4 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_5 B2 CODE1 A5 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_6 B3 CODEB1 A6 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE1_7 B3 CODE1 A7 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE2_0 C0 CODEB2 B0 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE2_1 C0 CODE2 B1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE2_2 C1 CODEB2 B2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE2_3 C1 CODE2 B3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE3_0 TAP CODEB3 C0 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTREE3_1 TAP CODE3 C1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe inverter, minimum size
XMSTROBEN STROBEB STROBE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTROBEP STROBEB STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* plate switch and half-size dummy
* L=0.3 halves the off leakage into the plate. The dummy takes back the half of the channel
* charge that the switch leaves on the plate, so about 10 e reach OUT.
XMSWITCH PLATE STROBE TAP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUMMY PLATE STROBEB PLATE VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injection capacitor, 10 fF, top plate on OUT
XCINJ OUT PLATE sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* plate hold capacitor, 1 pF
XCHOLD PLATE VSSA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* return current, 9.3 uA / 50 / 25 / 45
* Each ratio sets parallel units against the same units in series, so one stage has one L and the
* weak-inversion Vt shift with L does not enter. The stacks run about 1.5x above the nominal ratio,
* 0.25 nA at typical, which returns code 15's 168 mV in 0.67 ms and shows 2.5 pA at OUT.
XMRET1_0 STACK1_0 IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRET1_1 STACK1_1 IB STACK1_0 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRET1_2 STACK1_2 IB STACK1_1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRET1_3 STACK1_3 IB STACK1_2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRET1_4 RETURN1 IB STACK1_3 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRET1D RETURN1 RETURN1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=4 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRET2_0 STACK2_0 RETURN1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET2_1 STACK2_1 RETURN1 STACK2_0 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET2_2 STACK2_2 RETURN1 STACK2_1 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET2_3 STACK2_3 RETURN1 STACK2_2 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET2_4 RETURN2 RETURN1 STACK2_3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET2D RETURN2 RETURN2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=4 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRET3_0 STACK3_0 RETURN2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_1 STACK3_1 RETURN2 STACK3_0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_2 STACK3_2 RETURN2 STACK3_1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_3 STACK3_3 RETURN2 STACK3_2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_4 STACK3_4 RETURN2 STACK3_3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_5 STACK3_5 RETURN2 STACK3_4 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_6 STACK3_6 RETURN2 STACK3_5 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_7 STACK3_7 RETURN2 STACK3_6 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3_8 RETURN3 RETURN2 STACK3_7 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRET3D RETURN3 RETURN3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRETURN PLATE RETURN3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ophwin_injector
