Design review findings
======================

The channel plan was reviewed before design work by reading the specification and
the plan against concrete cases (headroom, range, stability and start-up at the
worst corner, the logic's sequences, and the budgets). Nothing was simulated in the
review. The plan was then changed for every finding. The table keeps each finding,
its fix and the run that covers it. "Not covered yet" means that the run does not
exist yet or has not been made.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - major
     - The injector step follows the bias current and the MIM corner (about 630 e
       at ff_cold, 920 e at ss_hot), so thresholds placed from an injector gain land
       at 7,600 or 11,100 e and the high counts come out 20 or 0.
     - The count bench measures the gain with a known strip charge. The top ladder
       tap is brought out as VCAL, and the charge per step goes in the datasheet.
     - count bench at every corner (gain from a 9,000 e strip pulse); injector bench
       prints ``step_e``.
   * - O2
     - major
     - A code-15 plate returned in 20 us is -90 pA at the input. The output then sits
       830 e below VBL and the fast restore over-corrects, and at a 5 us period later
       strobes inject only part of their charge.
     - 1 pF hold capacitor on the plate, a constant-current return of at least
       0.5 ms (under 4 pA at the input), and a minimum strobe period in the sequencer.
     - injector bench: two code-15 strobes at the minimum period (``repeat_ratio``).
       The sequencer's refusal of a shorter period is not covered yet (no sequencer).
   * - O3
     - major
     - Opening a minimum switch leaves about 0.3 fC on the floating plate, so about
       -2,000 e cross the 10 fF at every falling strobe.
     - 1 pF plate capacitor and a half-size dummy switch.
     - injector bench prints ``fall_charge_e``, the charge in the 2 us after the
       falling edge, at every corner.
   * - O4
     - major
     - tau moves about 25% with the passive corners (1.0 us peaking at ss_hot), which
       raises the parallel noise by 12% and doubles the 200 kHz tail.
     - Budgets redone at ss_hot, Isat lowered to 1.8 nA, and R1, Mpz and the holder
       booked apart.
     - noise bench at every corner prints ``peaking_us`` and ``isat_na``.
   * - O5
     - minor
     - A single non-inverting stage 2 with a gain of 9.2 is not stable as an
       equal-component Sallen-Key.
     - Stage 2 is two inverting first-order stages of 4.3.
     - stability bench, stages 2a and 2b, at every corner.
   * - L1
     - critical
     - A strong-inversion beta multiplier goes as 1/(mu Cox R^2), so Isat reaches
       1.3 nA or 3.5 nA where passive and transistor corners cross.
     - Weak-inversion beta multiplier (n UT ln K / R).
     - ``make crossings``: noise and start-up at the six crossings, Isat 1.60 to
       2.19 nA and ENC 173.6 to 184.8 e (doc/crossings.rst). The count at the
       crossings gives 20 and 10 at five of them.
   * - L2
     - major
     - Same return-current case as O2, with no lower bound on the strobe period.
     - As O2.
     - As O2.
   * - L3
     - major
     - At ff, 70 C and VDDP = 1.89 V the summing node sits at 1.34 to 1.39 V, so a
       stage 1 with a charge gain of 10 clips under VDDA = 1.71 V.
     - Stage 1 charge gain of 5 with an nMOS input pair.
     - ``make crossings``: linearity at VDDP = 1.89 V, VDDA = 1.71 V, ff, 70 C is
       0.27% (doc/crossings.rst, schematic).
   * - L4
     - major
     - With the restore branch on, the holder loop crossed near 150 kHz with 28 deg.
     - Small-signal crossover of 10 kHz or less, restore branch under 70 kHz.
     - stability bench: holder loop at rest and with the output 10 and 20 mV below
       VBL, at every corner; overshoot bench with its own row (holder_overshoot,
       10% at most) at every corner.
   * - L5
     - minor
     - At 500 kHz the tail never returns to VBL, so the holder moves the baseline by
       about 2,800 e.
     - Rate budget corrected, and the model carries the holder.
     - Not covered yet: the model and its rate sweep are not built.
   * - B1
     - critical
     - A 60 deg holder loop with three 0.4 us poles needs a crossover of 70 kHz or
       less, and its 2 mV/us pull then settles 490 e low at 200 kHz.
     - Crossover of 10 kHz or less, pull of 0.05 mV/us or less, fast branch only
       beyond 10 mV below VBL.
     - count bench prints the baseline before pulses 1 and 20; stability as L4.
   * - B2
     - major
     - ENC at ss_hot is 196 to 217 e with Isat of 2.0 to 2.5 nA and 1.0 us peaking.
     - As O4 and B1.
     - noise bench at every corner.
   * - B3
     - major
     - Same falling-edge charge and return current as O2 and O3.
     - As O2 and O3.
     - As O2 and O3.
   * - B4
     - major
     - A pMOS stage-1 input with its well on VDDA couples about 100 fF into the
       summing node, 620 e of ripple against 200 e.
     - nMOS stage-1 input, biases from VDDP, at most 25 fF of VDDA coupling.
     - ripple bench at every corner, on the schematic. The extracted run waits for
       the layout.
   * - B5
     - major
     - pfet_01v8_lvt needs 171 um2 for 1.5 mV, and large pairs load the shaper.
     - pMOS pairs of at least 30 um2 and VBL of 0.30 V. A pfet_01v8 pair could not
       reach the input range at ss_cold, so the pairs are pfet_01v8_lvt of 80 um2
       (about 1.45 mV), as the design notes record.
     - dispersion bench (30 samples); stability bench with both discriminators on
       the shaper output.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The strobe high time and the longest plate ramp are not defined, so a burst
       with a 50% duty strobe at the shortest accepted period injects about half the
       charge after the first strobe.
     - The strobe is high for 10 us. The plate ramp was measured at 1.1 to 1.6 ms
       over the corners, so the shortest period is 1.7 ms, and the sequencer must
       refuse any shorter PERIOD.
     - injector bench: two code-15 strobes 1.7 ms apart (``repeat_ratio``). The
       sequencer rule is not built yet.
   * - 2
     - Mf's saturation margin at the lowest Isat is about one sigma of Mf-to-replica
       mismatch, and the short count run cannot show it.
     - Isat raised to 2.0 nA and Mf's area chosen so that the lowest corner less
       3 sigma of Mf-to-replica mismatch still carries 1.29 nA.
     - reset bench with its own row (reset_isat, every one of 30 mismatch samples at
       ss_cold). The first run gave 1.22 nA, because the input replica's offset adds to
       the mismatch. A 1/5 replica gave 1.24 nA and larger IB_MF mirrors 1.26 nA (sigma
       0.09 nA), still under 1.29 nA, so the row stayed open. The third review's C2
       takes it up.
   * - 3
     - Nothing says when the window counters clear, so the tester and the logic can
       disagree on S-curve counts.
     - A rising edge of GATE clears both counters, and the counts then hold until the
       next one. In test mode an accepted START will clear them (sequencer).
     - counter testbench: two frames without a reset, and an edge in the gate's
       first cycle. The START rule waits for the sequencer.

Third review
------------

The first transistor channel was reviewed against runs beyond its count bench (schematic
runs with ``signoff sim``, one run folder each). C4 came from reading the stability
bench beside the design notes. The fixes of C2 and C3 changed the architecture, so the
changed plan went to one reviewer who had no part in it, with the specification and the
plan only. Its findings are R1 to R6.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - critical
     - The count bench at tt with 0.5 nA of leakage read 13 low and 10 high counts,
       and at 0.1 nA 20 and 5, while the waveforms held 20 and 10 clean pulses. The
       counter bridges passed an unknown to the synchroniser when a clock edge fell
       inside a discriminator edge, and the edge detector dropped it.
     - The bridges decide at one level (0.9 V). The count bench counts the
       discriminator edges after the gate opens and fails its run when the counters
       differ. Own rows for 100 pA and 500 pA of leakage at tt.
     - count, count_leakage_100p and count_leakage_500p benches (rows
       count_*_leakage_*). With the old bridges the 500 pA run now fails with "the low
       counter reads 13 but its discriminator gave 20 edges".
   * - C2
     - major
     - ENC 214.8 e at ss_hot against 220 e, with Mf at 105 e of the 198 e at tt. Isat
       went as UT ln K / R (1.47 to 2.52 nA), reset_isat missed (1.26 nA), and the
       fast-and-hot crossing gave 226 e.
     - IB_MF is a PTAT share plus a CTAT share (VGS / R), flat over temperature. Mf,
       Mpz and the replica units at 192 um2, the input replica at 1/2.5, unit-built
       mirrors and divider. Stage 1 at 16 uA of tail, bias core at 4 uA and master at
       8 uA. The noise bench prints each group's share.
     - CI run, schematic: noise at every corner 174.3, 189.3, 172.7 and 164.2 e at tt,
       ss_hot, ss_cold and ff_cold, Isat 1.85, 1.62, 1.60 and 2.19 nA; reset at
       ss_cold, 30 samples: worst 1.367 nA; power 1.06 mW at tt; ENC at ff, 70 C,
       1.71 V 184.7 e (own row). The larger stage 1 raised the ripple shift from 55 e
       to 135 e at ff_cold, still under 200 e. The extracted ENC waits for the layouts.
   * - C3
     - major
     - A 1 ms train at 200 kHz moved the baseline from -1 e to -284 e at tt and from
       +233 e to +81 e at ss_hot, still falling. The slow branch saturates both ways
       on every pulse. The first jump after one pulse (+70 e at tt, +183 e at ss_hot)
       was a pole-zero residual.
     - The pole-zero residual is cut with 19 copies of Mf against 20 of Cf. The slow
       pair is gone. A one-sided restore transconductor on a 1 uA pair, with its knee
       at the pair's own balance, answers undershoot only, against a constant pull-down
       of about 85 pA that a pulse detector (10 mV above VBL) switches off while a
       pulse is present (design notes, "Baseline that followed the pulse rate", with
       the attempts before it).
     - ``make train`` at tt and ss_hot (README). The count bench prints the baselines
       before pulses 1, 5, 10 and 20 at every corner.
   * - C4
     - major
     - The stability bench opened the preamplifier loop at the input gate, which took
       its 0.9 pF off the loop (11 MHz crossover against about 3.5 MHz from the closed
       loop), and a gate break cannot sit inside an extracted netlist.
     - Every loop has its joint at a pair of cell ports, joined in the channel top, and
       is measured there with a voltage and a current injection combined as
       T = (Tv Ti - 1) / (Tv + Ti + 2). The same bench records the closed-loop
       response to a 9,000 e charge of 10 ns.
     - stability bench at every corner; margins, crossovers, overshoot and zero
       crossings in README.
   * - C5
     - critical
     - After a rail ramp the hold node starts near 1.35 V and slews at 9.4 mV/ms, so
       the shaper output sits 14,000 e high with both discriminators on for about
       80 ms.
     - A time-out: an output above the detector's trip level for about 20 us turns on
       a 20 nA pull-down of the hold node, floored at a replica of the holder's device,
       until the output falls below the trip. A hold-node preset tried first was
       dropped (design notes).
     - powerup bench, own rows at tt and ss_cold: baseline within 100 e of VBL after
       664 us at tt and 817 us at ss_cold, and one count on each discriminator for the
       next 9,000 e pulse (extracted preamplifier and injector, schematic shaper).
   * - C6
     - minor
     - The injector's step spread from 557 to 1,042 e over the corners and moved by
       3,220 ppm/C, a gain error of -26% to +39% for an uncalibrated tester.
     - The ladder current comes from the temperature-flat sum that makes IB_MF, so the
       step goes as a flat voltage times a ratio of res_high_po.
     - injector bench at every corner prints the step at 0, 27 and 70 C: 747 e at tt,
       596 to 931 e over the corners, 390 to 480 ppm/C (schematic).
   * - C7
     - minor
     - The second review's case 2 quoted 1.22 nA, a figure from before two of the
       three attempts.
     - The table gives the three attempts and their figures.
     - reset bench at ss_cold, 30 samples: now 1.367 nA worst (CI run).
   * - R1
     - critical
     - Changed holder: a pulse during the power-up timer is high-passed by the 40 kHz
       start-up loop, so a 9,540 e pulse reads as about 8,400 e, and a 200 kHz train
       during the timer loses every high count. The timer length goes as a gate
       capacitance over a nanoampere (600 to 1,200 us over the corners).
     - End the start-up on a settled output, with a cap near 0.3 ms, and reset the
       timer on a low rail.
     - Not covered: the start-up aid did not land (C5).
   * - R2
     - major
     - Changed holder: the blank ends 1 us after the detector falls, so a 9,540 e
       pulse at ss_hot blanks for about 4.6 us, and a 200 kHz train can blank without
       a break. The 25 us time-out then lifts the blank in the middle of the train and
       the old rate drift returns.
     - Restart the time-out on every detector fall, so that only a flat high output
       times out.
     - Not covered: the blanked holder did not land (C3).
   * - R3
     - major
     - Changed holder: while blanked, both gates of the slow pair sit at VBL, so the
       pair's offset (1.5 mV sigma) drives the hold node. With the slow branch on for
       22% of the time at 200 kHz the baseline settles about 130 e per sigma away
       (400 e per sigma at ss_hot) over 12 to 30 ms, which no 1 ms record shows.
     - Keep the sense gate on the output and steer the pair's current away from the
       hold node during a blank. Add a long train on the model with the holder
       offset as a parameter.
     - Not covered: the blanked holder did not land (C3).
   * - R4
     - major
     - New reference: Isat still goes as 1 / R. With the temperature slope removed it
       is 0.78 to 1.34 of nominal over the resistor corners, and 9,000 e pulses at
       500 kHz plus 1 nA need 1.72 nA, which the high-R corners do not carry.
     - Listed with the rate row of the model. The nominal was chosen for the 1.29 nA
       of 200 kHz with 3 sigma of mismatch; 500 kHz at high R is a stretch case.
     - reset at ss_cold, 30 samples: worst 1.367 nA. Isat at each corner and crossing
       printed by the noise bench (1.60 to 2.19 nA).
   * - R5
     - major
     - New reference: about 140 e rms of the first channel's 198 e had no line in the
       budget, so a change to Mf alone could not reach 180 e at tt.
     - The noise bench prints each group. The bias lines (67 to 42 e) and stage 1 (78
       to 41 e) were quieted as well.
     - noise at every corner, with groups (README); 174.3 e at tt on the schematic.
   * - R6
     - minor
     - A 1 ms train and a power-up run of the whole channel with the counters cost
       many times the count bench, beyond the CI budget at four corners.
     - The 1 ms train runs outside CI (``make train``). The power-up bench is sized
       for about 2.5 CPU-minutes a corner at two corners.
     - CI's CPU time in the closing figures of README.

Fourth review
-------------

The one-sided holder changed the architecture again, so the specification, the plan and
the change went to one reviewer who had no part in it. It worked cases by hand and ran no
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - major
     - The restore branch rectifies the output noise (about 7 mV rms at tt). Without
       pulses the loop settles where the noise's lower tail returns the pull-down, about
       one sigma above the knee, and in a 200 kHz train the output nears the knee only
       late in each period. A hand model gives -145 to -160 e at tt and -220 to -250 e
       at ss_hot with noise, against -43 to -46 e without.
     - The pull-down is off while a pulse detector reads the output more than 10 mV
       above VBL, so the restore branch and the pull-down meet below the trip level in
       a train as at rest. A time-out handles a flat high output. No hold-off after the
       trip was kept (design notes).
     - ``make train`` (noiseless). A train with a seeded input noise source is still to
       do (holder_rate).
   * - H2
     - major
     - The figures quoted with the change were for a loop gain of 1/64, while the
       netlist holds 1/128, and two comments were stale.
     - The comments are corrected, and the train is rerun at tt and ss_hot on the
       netlist as it stands.
     - ``make train`` at tt and ss_hot (README).
   * - H3
     - major
     - Power-up still leaves the channel blind for tens of milliseconds, and the railed
       state at ss, 0 C, nominal passives is a latch for a holder that can only pull
       down above VBL.
     - The time-out's 20 nA pull-down, floored at a replica of the holder's device, so
       the correction is two-sided whenever the output stays high, including during the
       preamplifier's settling. With it the crossing at ss, 0 C and nominal passives
       finds its normal operating point.
     - powerup bench at tt and ss_cold (own rows); noise and injector at the crossing
       (doc/crossings.rst).
   * - H4
     - minor
     - With noise, the rest level depends on the rest excess current, which is set by
       minimum-size devices (XND, XPD against XNM, XPM); about 40 e rms of baseline
       spread that a noiseless dispersion run cannot show.
     - Proposed: at least about 3 um2 for those devices, keeping their current
       density through L. Not built.
     - Dispersion bench (noiseless) only.

Fifth review
------------

The holder then gained a pulse detector, a time-out with a strong pull-down, a floor and
a ceiling on the restore current, so the netlist went to a reviewer once more. It worked
cases by hand and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - major
     - The detector trips about 11 mV above the rest level, with about 5 mV rms of
       mismatch from its small units, loads and the restore pair, so 2 to 3% of channels
       could sit tripped at rest and cycle through the time-out.
     - Detector units at 8 um2, their mirror at 16 um2 and the restore pair at 64 um2.
     - holder-trip bench (``make holder-trip``, 30 samples, seed 1): the trip lies
       15.7 mV above the rest level on average at tt, 2.9 mV rms, 9.6 mV in the worst
       sample (14.4, 3.1 and 7.6 mV at ss_cold). No sample is tripped at rest.
   * - K2
     - major
     - Random arrivals at 200 kHz keep the output above the trip for 20 us often enough
       (about 345 times a second at ss_hot) to fire the time-out and pull the baseline
       down by several hundred electrons.
     - Time-out lengthened to about 60 us.
     - Not covered: a train with random arrivals is still to do (holder_rate).
   * - K3
     - major
     - The 1 ms train had not been run at ss_hot on the netlist under review, and a
       charge balance per period predicts about -130 e there. The switch that gated the
       pull-down also took its source node's charge out of the hold node at every pulse.
     - The pull-down is no longer gated, and the restore pair is back at 2 uA with the
       1:16 mirror.
     - ``make train`` at tt and ss_hot (README); holder_rate stays open at ss_hot.
   * - K4
     - major
     - The strong pull-down's floor was a cascode whose source follows the hold node
       down, so it was no floor, and a long overload could drive the hold node into the
       state where stage 1 saturates.
     - A pMOS pair compares the hold node with the replica and hands the 20 nA to VSSA
       below it.
     - holder-overload bench (``make holder-overload``, tt and ss_cold): the hold node
       still falls past the floor to about 3 mV over 500 us, so the pair is no floor
       either. Stage 1 keeps at least 514 mV to its rails, so it does not saturate, and
       the baseline is back within 100 e 786 us (tt) and 400 us (ss_cold) after the
       overload. The floor stays open in holder_review.
   * - K5
     - minor
     - A leakage step from 0 to 1 nA gives a false count and about 65 us of readings
       some 8,000 e high.
     - None in the circuit: the datasheet states the dead time.
     - leakage-step bench (``make leakage-step``, tt and ss_cold): the baseline sits
       7,833 e (tt) and 9,691 e (ss_cold) high until the time-out fires, and the last
       pulse read more than 500 e off comes 95 us after the step. The datasheet gives
       the wait.
   * - K6
     - minor
     - The design notes, comments, README and pending list described circuits that were
       not in the netlist.
     - Notes and comments brought in line with the netlist; README and pending from the
       CI run.
     - This revision's CI run.

Review of the drawn channel
---------------------------

The channel with its preamplifier, shaper and injector drawn was reviewed on a clean
clone of commit 1f1ab60, by rerunning CI and reading its netlists, layouts and count
waveforms. Four findings came back.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - ``make count`` on a fresh clone stopped at once, because the reduced extraction
       of the preamplifier did not exist. CI never noticed, because ``.ci/run`` built
       the layouts and their reductions by hand before ``signoff run``.
     - Every target that simulates depends on the reduced extractions it reads, which
       are file rules on each cell's GDS, configuration and ``ophwin/reduce.py``. CI
       runs ``make signoff``, which builds the counters, the model and the layouts and
       then runs every configuration in ``signoff/``.
     - ``make count`` on a fresh clone of 7ca8b54 with no build folder: 20 low and 10
       high counts (240 s of CPU with the layouts). CI through ``make signoff``.
   * - D2
     - major
     - reset_isat holds on signoff's draw (worst of 30 at ss_cold 1.316 nA) but not on
       seed 2 (1.2207 nA). Over three draws the sigma is 5.2 to 6.4% of the level, so
       the level less 3 sigma is 1.18 to 1.25 nA against the 1.29 nA the reset must
       carry.
     - IB_MF is 2.2 units of the bias sum in place of 2, the fifth of a unit being five
       units in series, so Isat rises by about 9% (2.01 nA at tt, 1.62 nA at ss_cold).
       Group runs pointed at the input replica's device XREPIN (about half the variance
       on the schematic); a larger replica would need the drawn preamplifier redrawn,
       and the higher Isat alone clears the row at a cost of 3.8 e of ENC at tt.
     - reset bench at ss_cold on the circuits of 225a8c1: signoff's draw worst of 30
       1.438 nA (mean 1.603, sigma 0.072), ``--seed 2`` 1.448 nA (1.574, 0.069),
       ``--seed 3`` 1.419 nA (1.616, 0.076); the crossing at ss, 0 C, VDDP 1.71 V and
       VDDA 1.89 V 1.438 nA (1.603, 0.072). Noise bench in the CI run on 225a8c1: ENC
       179.4, 190.5, 174.8 and 171.2 e at tt, ss_hot, ss_cold and ff_cold; power
       1.037 mW.
   * - D3
     - minor
     - The extracted injector gave 802 e a step at tt, 7% over 750 e, because its
       wiring adds to the 10 fF.
     - The ladder current is 20.5 units of the bias sum (9.3 uA) in place of 22, the
       half unit being two units in series. The plate's return current follows the
       ladder current, so the return time stays as it was.
     - injector bench at every corner on 9391f93: 751.6 e at tt (0.2% over 750 e),
       925.7 at ss_hot, 901.9 at ss_cold and 609.4 at ff_cold; INL at most 2.44 e and
       the repeat ratio at least 0.998. The datasheet gives the step and its
       temperature coefficient at each corner.
   * - D4
     - minor
     - benches/blocks/ held 17 bring-up decks that neither CI nor a make target ran,
       and some no longer matched the cells (shaper_op named devices that had been
       split).
     - Six decks that still characterise a block where no channel bench does (bias
       currents and compliance, the discriminator's gain, hysteresis, offset and delay,
       the plate return time, the preamplifier's step and pole-zero charge, the shaper
       stages' small-signal transfer) run from ``make bring-up``. The eleven that
       channel or block benches replaced are removed.
     - ``make bring-up`` at tt on 4e63ad1: all six run and print their figures
       (20 s of CPU).

Later findings
--------------

Two faults came to light after that review, in a ripple run at a crossing of the rails
and in a loop that no bench had opened.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - major
     - Ripple moved the output by 518 e at ff, 70 C, VDDP 1.89 V, VDDA 1.71 V, because
       the holder's stack on VDDA ran in triode.
     - Stack, replica and hold capacitor on VDDP.
     - Crossings ripple rows, 158.1 e on f158259.
   * - E2
     - major
     - The VIN_REP buffer's loop kept 19.8 to 34.6 deg, because its Miller capacitor had
       no zero resistor.
     - 19 kohm in series with the capacitor, and the buffer's gate as a port.
     - ``buffer_stability`` row, 84.5 deg or more on f158259.
