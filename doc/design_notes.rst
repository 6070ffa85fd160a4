Design notes
============

Each entry is a failure met while bringing up a block, with its cause and the fix
that went in. Figures are from schematic runs at the corner named.

Preamplifier
------------

Input node too low with pfet_01v8
   A pfet_01v8 needs about 1 V of VSG at 200 uA, which put VIN near 0.8 V. The input
   device is a pfet_01v8_lvt (W=400, L=0.7), and VIN sits at 1.17 to 1.41 V over the
   corners.

No headroom on the Mf gate line
   A pfet_01v8 reset device needs about 1 V of VSG at 2 nA with its body on VDDP, which
   left the gate line near 0.3 V at tt and near 0 V at ss_cold. Mf, its replica and the
   20 Mpz copies are pfet_01v8_lvt.

Isat margin against mismatch
   With lvt matching (10.9 mV um) and Mf at 96 um2 against a 1,920 um2 replica, the
   Mf-to-replica sigma is 1.14 mV, 3.6% of Isat at 0 C. Isat is set to 2.0 nA
   (IB_MF / 500), so the 1.4 nA low corner scales to 1.56 nA and still carries 1.39 nA
   after 3 sigma, above the 1.29 nA the reset must pass. Mf's shot noise rises from 129
   to 139 e by the budget's formula.

Input replica 180 mV away from VIN
   The replica's sink resistor was ten times too small and an instance name was used
   twice. The replica now uses resistors of the same width with lengths set from the
   current ratio. A remaining 6 mV offset, from unequal resistor widths, made Isat 15%
   low until the widths and fingers were matched.

Open-loop gain of 56 dB
   The load and the Mpz array's conductance limited the output resistance. The load is
   L=8 and the cascode L=2, for 60.8 dB at tt.

VIN_REP moved 88 mV under load
   A one-stage follower moved VIN_REP by 88 mV when the shaper drew 5 uA. It is now a
   two-stage buffer with a 2 pF Miller capacitor. The first version oscillated because
   an L=8 mirror put a pole near 7 MHz, below the unity-gain frequency, so the mirror is
   short. DIBL in an L=2 pair gave 2.6 mV of offset, and an L=6 pair gives 0.1 mV.

Model check failure at ss_hot
   An nfet of W=0.42 and L=20 falls in a model bin whose Pclm goes negative at ss_hot,
   and ngspice stops the transient. The device is W=1.

Isat that followed UT ln K / R
   With IB_MF from the beta-multiplier core, Isat went as UT ln K / R and spread from
   1.47 nA (ss_cold) to 2.52 nA (ff_cold), so the reset carried 2.07 nA at tt to keep
   1.29 nA at the low corner. IB_MF is now the sum of a PTAT share from the core and a
   CTAT share, VGS / R from a threshold-referenced loop, in a ratio that cancels the
   temperature slope. It still goes as 1 / R, which we keep on purpose, because the
   shaper's time constants go as R and Mf's noise as Isat times the shaping time, so
   the reset's ENC stays about the same at both resistor corners.

Gate line ratios that moved with process
   The 25:1 divider (one nf=25 device against one nf=1 device) and the replica (one
   nf=20 device against Mf) gave ratios of 27 at ss_cold and 23 at ff_cold. Both are
   now repeated nf=1 units, and the divider ratio stays within 24.3 to 25.1.

Isat spread under mismatch
   At ss_cold the Mf-to-replica spread was 7.5% a sigma, from the input replica's
   offset against VIN (4.3%), Mf's own threshold (3.6%), IB_MF (3.6%) and the divider
   (1.9%). Mf, the Mpz copies and the replica units are W=16 (192 um2), the input
   replica is 1/2.5 of the amplifier, and the IB_MF mirrors are built from 32 um2
   units, which gives 5.3%. The input device itself (280 um2) now sets most of the
   replica offset.

Open Mf gates in the first layout
   Six units of the Mf array extracted with floating gates. Each unit drops its gate on
   metal3 to the row's GATE track, but the track started at the leftmost replica drain,
   to the right of those units. The track now starts at the leftmost gate or drain of
   the row.

Open spines in the first layout
   LVS left VBN, VCASN and several other nets unmatched. Channel runs that ended on a
   metal3 spine had no via2 there, because the script only placed vias at the ends of
   drops. Every run that ends on a spine now gets its own via2.

ENC of the preamplifier alone
   The preamplifier's own configuration reads the current that the PZ network sends
   into the shaper's summing node, through a 0 V source, and weights its .noise
   spectrum in Python with three real poles at 0.4 us, which on that already
   differentiated current are the CR-(RC)^2 of 0.8 us peaking. A first version held
   the summing node at VIN_REP through that source, and signoff refused it because
   the deck never used VDDA, which the corners set. The summing node is now the
   shaper's own, as in the channel, and the bench reads 167.7 e at tt against the
   channel noise bench's 174.3 e (both schematic), because only the shaper noise that
   reaches the summing-node current (28.6 e) enters it, while the channel also carries
   stage 1's output noise, stages 2a and 2b and the holder (65.8 e in all).

XCPB connected as an off transistor
   The load gate filter's capacitor XCPB had its drain on PBF and its gate, source and
   body on VDDP, so it was an off pMOS, and PBF was filtered by little more than the
   loads' own gate capacitance. The layout showed it, because XCPB was the only filter
   capacitor with no gate on its filter node. Its gate is now on PBF, with drain,
   source and body on VDDP, as XCVBN and XCVCASN are on their nodes. XRPB's own noise at
   the shaper output fell four-fold, yet the channel noise bench moved from 174.3 e to
   174.8 e at tt. The noise of the bias generator and of XPBIAS rose by a quarter (the
   bias group from 41.1 to 43.2 e), because noise on IB_PRE reaches the output both
   through the loads and through the sink's VBN filter, with opposite signs, and the
   load path had been cancelling part of the sink path. Sources that reach the sink
   alone (XPSINKB, XNSINKD, XRVBN) did not move. The preamplifier's own bench reads
   170.5 e before and 170.6 e after at ss_hot.

Holder's second state under the extracted preamplifier
   With the fixed XCPB, the preamplifier's own bench on the extracted netlist stopped
   at ss_hot on a too-small time step 12.6 ns into the transient. Its operating point
   had the shaper's hold node at 0 V and the summing node at 77 mV, the holder's second
   state (see the Shaper entries). The same bench converged there before the fix
   (172.9 e, extracted), and the preamplifier's DC levels are the same in both, so the
   fix only moved the solver onto another path. The bench now sets a nodeset of 0.54 V
   on the hold node, which gives 173.0 e at ss_hot (extracted). That run was made with
   the holder as it stood then; the holder has changed since (see the Shaper entries).

VIN_REP buffer without a compensation zero
   The VIN_REP buffer is a two-stage amplifier in unity gain, compensated by a 2 pF Miller
   capacitor from STAGE1 straight to VIN_REP. Its loop was closed inside the cell, so the
   stability bench never opened it. With its input gate made a port (GREP) and the loop
   opened there, the extracted preamplifier in the channel gave 19.8 deg at ff_cold, 27.2
   at tt and 34.6 at ss_cold, at 4.2 to 6.9 MHz. Nothing offset the output node's pole,
   and the capacitor's feed-forward path added a right-half-plane zero. A res_high_po of
   W = 0.69 um and L = 40 um (19 kohm at tt) in series with the capacitor gives 84.5, 93.6,
   100.5 and 100.8 deg at ff_cold, tt, ss_cold and ss_hot (signoff sim on 714a6e1,
   stability bench, extracted). On the netlist, 10 um gave 40 deg at ff_cold and 60 um gave 59 deg, as the
   crossover then moved up to 14 MHz. Stage 2a's margin, whose input pair sits on VIN_REP,
   fell from 78.4 to 73.8 deg at ff_cold, and the ENC at tt is 178.7 e (sign-off run on
   f158259).

Shaper
------

No model for very long devices
   The pfet_01v8 bins end at L=20, so L=50 did not load. Long devices are series stacks
   of L=20.

Pair drains too low with pfet_01v8 loads
   pfet_01v8 needs about 1.1 V of VSG at 1 uA, which left the amplifier's pair drains
   near 0.7 V at VDDA = 1.71 V. The loads and mirrors are pfet_01v8_lvt.

Baseline offset from gmin
   ngspice's default gmin of 1e-12 S put about 1.5 pA into the hold node, 1 to 2% of the
   slow branch, and moved the rest level by 1.4 mV. Every run now uses gmin = 1e-15 S,
   and the hold capacitor is MIM, so that no gate current reaches that node.

Holder offset from low transconductor gain
   The slow branch's nMOS mirror limited the gain and left 1.3 mV of offset. A mirror
   stacked to L=40 and an L=12 pair bring it to 0.73 mV.

Leakage through the idle fast branch
   About 1.6 pA leaked into the hold node through the idle fast-restore mirror. A
   picoampere bleed holds that mirror's gate at VDDA when the branch is idle.

Long narrow devices carry more than their W/L
   Devices of W=0.42 and L=20 carried four to five times their W/L share, so the slow
   tail came out at 1.07 nA instead of 0.1 nA. The diode is wider and the tail device
   stacked, for 86 pA.

Slow pulse from amplifier bandwidth
   With 2 uA tails the first pulse peaked at 1.03 us and 33.8 uV/e. The first-stage
   current of stages 2a and 2b is doubled, zero resistors are added, and the feedback of
   stages 2a and 2b is trimmed (gains 4.14 and 4.09, 0.31 to 0.32 us), because the
   amplifiers add about 0.1 us of delay.

Fast restore too strong
   The first fast-restore branch crossed at 20 to 45 kHz. A -3,000 e charge overshot by
   18%, and the margin 10 mV below VBL was 59 deg. A mirror ratio of 1/8 gives about
   10 kHz, 2.7% overshoot and 67 deg.

Stage-1 amplifier noise
   The first stage's amplifier gave 78 e at tt, mostly the 1/f noise of its 8 um by 1 um
   pair and of its nMOS mirror. With k1=8 (16 uA of tail, four times the gate area and
   gm) and cc=28 it gives about 41 e, with the loop at 4.4 MHz and 103 deg at tt.
   k1=16 gave 30 e but glitched on the 12,000 e pulse of the linearity bench (16.5% INL,
   7 of 10 high counts), because its 4 uA output stage was starved while the first stage
   slewed. An 8 uA output stage (k2=2) cured the glitch but moved the loop's crossover to
   33 MHz with 48 deg of margin, so k1=8 with k2=1 is kept.

Ripple bench that railed at ss_hot
   The shaper's own ripple bench first drew the 19 nA of PZ current out of the summing
   node with an ideal source and nothing else at DC. At ss_hot the operating point then
   put the summing node at 77 mV and the output at 1.68 V, and the transient stopped at
   57 ns. Mpz's conductance at 1 nA (about 0.6 uS, 1.6 Mohm) from the summing node to
   VIN_REP gives the node the DC path it has in the channel, and the bench converges
   at every corner.

Estimated wire loads in the drawn shaper
   LVS refused the shaper's schematic because of Cwire_out1 and Cwire_out2a, the 10 fF
   estimates of the first channel, which no layout can draw. Once the cell was drawn they
   were removed, because the extracted netlist carries the real wiring. The ripple bench
   at tt moved from 40.149 to 40.144 uV/e of gain on the schematic.

Output coupled into the summing node
   The first floorplan put XC1, XC2A and XC2B at the top of the cell, so the spines of SUM
   and OUT ran side by side for about 370 um. The extracted netlist held 21.6 fF from OUT
   to SUM, which is 5% of C1 and closes a loop through all three stages. The capacitors
   now sit next to the resistors they meet (the XCC above the zero resistors, the stage
   capacitors below the stage resistors), so the outputs end at the resistor band.
   SUM, G1, N2A, G2A, N2B and G2B take the outer spine lanes. An empty lane between
   them and the next spine was not enough: SUM still took 5.4 fF from dq, the detector
   node that swings about a volt when a pulse trips it, along 150 um of spines 1.4 um
   apart. The lanes beside every such spine and the spare track slots beside its tracks
   now carry VSSA shields. OUT to SUM is 0.12 fF and dq to SUM 0.07 fF.

Via stacks too close to a MIM
   Magic reported capm.11 at the plate contacts of the MIM devices. Metal3 that is not
   part of a bottom plate must stay 1.2 um away from the plate grown by 0.14 um, and the
   via stacks of the top plates were 0.85 um from the capacitor. They now sit 1.45 um
   above it and 1.85 um below it.

Holder output stack starved at VDDP high and VDDA low
   At ff, low passives, 70 C, with VDDP = 1.89 V and VDDA = 1.71 V, the ripple moved the
   extracted channel's output by 518 e against 200 e. The summing node rests one input VSG
   under VDDP (1.506 V there), so the XMH stack, then sourced from VDDA, kept 0.204 V for
   37.5 nA and ran in triode in all four units (VSD 36 to 75 mV against VDSAT 0.21 to
   0.33 V). Its current followed VDDA with the hold node fixed to VDDA through XCH, and
   the ripple's mean of +10 mV raised it by about 1 nA, which the holder had not taken back
   30 us later (-250 e of mean shift). Three repairs were tried on the schematic shaper in
   the extracted channel at that corner. A separate low-density bias line for the
   amplifiers' output sources (XM7 saturated at 0.18 V) left 517 e, so the amplifiers'
   headroom was not the cause. A stack of W = 4 um saturated its last unit and gave 247 e,
   but its gm is twice as large, which raised the holder loop's gain and the ENC at tt by
   1.6 e, and its output conductance at 0.2 V still let VDDA through (115 e from the hold
   capacitor and the stack alone). The fix puts the stack, its replica XHR, the floor
   pair XCA and XCB and the bottom plate of XCH on VDDP, which sets the summing node's
   level, so the stack keeps at least 0.38 V at every corner and rail. The ripple then
   moves the extracted channel's output by 158.5 e at that corner and 141.7 e at tt, and
   the ENC at tt is 178.8 e (signoff sim on 90a1af7, ripple and noise benches).

Discriminator
-------------

Threshold pair could not reach the input range
   A pfet_01v8 at 10 uA needs 0.95 to 1.1 V of VSG in the kit's models (1.02 V at
   ss_cold), so with the shaper output at 0.78 V the tail would have to sit above
   1.71 V. The pair is pfet_01v8_lvt (VSG 0.62 V at tt, 0.75 V at ss_cold). Its
   matching is worse for the area, so the devices went from 30 um2 to 80 um2
   (W=40, L=2), which gives about 1.45 mV of offset for the pair.

Hysteresis spread over corners
   A cross-coupled latch ratio near 1.1 gave 1.9 mV of hysteresis at ff_cold and
   8.5 mV at ss_cold. The hysteresis now comes from a small current (1/170 of the
   bias) steered into the winning load, so it follows the load resistors, since the
   bias current goes as 1/R.

Dispersion over 100 e
   The first channel mismatch run gave 107 e and 103 e of threshold dispersion. The
   comparator pair (8 um2) and its nMOS loads (2 um2), divided by the stage gain of 4,
   were the largest share. At 32 um2 for the pair and 8 um2 for the loads, with the same
   W/L, the 30-sample run gives 65 e and 66 e at tt.

Bias
----

Slow start with cascoded core
   With cascodes in the beta-multiplier core, the cascode gate branch hung on the
   dead core: 60 to 76 us to start, and no start at ss_cold within 200 us. The core
   cascodes were removed. The pMOS VSG of about 1.2 V already keeps the two gate
   nodes within 0.1 V of each other.

Start-up diode too weak at ss_cold
   In the dead state the pMOS diode holds its gate one threshold below the rail,
   only about 0.7 V above the other core gate, so a plain nfet_01v8 start-up diode
   hardly conducts (21 us at ss_cold). An nfet_01v8_lvt diode starts the core in
   10.7 us.

Bias noise through IB_PRE
   After the preamplifier's 4 kHz filters the bias block still gave 60 e at tt, from the
   2 uA master (36 e) and the 1 uA core (26, 22 and 21 e from its pMOS diode, resistor
   and nMOS diode). The master now runs at 8 uA on 64 um2 and the core at 4 uA in four
   1 uA units a side, which brings the bias lines to 42 e. One count run with this bias
   and the 16 uA stage 1 lost three high counts. That loss came from the counter
   bridges (see "Counters lost discriminator edges"), and with the bridges mended the
   count at tt reads 20 and 10.

Injector
--------

Return current too large
   The weak-inversion ratio stacks that derive the plate return current ran about
   1.5 times above their nominal ratio, so the first cut returned 0.40 nA (4.0 pA at
   the input, ramp shorter than 0.5 ms). The last stack was lengthened from 6 to 9
   units, which gives 0.27 nA at tt.

Charge read from the saved current
   Integrating the saved input current with ``meas ... integ`` was off by up to
   100 e, because of trapezoidal ringing on the switch edges. The benches now let
   the simulator integrate the current on 1 fF through a current-controlled source.

Ladder width that Magic cannot draw
   The ladder's res_high_po units were w=2, which Magic's generator does not draw (it
   draws w = 0.35, 0.69, 1.41, 2.85 and 5.73). They are now w=2.85 and l=9.3, which
   keeps each step at 1,202 ohm within 0.1% at every resistor corner. The head is a
   smaller share of the wider unit and has no temperature coefficient in the model, so
   the step's temperature coefficient rose from 409 to 429 ppm/C at tt, while the step
   (747.06 to 747.26 e) and the INL (0.30 e) barely moved (injector bench, schematic).

Injector bench at a 2 ns step
   The injector's own bench ran its 16 codes of 15 us each with a 2 ns step limit,
   which took about 180 s of CPU at tt. With a 0.5 us limit, where the source edges
   still set breakpoints, a corner takes 11 s, and codes 0 and 15 agree with the 2 ns
   runs within 0.03 e.

Hold capacitor's bottom plate left open
   The first extraction of the drawn injector had one net more than the schematic:
   CHOLD's bottom plate. Only the metal4 plate wiring had been drawn, and the metal3
   bottom plate touched nothing else. Three via stacks now take it down to the guard
   ring on metal1, and LVS matches.

Gate contacts under the metal1 minimum area
   Each tap switch has a gate contact at both ends, so that both switches of a pair are
   the same cell, but only one end goes to a gate line. The other contact's metal1
   (0.29 by 0.23 um) failed met1.6, and the unused contacts are now grown to 0.29 by
   0.32 um. In the same run, the PLATE via stack stood 0.8 um from CHOLD's capm, where
   capm.11 asks for 1.34 um to metal3 of another net, and CHOLD was moved 1 um right.

Channel benches
---------------

Operating points that would not converge
   The injector bench failed its operating point for one code at ss_hot (a singular
   matrix at a body node of the holder's 100 pA branch), and the linearity bench
   stopped with a too-small time step at ss_cold. The default gmin of 1e-12 S is a
   picoampere at a volt, which is not small beside the holder's 0.1 nA branch, the
   reset's nanoamperes and the plate's 0.27 nA return. With gmin at 1e-15 S for every
   run, both benches complete at those corners. The injector's operating point then
   still failed for one code at ss_cold, on a floating node, and 1e14 ohm from every
   node to ground (10 fA a volt) settles it.

Holder sweeps at ss_hot
   The stability bench parks the output 10 and 20 mV below VBL by forcing the hold node
   through 1e12 H. Its DC sweeps of the hold level did not converge at ss_hot from a
   level that turns the holder's device fully on, nor from a fresh start beside the
   solution. The sweep now runs down from 1.2 V, where that device is off, in 10 mV
   steps, and the stability bench runs with gmin at 1e-12 S. Interpolating between the
   steps lands within about 10 uV of a fine sweep's hold level. Once the loops were
   probed with 0 V sources at their joints, the same sweep stopped at a hold level of
   0.63 V at ss_hot, where the holder's device starts to conduct. Every step of the sweep
   already needs gmin stepping, and 5 mV steps got through at every corner. With the
   new Isat reference and the larger stage 1 the same sweep stopped again, at 0.705 V at
   ss_hot and in the same way at ss_cold. The sweep now starts at the rest level, taken
   from an operating point with the hold node free, and runs 25 mV down in 0.5 mV steps,
   so each point starts from a converged neighbour. A 40 mV sweep still stopped at
   0.461 V at ss_cold, past both levels it needs. With 25 mV the bench passes at every
   corner in the CI run. Every point of that sweep needs its own gmin stepping, about
   2.3 s of CPU, so its 51 points took 119 s of the deck's 161 s at tt (ngspice alone,
   timed between analyses). The sweep now takes 2.5 mV steps (11 points). At tt the
   0.5 mV sweep gave hold levels of 0.599186 and 0.596063 V for 10 and 20 mV below VBL,
   and the 2.5 mV sweep gives them within 3 uV. The bench then takes 75 to 81 s at each of the four corners (``signoff sim``,
   one corner a run), and every stage and holder margin agrees within 0.1 deg with the
   clean-clone CI run on 536b4e8.

Preamplifier loop opened at the gate
   The first stability bench broke the preamplifier loop between IN and the input gate
   with a 1e9 H inductor and drove the gate. The gate's 0.9 pF then no longer loaded IN,
   so the feedback factor read high: 11.8 MHz of crossover and 111 deg at tt, while the
   closed loop rose like a loop of about 2 to 3 MHz. The bench now keeps every loop closed
   and combines a voltage and a current injection at the loop's cell joint (Middlebrook's
   double injection). It reads 5.4 MHz and 124 deg at tt, and the closed-loop bandwidth
   that follows from that loop gain, 2.4 MHz, matches the 148 ns rise of the preamplifier
   output. The loop gain stays near unity from 3 to 10 MHz, because the 2 pF of Cpz stop
   loading the output once stage 1 no longer holds its summing node, so the crossover
   frequency moves a lot for a small change of gain. The margin does not.

Injector charges that rang on a missed edge
   With all 16 codes in one transient and a 20 us maximum step, a periodic PULSE on
   STROBE lost the breakpoint at the end of some rising edges (codes 2, 10 and 13 at
   tt). The step jumped the edge, the plate rang on the trapezoidal rule, and those codes
   read up to 1.7 e low. At ss_hot the same edge stopped the transient with a time step
   too small. STROBE and the code lines are PWL sources built in the deck, which give a
   breakpoint at every corner, and the codes agree with separate runs within 0.03 e.

No operating point at zero supply
   ngspice finds no operating point of the whole channel at zero supply at the ss
   corners, with either gmin, so a start-up ramp from 0 V fails before it starts. The
   ramp starts at 0.2 V, where every device is still off. At 0.2 V the low gmin of the
   other benches still fails at ss_cold, so the start-up bench alone keeps 1e-12 S.

Bias noise through the preamplifier's mirrors
   The first channel noise run gave 2,600 e at typical, against 173 e on the
   preamplifier bench with ideal bias currents. The bias block's current noise (core,
   master and output mirrors) reached the fold sink, which mirrors its branch 40 times,
   and the output loads, which take IB_PRE one to one. Filters at 16 kHz on the sink
   and cascode lines brought it to 383 e, a filter on the load gate line to 265 e, and
   moving all three corners to 4 kHz to 199 e. A filter at the bias block's output
   mirrors also worked, but its 9 us time constant pushed the start-up at ss_cold past
   the 50 us limit, so it was not kept.

Reset saturation current under mismatch
   The reset bench estimates Mf's Isat in the channel from its drain-source voltage at
   the 1 nA leakage. At ss_cold the worst of 30 mismatch samples gave 1.22 nA, under
   the 1.29 nA of leakage and signal that Mf must carry, with a sigma of 0.12 nA. The
   input replica at 1/20 added its offset against VIN to the Mf-to-replica mismatch.
   At 1/5 (10 uA more from VDDP) the worst sample is 1.24 nA, and with the IB_MF mirror
   pair grown from 8 to 128 um2 it is 1.26 nA (sigma 0.09 nA). A higher Isat closes the
   gap only by raising Mf's noise, and the ENC at ss_hot is already 215 e against 220 e,
   so the row stays open.

Holder loop gain that jumped about
   With the enlarged input replica, the holder's loop gain at rest at ss_hot jumped
   between 0.1 and 26 above 100 Hz, so the phase-margin search found crossings down to
   -360 deg. The breaks that stay closed were 1e-15 H, next to 1e9 H and 1 F in the
   same matrix, which left the AC solution ill-conditioned. Closed breaks of 1 nH give a
   smooth loop gain, 86.5 deg at 22 Hz at ss_hot.

Counters lost discriminator edges
   The count bench at tt with 0.5 nA of strip leakage read 13 low counts, while its
   waveform held 20 clean DISC_L pulses. The input bridges had in_low = 0.6 V and
   in_high = 1.2 V, and between those levels an adc_bridge hands Icarus an unknown. When
   a clock edge fell inside a discriminator edge, the first synchroniser flop took X, and
   the edge detector (``sync && !last``) read it as false on both cycles that it touched.
   A real flop resolves to 0 or 1 and counts the event once. The bridges now decide at
   one level (0.9 V), as a flop does. DISC_L, DISC_H, GATE and RST_N are the only ways
   an unknown can reach the counters, and all of them pass through that bridge. The
   count bench now also counts the discriminator edges after the gate opens and fails
   its run when they differ from the counters. With the old bridges the 0.5 nA run now
   fails with "the low counter reads 13 but its discriminator gave 20 edges".

Count bench stopped on a time reversal
   The 20 MHz clock was tried as a d_osc on the digital side, which halved the count
   bench's run time with the same counts and baselines. At ss with low passives and
   70 C the count run then stopped with "time reversal in Icarus Shim VPI": ngspice
   rejected an analog step after the co-simulated counters had already moved past it.
   With a pulse source the clock's edges are analog breakpoints, and no run has shown
   the error, so the clock is a pulse source again.

Injector step that followed the bias reference
   The ladder current came from the beta-multiplier master, so the step went as
   UT ln K / R times a res_high_po unit: 750 e at tt, 557 to 1,042 e over the corners,
   and 3,220 ppm/C from 0 to 70 C. The ladder now takes 22 units of the temperature-flat
   sum that also makes IB_MF. The step is 747 e at tt and 596 to 931 e over the corners,
   and its temperature coefficient is 390 to 480 ppm/C (injector bench, schematic, four
   corners). The remaining spread follows the process through the CTAT share and the
   MIM corner.

Pole-zero residual from the preamplifier's finite gain
   The shaper output sat 68 e above its baseline 5 us after a 9,000 e pulse at tt, and
   183 e at ss_hot. The preamplifier's output tail decays through Mf about 4% slower
   than Cf Mf alone, because the input node is not a perfect virtual ground
   (Ctot / (A Cf) with an open-loop gain near 1,100). Cpz and Mpz discharge into the
   summing node, which stage 1 holds well, so 20 copies of Mf over-cancelled that tail.
   With 19 copies of Mf against the 20 of Cf the level 5 us after the pulse was -8 e at
   tt and +36 e at ss_hot, where most of it is the shaped pulse's own tail.

Baseline that followed the pulse rate
   A 1 ms train of the count bench's pulses at 200 kHz (``make train``) moved the
   baseline before pulse 199 by -396 e at tt and -143 e at ss_hot. The slow branch's
   pair saturated on every pulse, so each pulse pulled the hold node with half of its
   tail, while the quiet time between pulses pulled back only in proportion to a small
   error, and the fast branch took over only 10 mV below VBL. Four holders were tried,
   each with the train at tt.

   #. A holder that blanked the slow branch while a pulse was present, with a power-up
      timer and a start-up transconductor: -17 e at tt and +53 e at ss_hot, but ngspice
      found no operating point of the channel at ss_cold (count and overshoot benches)
      nor in 10 of 30 dispersion samples, and the review found two more faults (R2 and
      R3). It did not land.
   #. The fast branch's knee moved from 10 mV to about 3 mV below VBL: -193 e. Its knee
      is a ratio of a narrow nMOS to a pMOS tail, which does not scale with W at
      W = 0.73 um, so the knee stayed several millivolts out.
   #. The slow pair removed, and the fast branch made one-sided with its knee at the
      pair's own balance (the VBL side's current mirrored and subtracted), against a
      constant 90 pA pull-down: -320 e. During each pulse the rectifying node and the
      output mirror's gate ran to the rails, and at 1 nA of rest current they needed
      about 10 us to return, longer than the 5 us between pulses.
   #. The same one-sided branch on a 2 uA pair, with narrow short devices at the
      rectifying node and the mirror gate and a 90 pA keeper on the mirror: -48, -37
      and -40 e before pulses 5, 50 and 199 at tt, and the hold node moved by 0.1 mV
      over the train. This one is kept.

Detector offset from model bins
   The pulse detector's offset was first made with a sense device of W = 7 um against
   5 um on the VBL side. At tt the pair balanced within 1 mV of VBL instead of 12 mV
   above it, so the detector sat at its trip point at rest. The two widths fall in
   model bins with different thresholds. The sides are now four and three units of one
   geometry (10 mV), each unit 8 um2 and the mirror load 16 um2, so that mismatch
   leaves the trip level several sigma above the rest level.

Operating point lost with a floor clamp
   The first time-out came with a clamp (XCL) that was to hold the hold node above the
   strong pull-down's floor. Gmin stepping, source stepping and true gmin stepping all
   failed, and the transient fallback settled with the output 1 V above VBL and the
   pull-down gated. Once the clamp had gone, dynamic gmin stepping converged at tt and
   ss_cold. A hold-off after each trip, coupled through a capacitor, was also tried and
   dropped, because the rising edge of the detector output reset it at the end of every
   pulse, and the strong pull-down then fired for up to 1 us after the pulse.

Floor clamp that held the output up
   The same clamp held the output 25 mV above VBL at rest, because the replica that sets
   the floor carried less than XMH does at rest, so the floor lay above the hold node.
   The floor is now a pMOS pair that compares the hold node with the replica, which is
   set about 200 mV under the hold node's rest level at tt, and hands the pull-down
   current to VSSA below it. A cascode (XSF) tried before it was no floor at all, since
   its source follows the hold node down once it leaves saturation.

Power-up preset released too early
   A power-up preset was tried first: a timer held the hold node on a diode-connected
   replica of XMH carrying 60 nA, so that the output would start below VBL, where the
   restore branch is fast. With a timer of about 15 us the output swung with the
   preamplifier's own settling and stuck 550 mV above VBL from 240 us on. With about
   250 us it came up from below at the release, overshot to 190 mV above VBL, and was
   still 127 mV high at 1.4 ms, because only the pull-down acts above VBL. The preset
   was dropped for the time-out and its 20 nA pull-down, which corrects a high output
   whenever it lasts, so the preamplifier's settling no longer matters.

Time-out cleared by the restore node
   Clearing the time-out only below the restore branch's knee, from the node z, was
   tried so that the strong pull-down would take the output all the way down. At
   ss_cold, z rests at 0.52 V, which did not hold the time-out cleared against its
   charging current, and the strong pull-down fired after the overshoot bench's charge
   (55.7%). The time-out is cleared below the detector's trip level again, and the trip
   moved from 14 to 10 mV, which brings the power-up at ss_cold from 1,050 to 817 us.

Overshoot at ss_cold and the train
   After the overshoot bench's -3,000 e charge the output came back 13.2% above VBL at
   ss_cold, against the 10% row. During the 2 us dip the restore branch ran at its
   ceiling of the pair current over 128, about 15 nA, and raised the hold node by about
   3 mV. A 1 uA pair with a 1:24 mirror gave 7.7%, but the 1 ms train then reached
   -123 e at tt and -159 e at ss_hot. XNC now caps the mirror current near 80 nA (5 nA
   into the hold node), which sets the overshoot, and the pair's current sets the
   loop gain apart from it. With 2 uA and the 1:16 mirror the train reached -107 e at
   ss_hot; with 4 uA it gives -45, -65 and -63 e at tt and +39, -45 and -74 e at
   ss_hot before pulses 5, 50 and 199, and the overshoot is 2.6% at ss_cold.

Noise from the restore-current ceiling
   The channel's clean-clone run with the 4 uA pair and XNC gave an ENC of 231.5 to
   281.0 e over the corners, against 220 e. The noise bench at tt (preamplifier
   extracted) gave 248 e with XNC and 178.6 e without it; a 1 uA pair with XNC gave
   204.8 e. XNC's gate is the bias line nr, and as the mirror's cascode it put nr's noise
   into the hold node. The cause inside nr was not traced further. XNC was removed, and
   the 1 uA pair with a 1:192 mirror (XPM L = 12 um) went back in. Noise bench at tt:
   180.1 e. Overshoot at ss_cold: 7.1%. 1 ms train at tt: -45.5, -94.7 and -104.2 e before
   pulses 5, 50 and 199, so the train misses by 4 e at pulse 199. The train at ss_hot
   was not run with this setting.

Benches without a grip on the hold node
   The hold node integrates picoamperes on 10 pF, and the operating-point search has
   little grip on it. With the 1:192 holder the stability bench (gmin 1e-12 S) found no
   operating point at ss_cold with the node free. A tie to 0.6 V through 1 Gohm lost
   ss_hot instead, and 100 Gohm, which the bench keeps, lost ss_cold again in a
   clean-clone run, so the stability rows stay open at ss_cold. The closed-loop
   transient stalled on its first step with the 1e12 H choke, so the choke is 1 uH there.
   Other ways were tried on the schematic and on the extracted shaper (``signoff sim``,
   one corner a run):

   - A bisection of the forced hold level, for zero net holder current, was slow:
     every operating point needed gmin stepping. At ss_cold on the extracted shaper,
     2 of 7 fresh operating points at a forced level landed in a false state. The
     summing node sat at 70 mV and the output was railed, after a singular-matrix
     warning.
   - The hold node free at the channel's gmin of 1e-15 S converged on the extracted
     shaper at tt, ss_hot and ff_cold, but not on the schematic at ss_hot and ss_cold.
   - Forcing the node through a switch model stopped the sweep below VBL at ss_cold
     ("trouble with hold_switch"). Forcing it through 1 ohm stopped the sweep a few
     millivolts past the 20 mV level at ss_hot, and ngspice's error then fails the run.
   - Parking the output below VBL with a current drawn from the free hold node failed
     for a real reason. At ss_hot the restore branch gives at most about 1.1 nA, so
     with the node free no state 20 mV below VBL exists.
   - Op-only runs at ss_cold reached the normal state with 1e13 or 1e12 ohm of rshunt
     (in place of 1e14), and the false state at 1e14 ohm with gmin 1e-13 S. In the
     stability bench on the extracted shaper, 1e13 ohm still gave the false state.

   The shaper's own ripple bench runs with the node free at a gmin of 1e-12 S. On the
   extracted cell it then converges at all four corners (137, 125, 148 and 157 e at tt,
   ss_hot, ss_cold and ff_cold, ``signoff sim signoff/ophwin_shaper.toml ripple``). With
   1e-15 S it had no operating point at ss_hot and ss_cold, and at tt it settled with
   the output 270 mV above VBL.

Extracted shaper slower than its schematic
   The extraction puts 18.5 fF beside each of the three 400 fF feedback capacitors
   (SUM to out1, N2A to out2a, N2B to OUT): the metal3 plate wiring under the metal4
   top-plate wiring. With the wiring at out1, out2a and OUT (120 to 180 fF each) the
   pulse slows as well. At tt, on the noise bench (preamplifier and injector extracted
   in both runs), the shaper's schematic gives 38.66 uV/e, 0.89 us and 180.05 e of
   ENC. Its extraction gives 35.51 uV/e, 0.96 us and 183.13 e. Over the corners the
   channel with the extracted shaper gives 174.9 to 193.7 e of ENC, within the 198 e
   target at every corner. The 180 e typical target is missed by 3.1 e.

Stage 2a margin on the extracted shaper
   On the extracted shaper, stage 2a's loop kept only 59.3 deg of margin at tt and 53.2
   deg at ff_cold (crossover 8.4 and 10.1 MHz), against 75.8 and 67.2 deg on the
   schematic. The wiring at out2a and at the amplifier's mirror node brings its second
   pole down. A larger Miller capacitor alone (cc 15.8 to 18 um a side) gave 68.1 deg at
   tt but 59.6 deg at ff_cold. An 8 uA output stage (k2 = 2, as in stage 2b) with cc = 18
   gave 88.8 deg at tt and 82.8 deg at ff_cold, but with that stage the channel on the
   extracted shaper lost its operating point in the start-up and injector benches at
   ss_hot. A longer zero resistor alone moved the crossover up with the zero: rz 40, 50
   and 60 um gave 68.1, 65.9 and 48.5 deg at tt and 60.9, 59.7 and 47.0 deg at ff_cold.
   The fix keeps the 4 uA output stage and the operating point, and changes only the
   compensation, which carries no DC: cc 18 um with rz 45 um puts the zero onto the
   drawn second pole. On the extracted shaper stage 2a then keeps 82.0, 87.8, 86.8 and
   75.8 deg at tt, ss_hot, ss_cold and ff_cold (crossover 9.0, 8.2, 6.6 and 10.4 MHz;
   ``signoff sim`` of the stability bench, one corner a run). The scan took cc 18 and 20
   with rz 35, 40 and 45 at tt and ff_cold on an edited copy of the reduced extraction;
   the chosen pair was then drawn, and is DRC-clean and LVS-matched.

Operating points lost on a model bin at ss
   After the stage capacitors were trimmed, the shaper's own ripple bench lost its
   operating point at ss_hot and ss_cold, and the log showed NaN on every node. Even
   with gmin at 1e-11 S, or a nodeset on the hold node, gmin and source stepping
   failed. The cause is in the kit's models: a pfet_01v8 of W = 0.42 um and L = 20 um
   falls at the long end of its bin, where the binned Pclm comes to 0.001 at tt and
   goes negative at ss. ngspice runs with the kit's model check off, so such a device
   evaluates to NaN as soon as a Newton step gives it a large drain voltage. The holder
   had seven of them (XMH1, XMH2, XHR1, XHR2, XPT1, XPT2, XTC). In the failing decks the
   same devices as series pairs of L = 10 (Pclm 0.35, same W/L) converged at both
   corners, in the normal state with the output within 0.4 mV of VBL. The holder now
   uses L = 10 units throughout: four in series for XMH, XHR and XPT, two for XTC.
   One reset mismatch sample at ss_cold then still lost its operating point with NaN.
   The same deck run with the kit's model check on named two more devices whose binned
   Pclm is negative at ss_cold: the discriminators' XMHYST (pfet_01v8, W = 1, L = 8.5,
   -0.009) and the holder's nfet_01v8 of W = 0.42 and L = 20 (XMK and XNS, -0.004).
   XMHYST is now W = 2, L = 17 (Pclm 0.11 at tt, same W/L), and XMK and XNS are four
   L = 5 units in series (0.50). With those changes an operating point of the whole
   channel with the model check on (``signoff sim`` of the power bench, then ``op`` in
   its folder with a spinit that leaves out ng_nomodcheck) finds no fatal parameter at
   the four corners and the six crossings, and every one is in the normal state, with
   the output within 0.7 mV of VBL. These devices are the likeliest cause of the false
   states and lost operating points recorded above for the stability bench and the
   channel at ss.

Time-out switch that took charge from the hold node
   With the channel on the extracted shaper the count bench at tt read -70 e of
   baseline before pulse 1, 24 us after the calibration pulse, and -117 e before pulse
   20, against -2 and -69 e on the shaper's schematic. The strong pull-down ran from the
   hold node through XSS (gate busy, on at every pulse) and XSR (gate ready, on past the
   time-out). Their middle node sc carries 25 fF of wiring down to the time-out row, and
   each time busy closed XSS it shared that charge with the hold node. The two switches
   now sit the other way round: XSR, which closes only at a time-out, on the hold side,
   and XSS on the mirror's side. On the extracted netlist (``signoff sim`` of the count
   bench at tt, with the gates swapped in the reduced extraction) the baselines before
   pulses 1, 5, 10 and 20 became -3, -13, -40 and -77 e. The layout swaps the two
   devices' gates in their rows.

Start-up bench at 0.2 V on the extracted shaper
   With the shaper drawn, the start-up bench found no operating point at ss_hot with its
   rails at 0.2 V: dynamic gmin, true gmin and source stepping all failed and the
   transient fallback returned NaN on every node. The same deck converged with the
   schematic shaper, and with the extracted one at full supply or with its rails at
   0.3 V. The ramp now starts at 0.3 V, as in the power-up bench, where every device is
   still off; the settling time is counted from the same instant.

Injector bench rang on the trapezoidal rule
   With the shaper drawn, the injector bench stopped on a too-small time step 50 us after
   the code-2 strobe at ss_cold and 77 us after code 8 at ss_hot. The saved nodes showed
   the detector output swinging between -0.37 and 1.85 V after the pulse, outside its
   rails, and the hold node climbing 8 mV through the time-out's switches, which held the
   output 22 mV above VBL until the time-out fired. That is the trapezoidal rule's
   ringing on a large step, not the circuit: with Gear integration the same 5.2 ms run
   (codes 0 to 2) gave a clean pulse, the hold node moved by 0.2 mV and the run took 15 s
   of CPU. The bench now integrates with Gear.

Holder's second state at ss with nominal passives
   At ss, 0 C and 1.71 V with nominal passives (a crossing, ``make crossings``) the
   noise and injector benches stopped on a too-small time step. The operating point that
   ngspice found there had the hold node at 0 V, stage 1's output at 1.54 V and the
   shaper output railed at 1.68 V, so the holder's device was fully on and the loop sat
   in a saturated state of its own. With the one-sided holder and its floored time-out
   the operating point there is the normal one, and the noise bench gives 171.0 e.

CI over its CPU budget
   CI may take 20 times the CPU time of ``make count`` at tt on the same machine, and
   on 529e2ec it took 156 CPU-minutes on a machine where that run took 474 s (19.8
   times). The count benches set the scale, so making them cheaper also lowers the
   budget. The other benches were timed one at a time at tt (``signoff sim``, about 13 s
   of each being signoff's extraction of the drawn cells). The stability bench's hold
   sweep took three quarters of its 158 s (see the holder sweeps above), and now takes
   11 points. The linearity bench spaced its 12 pulses 20 us apart over 250 us, while
   its post-processing reads the baseline in the 2 us before each pulse and the peak in
   the 8 us after, so the pulses now come every 10 us over 130 us. The bench went from
   49 to 37 s at tt and reads 0.146% at tt and 0.115% at ss_hot, against 0.137% and
   0.106% with the wider spacing, so the shorter gaps move it by 0.01% of full scale.
   A dispersion ramp at 2 mV/us in place of 1 mV/us saved nothing, because each
   sample's time goes mostly into its operating point and the discriminators'
   transitions, so that bench is unchanged.

   The model, flow and logic benches came next, and two changes took back wasted
   time. OpenBLAS's idle threads tripled the CPU time of the tests (55 s against 16 s
   with one thread), so CI runs with one BLAS thread. The flow took 267 s of CPU on
   eight threads and 185 s on two, for 134 and 152 s of wall time, so it runs on two
   unless NUM_CORES is given. The CI run on 935f18e then took 3,515 s of CPU, against
   3,179 s on 48af0cd without those benches, and 16.8 times the 209 s of ``make count``
   in its clone.

Logic
-----

Second top module in the co-simulation
   rtl/ophwin_counters.sv holds ophwin_counters, which the count bench uses, beside the
   counter pair that the logic instantiates. Nothing in the logic instantiates
   ophwin_counters, so Icarus built the logic's vvp with two top modules, and d_cosim
   attached the counters with only a warning about mismatched port counts. The logic's
   vvp is now built with ``-s ophwin_logic_cosim``.

Ports wider than 32 bits under d_cosim
   The first wrapper of the logic had one 39-bit input and one 35-bit output. Icarus saw
   bits 32 to 38 of the input as unknown or floating, so PERIOD read as Z, every START
   was refused and STROBE never rose. The wrapper now has ports of at most 16 bits
   (control, N, PERIOD, the two counts and a status word), which d_cosim fills in the
   order of the module's ports, most significant bit first.

Clock of the model bench
   The logic's bench around the model runs 10.45 ms, three bursts of two strobes at
   34,000 cycles and a refused START. With the 20 MHz clock as an analog source each
   cycle took about 20 time points (397,000 points a millisecond) and the run 336 s of
   CPU, and a d_osc clock still took 85 s. The clock now runs inside Icarus, in the
   bench's wrapper, so ngspice takes a time point only where the model or an output
   needs it (106,000 points with a 100 ns limit) and the run takes about 8 s. STROBE
   then reaches the model at ngspice's next time point, up to 100 ns late, which does
   not change the charge.

Unknowns after reset
   Icarus 13's ``$isunknown`` returned 1 for some concatenations of known values (a 1-bit
   and a 4-bit value), so the reset test counts unknown bits one at a time.

Model
-----

Pole-zero ratio from the charge
   The model first took its pole-zero ratio from the charge that the preamplifier sends
   into the summing node in 4 us, over the strip charge (19.09 at tt), and its peak came
   out 1.3% under the transistor channel's. The network's charge runs about 1% above
   its 4 us total early on and settles through a slow tail, so the shaper sees more
   than the total. The ratio is now chosen so that the model's peak equals the preamp
   block's pole-zero current run through the shaper block's measured response (19.32 at
   tt), and the model gives 40.30 uV/e against 40.37 uV/e on transistors.

Pulse charge of the stimulus
   The PWL pulses that the model benches build carried 10/9 of the charge asked for,
   because the width that set their current did not match the area of the pulse as
   drawn. The current is now the charge over the pulse's area, and a test holds each
   pulse to its charge. The Poisson train's lost counts at 500 kHz went
   from 523 to 509 with the fix.

Compiled model in copied trees
   A check that rebuilt the compiled model only when it was older than the .va failed
   in a copied tree, because ``cp -r`` does not keep times. Every model bench run now
   compiles the .va into its own run folder, which takes under a second.

A fault that the model follows
   The first circuit fault aimed at the model row halved the shaper's bias. The shaper
   block run measured the slower shaper, the model followed it, and the peaks agreed
   within 1.40%, so the row passed. With the shaper's bias cut to one unit the shaper
   block run itself failed, which leaves the row unmeasured rather than failed. Faults
   in the preamplifier, shaper or injector files never reach the bench, which reads
   their extractions. The planted fault is therefore in the bias block: the
   preamplifier's output mirror drawn as two units in place of twenty. Its pole-zero
   charge then rises over 2.4 us, which the model's single preamplifier pole does not
   follow, and the model misses the transistor peaks by 4.3% at tt.

OpenVAF keywords
   OpenVAF reserves ``pulldown`` (a Verilog gate primitive), so the holder's variable has
   another name. ngspice names the model's internal nodes ``n1#hold``, with a hash.

Holder records
--------------

Detector trip over mismatch
   A one-way ramp of the output at 2 mV/us read the detector's trip about 2 mV high,
   because the detector lags the ramp by about a microsecond. The holder-trip bench
   forces the output through 1 ohm up from VBL - 30 mV to VBL + 45 mV and back at
   1 mV/us and averages the two crossings. The trip then lies 16.2 mV above the rest
   level at tt, not the 10 to 11 mV that the detector's 4:3 ratio suggests.

Overload by a DC input
   A DC current of 10 or 100 nA into the input did not hold the output high for 500 us:
   the holder brought the output back while the current still flowed, and at 100 nA the
   preamplifier railed, so little reached the summing node. The overload bench now
   forces the output to 1.2 V through a switch for 500 us. The first reading right
   after the switch opened was a -96 mV spike of the switch, so the bench reads the
   output's average 10 to 20 us after the release.

Review of the drawn channel
---------------------------

Injector step on the extracted injector
   With 22 units of the bias sum the schematic injector gave 747 e a step at tt and the
   extracted one 802 e, because the wiring at the capacitor's plates adds to the 10 fF.
   The ladder current is now 20.5 units (9.3 uA), the half unit two units in series, so
   it stays one geometry and one bin. The extracted injector gives 751.6 e at tt, and
   609 to 926 e over the corners (injector bench in the CI run on 2e4255c). The plate's
   return current is derived from the same current, so the plate's return time and the
   1.7 ms minimum period do not change.

Reset Isat over other mismatch draws
   The reset row holds on signoff's own draw but not with ``--seed 2`` (worst 1.2207 nA
   of 30, sigma 6.4% of the level). To find which devices set the sigma, the reset bench
   ran at ss_cold on signoff's draw with one group of devices made sixteen times larger
   (W and L each four times) at a time. With the bias block's PTAT copies into IB_MF so
   enlarged the sigma read 5.47% of the level, and with its CTAT copy and master 5.03%,
   against 5.15% (extracted). The SUMMF mirror at 32 um of W has no model bin, so that
   group did not run. On the schematic preamplifier the sigma is 4.05%, and 2.86% with
   the input replica's device XREPIN enlarged, so XREPIN carries about half the
   variance. The rest is spread over Mf, the IB_MF pair and the replica's load and
   sink. Removing all of XREPIN's share would still leave the worst draw's level less
   3 sigma near 1.30 nA, so the fix needs a larger replica (drawn again) and a smaller
   share elsewhere, or a higher Isat, whose noise the ENC at tt has little room for.
   IB_MF is now 2.2 units of the bias sum (five units in series make the fifth), which
   raises Isat by about 9%. Adding devices also changes the order of the mismatch
   draws, so the three draws are new samples: the worst of 90 at ss_cold is 1.419 nA
   and each draw's level less 3 sigma is at least 1.367 nA. The ENC at tt went from
   175.6 to 179.4 e, and the high threshold's dispersion from 55.2 to 77.7 e on the new
   draw (CI run on 225a8c1).
