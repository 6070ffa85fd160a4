* ophwin bias reference

.subckt ophwin_bias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ

* core mirror, L=4 for a 1:1 ratio within a few %, in the 1 uA units of every copy
XMP1A GATEN GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1B GATEN GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1C GATEN GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1D GATEN GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2A GATEP GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B GATEP GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2C GATEP GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2D GATEP GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core, W/L = 12 for weak inversion at 1 uA, K = 8, four 1 uA units a side
* No cascodes: the pfet VSG of about 1.2 V puts GATEP within 0.1 V of GATEN, so both sides see
* nearly the same VDS. L=2 keeps the supply sensitivity through DIBL near 2% over the rail range.
XMN1 GATEN GATEN VSSA VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2A GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2B GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2C GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2D GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2E GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2F GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2G GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMN2H GATEP GATEN DEGEN VSSA sky130_fd_pr__nfet_01v8 W=96 L=2 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58

* degeneration, 17 kohm for UT ln(8) / R = 4 uA
* At 4 uA the core's relative current noise, which the master and the preamplifier's
* load copy, is a quarter of what it was at 1 uA.
XRCORE DEGEN VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=36.5
Cwire_gate GATEN VSSA 20f

* start-up, lvt diode
* Dead, the pMOS diode still holds GATEP one |VTP| below the rail, only about 0.7 V above GATEN at
* ss and 0 C, which a plain nfet hardly conducts. Running, the diode sees under 0.1 V and carries
* no measurable current.
XMSTART GATEP GATEP GATEN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master of the output mirrors, 8 uA
* The load and sink of the preamplifier copy this branch 10 times over, so it runs at 8 uA
* and 64 um2 to keep its share of the ENC small.
XMMASTERPA MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPB MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPC MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPD MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPE MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPF MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPG MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERPH MASTER GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMASTERC MASTER CASCODE MASTERS VSSA sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMMASTER MASTERS MASTER VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output cascode bias, W/L = 1/4 puts the mirror drains near 0.25 V
XMCASP CASCODE GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCASN CASCODE CASCODE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* outputs, unit 1 uA = W=2 L=2 mirror under a W=2 L=0.5 cascode
* The cascode holds each current within 1.5% from 0.4 V to the rail.
XMOUT_PRE SOURCE_PRE MASTER VSSA VSSA sky130_fd_pr__nfet_01v8 W=40 L=2 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCAS_PRE IB_PRE CASCODE SOURCE_PRE VSSA sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMOUT_SHP SOURCE_SHP MASTER VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS_SHP IB_SHP CASCODE SOURCE_SHP VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOUT_DISL SOURCE_DISL MASTER VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS_DISL IB_DISL CASCODE SOURCE_DISL VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOUT_DISH SOURCE_DISH MASTER VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCAS_DISH IB_DISH CASCODE SOURCE_DISH VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CTAT loop, I = VGS(XMCA) / RCT
XMCPD CTP CTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPM CTD CTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA CTD CTA VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCB CTP CTD CTA VSSA sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRCT1 CTA RCT1 VSSA sky130_fd_pr__res_high_po w=0.69 l=175
XRCT2 RCT1 RCT2 VSSA sky130_fd_pr__res_high_po w=0.69 l=175
XRCT3 RCT2 RCT3 VSSA sky130_fd_pr__res_high_po w=0.69 l=175
XRCT4 RCT3 RCT4 VSSA sky130_fd_pr__res_high_po w=0.69 l=175
XRCT5 RCT4 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=175
XMCSTART CTP CTP CTD VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_MF, PTAT and CTAT shares summed
XMMFP1 SUMMF GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMFP2 SUMMF GATEP VDDP VDDP sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMFC1 SUMMF CTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFC2 SUMMF CTP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFSC SUMMF CASCODE SUMMFS VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMFS1 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS2 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS3 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS4 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS5 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS6 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS7 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS8 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS9 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMFS10 SUMMFS SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IB_MF output, 2.2 units of the sum: the fifth of a unit is five units in series
* With 2 units the worst of 30 mismatch samples at ss_cold read 1.22 nA on one draw,
* under the 1.29 nA the reset must carry; the 10% more costs about 4 e of ENC at tt.
XMOUT_MF1 SOURCE_MF SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_MF2 SOURCE_MF SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_MF3A SOURCE_MF SUMMF MF3_1 VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_MF3B MF3_1 SUMMF MF3_2 VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_MF3C MF3_2 SUMMF MF3_3 VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_MF3D MF3_3 SUMMF MF3_4 VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_MF3E MF3_4 SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCAS_MF IB_MF CASCODE SOURCE_MF VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder current, 20.5 units of the sum for 9.3 uA
* With 22 units (10 uA) the extracted injector gave 802 e a step at tt, because its
* wiring adds to the 10 fF. The half unit is two units in series.
* The ladder step is this current times a res_high_po unit, so a current that goes as a
* temperature-flat voltage over res_high_po keeps the injector's step flat over
* temperature and the resistor corner.
XMOUT_INJ1 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ2 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ3 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ4 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ5 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ6 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ7 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ8 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ9 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ10 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ11 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ12 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ13 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ14 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ15 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ16 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ17 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ18 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ19 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ20 SOURCE_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ21 SOURCE_INJ SUMMF HALF_INJ VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT_INJ22 HALF_INJ SUMMF VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCAS_INJ IB_INJ CASCODE SOURCE_INJ VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends ophwin_bias
