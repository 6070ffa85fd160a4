* ophwin charge injector

.subckt ophwin_injector CODE3 CODE2 CODE1 CODE0 STROBE OUT VCAL IB VDDA VSSA

* ladder current, 10 uA from the bias block
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=10 ad=5.8 as=6.96 pd=46.6 ps=55.9
XML VCAL IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=4 nf=10 ad=5.8 as=6.96 pd=46.6 ps=55.9

* ladder, 1.2 kohm a step, tap 0 is VSSA
* Every step is the same resistor with its head on the upper end, so the heads add to the steps evenly.
XR1 T1 VSSA VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR2 T2 T1 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR3 T3 T2 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR4 T4 T3 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR5 T5 T4 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR6 T6 T5 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR7 T7 T6 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR8 T8 T7 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR9 T9 T8 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR10 T10 T9 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR11 T11 T10 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR12 T12 T11 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR13 T13 T12 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR14 T14 T13 VSSA sky130_fd_pr__res_high_po w=2 l=6.17
XR15 VCAL T14 VSSA sky130_fd_pr__res_high_po w=2 l=6.17

* code inverters
XMIN0 CODEB0 CODE0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP0 CODEB0 CODE0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN1 CODEB1 CODE1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1 CODEB1 CODE1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN2 CODEB2 CODE2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 CODEB2 CODE2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN3 CODEB3 CODE3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 CODEB3 CODE3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tap tree, CODE0 nearest the ladder
XMT0_0 A0 CODEB0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_1 A0 CODE0 T1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_2 A1 CODEB0 T2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_3 A1 CODE0 T3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_4 A2 CODEB0 T4 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_5 A2 CODE0 T5 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_6 A3 CODEB0 T6 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_7 A3 CODE0 T7 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_8 A4 CODEB0 T8 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_9 A4 CODE0 T9 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_10 A5 CODEB0 T10 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_11 A5 CODE0 T11 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_12 A6 CODEB0 T12 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_13 A6 CODE0 T13 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_14 A7 CODEB0 T14 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_15 A7 CODE0 VCAL VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_0 B0 CODEB1 A0 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_1 B0 CODE1 A1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_2 B1 CODEB1 A2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_3 B1 CODE1 A3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_4 B2 CODEB1 A4 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_5 B2 CODE1 A5 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_6 B3 CODEB1 A6 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_7 B3 CODE1 A7 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_0 C0 CODEB2 B0 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_1 C0 CODE2 B1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_2 C1 CODEB2 B2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2_3 C1 CODE2 B3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_0 TAP CODEB3 C0 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3_1 TAP CODE3 C1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe switch and half-size dummy
XMSI STROBEB STROBE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSIP STROBEB STROBE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS PLATE STROBE TAP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD PLATE STROBEB PLATE VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* injection and hold capacitors
XCINJ OUT PLATE sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCHOLD PLATE VSSA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* return current, 10 uA / 50 / 25 / 30 = 0.27 nA
* Each ratio is built from equal units in parallel against the same units in series, so all the
* devices of one stage sit at the same L and weak-inversion Vt shifts with L do not enter.
XMR1_0 SP0 IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1_1 SP1 IB SP0 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1_2 SP2 IB SP1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1_3 SP3 IB SP2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1_4 NR1 IB SP3 VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1D NR1 NR1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=4 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
XMR2_0 SN0 NR1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2_1 SN1 NR1 SN0 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2_2 SN2 NR1 SN1 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2_3 SN3 NR1 SN2 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2_4 PR2 NR1 SN3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2D PR2 PR2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=4 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
XMR3_0 SQ0 PR2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3_1 SQ1 PR2 SQ0 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3_2 SQ2 PR2 SQ1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3_3 SQ3 PR2 SQ2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3_4 SQ4 PR2 SQ3 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3_5 NR3 PR2 SQ4 VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3D NR3 NR3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRS PLATE NR3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ophwin_injector
