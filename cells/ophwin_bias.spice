* ophwin bias reference

.subckt ophwin_bias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ

* pMOS mirror, unit W=2 L=4
XM3 VN VP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 VP VP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core, weak inversion, K = 8
* No cascodes here: the pfet VSG of about 1.2 V puts VP within 50 mV of VN, so M1 and M2 already
* see nearly equal VDS. L=2 keeps the supply sensitivity through DIBL near 1%.
XM1 VN VN VSSA VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2A VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2B VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2C VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2D VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2E VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2F VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2G VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XM2H VP VN NR VSSA sky130_fd_pr__nfet_01v8 W=24 L=2 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2
XR1 NR VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=146

* start-up
* The diode conducts only in the dead state (VP at the rail, VN at ground). Running, VP sits
* within 0.25 V of VN and the diode carries no current worth counting.
XMS VP VP VN VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_vn VN VSSA 20f

* master of the output mirrors, 2 uA
XM6A VM VP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6B VM VP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMC VM VCO NM VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMM NM VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* output cascode bias
XM7 VCO VP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7D VCO VCO VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* outputs, unit 1 uA = W=2 L=2 under W=2 L=0.5
XMPRE NPRE VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=40 L=2 nf=20 ad=5.8 as=6.09 pd=44.2 ps=46.4
XMPREC IB_PRE VCO NPRE VSSA sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=20 ad=5.8 as=6.09 pd=44.2 ps=46.4
XMMF NMF VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMFC IB_MF VCO NMF VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSHP NSHP VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMSHPC IB_SHP VCO NSHP VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMDISL NDISL VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMDISLC IB_DISL VCO NDISL VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMDISH NDISH VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMDISHC IB_DISH VCO NDISH VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMINJ NINJ VM VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5
XMINJC IB_INJ VCO NINJ VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=2.9 as=3.19 pd=23.2 ps=25.5

.ends ophwin_bias
