* ophwin discriminator

.subckt ophwin_discriminator IN VTH OUT IB VDDA VSSA

* bias mirror, 10 uA from the bias block
* diode W/L 20 keeps IB near 0.6 V, tail 2x for the 20 uA stage, 1x for the comparator
XMBIAS IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL TAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCTAIL CTAIL IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* threshold stage, gain 4
* The pair is lvt with its well on TAIL. A plain pfet_01v8 needs a VSG near 1 V, which leaves no
* room for the tail at IN = 0.78 V and VDDA = 1.71 V. 80 um2 a device gives 1.5 mV sigma.
XMIN DIN IN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMREF DREF VTH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads, 36 kohm for gm x R = 4 at 10 uA a side
* Since the bias current goes as 1/R, the gain follows a resistor ratio and not the poly corner.
XRIN DIN SHIFT VSSA sky130_fd_pr__res_high_po w=1 l=110
XRREF DREF SHIFT VSSA sky130_fd_pr__res_high_po w=1 l=110

* common-mode lift, 2.9 kohm
* It carries the constant tail current, so it raises DIN and DREF by 60 mV for the comparator
* without touching the differential gain.
XRSHIFT SHIFT VSSA VSSA sky130_fd_pr__res_high_po w=1 l=8

* comparator pair, lvt for headroom with its gates near 0.4 V
* 32 um2 a device and 8 um2 loads: at 8 and 2 um2 the comparator's offset, divided by the
* stage gain of 4, still took the channel's dispersion past 100 e.
XMCIN CMPA DIN CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCREF CMPB DREF CTAIL CTAIL sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* comparator loads, cross-coupled pair at half the diode size
* The cross pair doubles the gain without a latch. Hysteresis comes from the steered current below,
* because a latch ratio near 1 moved the hysteresis from 2 to 9 mV over corners.
XMDA CMPA CMPA VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB CMPB CMPB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXA CMPA CMPB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXB CMPB CMPA VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis, 60 nA (1/170 of IB) steered into the load on the winning side
* This moves DREF - DIN by 3 mV each way, about 6 mV of hysteresis at the comparator input,
* and the step tracks the load resistors.
* W = 2, L = 17 rather than W = 1, L = 8.5: at W = 1 the model bin's Pclm is 0.005 at tt
* and negative at ss_cold, where ngspice then evaluates NaN on a Newton step.
XMHYST HYST IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=17 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIN DIN OUT HYST VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHREF DREF COMP HYST VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, 1:1 copies of the comparator loads
XMOA MIRROR CMPB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOB COMP CMPA VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA MIRROR MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB COMP MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter, minimum L for 20 fF
XMNOUT OUT COMP VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOUT OUT COMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ophwin_discriminator
