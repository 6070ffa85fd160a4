* ophwin discriminator

.subckt ophwin_discriminator IN VTH OUT IB VDDA VSSA

* bias mirror, 10 uA from the bias block
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.3
XMT CS IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
XMTC CT IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21.2 ps=42.3

* threshold stage, gain 4
* The pair is lvt with its well on CS: a plain pfet_01v8 needs a VSG near 1 V, which leaves no
* room for the tail at IN = 0.78 V and VDDA = 1.71 V. 80 um2 a device gives 1.5 mV sigma.
XMA DA IN CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
XMB2 DB VTH CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5
XRA DA NC VSSA sky130_fd_pr__res_high_po w=1 l=110
XRB DB NC VSSA sky130_fd_pr__res_high_po w=1 l=110
* The shared resistor carries the constant tail current, so it lifts the common mode of DA and DB
* for the comparator without touching the differential gain.
XRC NC VSSA VSSA sky130_fd_pr__res_high_po w=1 l=8

* comparator, cross-coupled loads at half the diode size for extra gain
XMCA XA DA CT CT sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCB XB DB CT CT sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMDA XA XA VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB XB XB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXA XA XB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB XB XA VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis
* About 60 nA (1/170 of IB) is steered into the load on the winning side. That moves DB - DA by
* 2 mV each way, and because the bias current goes as 1/R the step tracks the load resistors.
XMH HS IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=8.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHA DA OUT HS VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHB DB OC HS VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage
XMOA YA XB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOB OC XA VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA YA YA VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB OC YA VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
XMNI OUT OC VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI OUT OC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ophwin_discriminator
