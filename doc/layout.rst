Layout
======

Every drawn cell has a Magic script in layout/ that places the kit's generated devices,
wires them and writes build/gds/CELL.gds (``make layout``). The script runs Magic's full
DRC deck before it writes the GDS and prints the count as ``DRC_TOTAL``. The pictures
below are rendered from those GDS files by ``make layout-png`` (ophwin/layout_png.py).

Injector
--------

.. image:: ophwin_injector_layout.png
   :width: 600

The cell is 82.4 um by 86.4 um (7,123 um2) inside a p-tap guard ring on VSSA. The script
is layout/ophwin_injector.tcl. From the bottom up:

======================  ================================================================
Region                  Contents
======================  ================================================================
MIM                     CHOLD (22.21 um) at the left, CINJ between two dummies at the right
Tap tree                16, 8, 4 and 2 switches in four rows, XMSWITCH and XMDUMMY below
Inverters               the four code inverters and the strobe inverter, left of the tree
Ladder                  XR1 to XR15 in one row above the tree
Return path, nMOS       XMRET2 stack, XMRET1D, XMRET3D and XMRETURN at the top left
pMOS                    XMLADDER, XMBIAS, the XMRET1 stack with XMRET2D, the XMRET3 stack
======================  ================================================================

The ladder's taps sit right above the first tree row. Tap k joins fingers k and k+1, at
the top for odd k and at the bottom for even k, and drops on metal2 straight into the
left column of switch k. Every switch takes its input on its left column and gives its
output on its right column, and the two outputs of a pair meet on a metal2 bus under the
row. That bus is the input of the switch below, which sits halfway between the pair. Each
row has two metal1 gate lines: CODEB above the row for the left switch of each pair and
CODE below it for the right one. The inverters feed both lines from the left on metal2.

PLATE is the only net that leaves its region. It runs on metal3 from XMRETURN down the
left channel to CHOLD's top plate, and on metal4 from XMDUMMY to CHOLD and CINJ. OUT is
CINJ's top plate and runs 11 um on metal4 to the right edge, at least 8 um from every
code and strobe line. In the extracted netlist OUT has no coupling to any code, strobe
or tap net.

Preamplifier
------------

.. image:: ophwin_preamp_layout.png
   :width: 600

The cell is 276 um by 276 um (76,408 um2) inside a p-tap ring on VSSA. It is drawn as
five regions, each in a tap ring of its own, stacked from the bottom:

========================  ==============================================================
Region                    Contents
========================  ==============================================================
Resistors and MIM         bias filter resistors, degeneration resistors, CREF, CMILLER
                          and its zero resistor XRZ
nMOS capacitors           XCVBN, XCVCASN
nMOS                      sinks and cascodes, buffer pair, tail and sink, NREF divider
Mf array and Cf array     Mf, Mpz and replica units; Cf and Cpz units
pMOS                      bias mirrors, loads, XCPB, input replica, buffer output stage
========================  ==============================================================

The input device XMIN sits at the top right, in its own n-well ring (VDDP) and a p-tap
ring (VSSA) of its own, away from the other pMOS.

Within a region every device has its sources and drains strapped on metal2 across its
fingers and its gates joined on metal1. Between regions metal2 runs horizontally and
metal3 vertically. A net leaves its device on a short metal3 drop, runs along a channel
between rows on metal2 and joins a metal3 spine. Metal3 and metal4 are kept off the MIM
capacitors except for their own plate wiring. The script checks every metal2 to metal4
shape against the others and prints ``NET_CLASH_TOTAL`` (shorts or gaps under the
spacing rule between different nets), which must be 0 before LVS is worth running.

Matching
~~~~~~~~

- The 15 ladder units (w=2.85, l=9.3) are one generated row of 17 fingers at a 3.33 um
  pitch, with a dummy at each end. Both pads of a dummy are on VSSA.
- CINJ is the middle unit of a row of three 2.09 um MIM units. Both plates of each dummy
  are on VSSA.
- The two switches of every tree pair, and XMSWITCH with XMDUMMY, are drawn side by side
  in the same orientation. Every tree switch has a gate contact at both ends so that both
  switches of a pair are the same cell, and only one end is wired.
- XMBIAS and XMLADDER are placed one above the other with their fingers aligned.
  XMRET3D and XMRETURN are side by side on one gate bar, and each stack sits in the row
  next to the diode that sets its gate.

Every dummy has all its terminals on one net, so LVS drops it.

Rings
~~~~~

- A p-tap ring on VSSA around the whole cell. P-tap strips under the ladder, under the
  tree, beside the inverters' nMOS and under the return-path nMOS keep every n-diffusion
  within 15 um of a tap (LU.2).
- An n-well ring on VDDA around the pMOS region. A second one around the inverters' pMOS
  has metal1 on three sides only, so that the gate and drain bars cross its fourth side
  on metal1. VDDA reaches it on metal2 under the pMOS region.

Checks
~~~~~~

``signoff run signoff/ophwin_injector.toml`` passes: DRC with both decks (0 markers), LVS,
PEX and the injector_inl row at four corners. The row's figure on the extracted netlist
(capacitance only), against the schematic:

=========  ==================  ==================  ==========================
Corner     INL extracted (e)   INL schematic (e)   Step extracted (e)
=========  ==================  ==================  ==========================
tt         0.285               0.294               802.1 (schematic 747.3)
ss_hot     2.296               2.297               990.6 (schematic 934.1)
ss_cold    0.073               0.086               962.3 (schematic 907.4)
ff_cold    0.096               0.104               647.9 (schematic 594.5)
=========  ==================  ==================  ==========================

The step is about 7% larger after extraction, while the INL does not move. Magic
extracts the metal4 over metal3 capacitance of every MIM in parallel with the device
itself: 0.55 fF on a lone 2.09 um unit and 44 fF on the 22.21 um one, with no wiring at
all. CINJ's extracted total is 0.74 fF above its 10 fF, so the wiring adds only about
0.19 fF. Total extracted wiring capacitance is 436 fF (figure ophwin_injector.wiring_fF).

- Mf (XMF), the 19 Mpz units and the 20 replica units (XMREP) are one array of 4 rows by
  10 units of W=16, L=12, with a dummy at each row end. Mpz and the replica sit on a
  checkerboard, and Mf takes a Mpz place next to the array's centre, so each group has
  its centroid in the middle of the array. Every unit has its gate on top and its drain
  on the right.
- Cf and the 20 Cpz units are three rows of seven 6.92 um units with a dummy at each row
  end. Cf is the middle unit of the middle row. Bottom plates (OUT) are joined on metal3
  along each row, and top plates go to a metal4 bus between rows. The dummies have both
  plates on OUT.
- The 25 NREF divider units and XNREFM are two columns of 15 W=1, L=20 units, with a
  dummy at each column end. XNREFM sits in the middle of the left column.
- The three 2,000 um bias filter resistors are 40 segments of 50 um each, side by side in
  one row of 122 segments with a grounded dummy at each end. The w=0.69 resistors are
  chains of 46 to 58 um segments in one row, also between dummies.
- XPMFD and XPMFM, XBMIRD and XBMIRO, and XBINP and XBINN are drawn side by side.

Every dummy has all its terminals on one net, so LVS drops it.

Checks
~~~~~~

``signoff run signoff/ophwin_preamp.toml --only drc,lvs,pex`` passes: both DRC decks with
no marker, LVS matched, and pex with 5,035 fF of wiring capacitance in total.

XCPB, the load gate filter's MOS capacitor, has its gate bar on PBF, which the PBF spine
reaches at its top end after passing the loads' gate line. Its six fingers have every
source and drain column strapped to VDDP on metal2.

The locked row preamp_enc runs on the extracted netlist (capacitance only) through
signoff/ophwin_preamp.toml, with the shaper's schematic as its load. The whole
configuration passes (sign-off run on commit f158259):

=========  =============
Corner     ENC (e)
=========  =============
tt         174.6
ss_hot     174.1
ss_cold    158.8
ff_cold    180.9
=========  =============

The limit is 220 e. The preamplifier's own devices give 126 to 151 e of it over the
corners and the leakage's shot noise 82 e.

Shaper
------

.. image:: ophwin_shaper_layout.png
   :width: 150

The cell is about 120 um by 592 um inside a p-tap guard ring on VSSA. The
script is layout/ophwin_shaper.tcl. Devices sit in 25 rows, each with its tap rail
underneath (a p-tap on VSSA under nMOS, an n-tap on VDDA under pMOS inside the row's
n-well, or on VDDP in the hold-gate row). Sources on a supply drop to the rail on metal1. Every other pin leaves on a
metal2 stub, sources and drains downward and gates upward, into the channel between two
rows, where each net has one horizontal metal3 track. A net that has tracks in more than
one channel is joined by a vertical metal2 spine in the 14 lanes at the left edge. Metal4
is used only by the MIM devices. VSSA rails end on a ring at the left, VDDA rails on a
1 um metal2 strap at the right. From the top down:

======================  ================================================================
Rows                    Contents
======================  ================================================================
Stage 2b amplifier      pMOS loads and XM7, nMOS mirror and XM6, input pair with its tail
Stage 2a amplifier      the same three rows, k1 = 2
Stage 1 amplifier       the same three rows, k1 = 8
Compensation            the three XCC, top plates facing the zero resistors below
Resistors               every res_high_po unit in one band, arrays as listed below
Stage capacitors        XC1, XC2A, XC2B, both plates facing the resistors above
Bias and follower       XPB, XPBN and XBT, then XB1 and XB2 in a well of their own on
                        bt, then XNBN, XBN1 and XBN2
Holder (own ring)       restore pair and detector, their mirrors with XNM and XNC,
                        bias lines, the pull-down sources, the hold drivers, XCH,
                        the hold gates with the floor pair, the floor mirror, the
                        time-out logic, XCTO
======================  ================================================================

Each capacitor faces the resistors it meets in the schematic, so that XC1 and R1 (SUM
and out1), XC2A and XR2AF, XC2B and XR2BF, and each XCC with its XRZ share one track.
The amplifier outputs therefore run from the amplifier rows down to the resistor band and
stop there, about 60 um above the holder's ring.

Holder
~~~~~~

The holder has a region of its own at the end of the script. Its rows are listed as
plain device lists, so that a resized device is one edited line. The hold node is the top
plate of XCH. XDN2, XSS and XPM drive it from the row above XCH, and the four XMH units
and the floor device XCA take it from the row below. That row's n-well is on VDDP, and
so is the bottom plate of XCH, which leaves downwards to the VDDP spine. The top plate
leaves XCH both upwards and downwards, so hold is two metal3 tracks joined through the
plate, with no spine. The detector outputs and the time-out logic (quiet, busy, late,
lateb, ready) sit three rows below XCH, and only ready comes up, on a spine at the left
edge, to the gate of XSR.
In the extracted netlist hold's largest signal couplings are 2.6 fF to hr, 1.3 fF to sc
and 0.3 fF to dn.

XCA is a pMOS with its drain on VSSA. That drain leaves on a stub like any other pin and
runs on its own metal3 track to the left side of the holder ring.

Matching
~~~~~~~~

- Input pairs: XM1 and XM2 of each amplifier are units of W = 8 um, placed ABBA in one
  row beside their tail. Loads XP1 to XP4 side by side, XN3 and XN4 side by side.
- Holder: XF1 and XF2 as two units each (W = 4, L = 8), ABBA, and XFD and XFM the same in
  the row below. The seven detector units run XD1A XD2A XD1B XD2B XD1C XD2C XD1D in one
  row, with XDM1 and XDM2 side by side under them. The floor pair XCA and XCB sits side by
  side in the hold-gate row, next to the four replica units XHR1 to XHR4 and in line with
  the four XMH units.
- Resistors: each array has a dummy at both ends with both pads on VSSA. The arrays are
  R1 (l = 100, 10 units), XR2AI (l = 97, 2), XR2AF (l = 100, 8), XRDT with XR2BI
  (l = 93, RDT RDT 2BI 2BI RDT RDT), XRDB with XR2BF (l = 95, 8 RDB, 8 2BF, 8 RDB) and the
  three XRZ (one unit between two dummies). The divider's two halves are joined over the
  stage 2b units by a metal2 bridge.
- MIM devices are single units in rows of their own, with no track over them.

Every dummy has all its terminals on one net, so LVS drops it.

Rings and sensitive nets
~~~~~~~~~~~~~~~~~~~~~~~~

- A p-tap ring on VSSA around the whole cell, and a second one around the holder.
- SUM, G1, N2A, G2A, N2B, G2B and hold have a spare track slot on each side in every
  channel. SUM, G1, N2A, G2A, N2B and G2B take the outer spine lanes beside the rings.
- The two lanes beside each of those spines carry VSSA shields on metal2, tied to every
  VSSA rail they cross, and the spare slots beside their tracks carry VSSA shields on
  metal3 that start at the shield lane. A spare slot beside hold stays empty.

Checks
~~~~~~

``signoff run signoff/ophwin_shaper.toml`` passes DRC with both decks (0 markers), LVS,
PEX and its ripple row, and ends in SIGNOFF PASS. The cell measures 71,157 um2 (figure
ophwin_shaper.area_um2). Total extracted wiring capacitance is 2,821 fF (figure
ophwin_shaper.wiring_fF), of which 443 fF is the metal4 over metal3 capacitance of XCH.
Magic extracts that capacitance in parallel with every MIM device: on XC1, XC2A and XC2B
it is 16.7 fF each. The three stage capacitors are drawn 13 um a side, trimmed on this
extraction for the shaper's gain and peaking (design notes, "Extracted shaper slower
than its schematic"). Apart from that, SUM couples 0.33 fF to ct, 0.30 fF to VDDP,
0.22 fF to mk2 and 0.15 fF to IB_SHP, and its other 59 fF go to VSSA.

The shaper_ripple row on the extracted netlist (capacitance only), from the sign-off run
on commit f158259:

=========  ===================  =====================  ======================
Corner     Shift (e)            Gain (uV/e)            Output at rest (V)
=========  ===================  =====================  ======================
tt         141.9                41.9                   0.3001
ss_hot     123.9                37.0                   0.3002
ss_cold    126.9                36.7                   0.3005
ff_cold    159.6                47.8                   0.2997
=========  ===================  =====================  ======================

The limit is 200 e. The bench feeds the summing node from ideal sources in place of the
preamplifier, so its gain differs a little from the channel's.

