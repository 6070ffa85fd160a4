ophwin photon-counting channel
==============================

ophwin is one readout channel of an edge-on silicon-strip X-ray imager for dual-energy
mammography and angiography. It counts photons in an energy window around the iodine
K-edge at 33.17 keV, which is 9,040 e at 3.67 eV a pair. The channel takes the charge of
a 3 pF strip with up to 1 nA of leakage, shapes it to 0.8 us peaking with 179 e rms of
noise at typical, and counts it above a low and a high threshold in two 16-bit counters.
A charge injector and a test-mode sequencer let a production tester scan the thresholds
and read gain, noise and offset from the S-curves. Every analog device is a SKY130 1.8 V
device and the logic is sky130_fd_sc_hd.

Design
------

.. code-block:: text

    strip 3 pF, 1 nA       VDDP                      VDDA                                   VDDD
      |           +--------------------+   +--------------------------------------+   +--------------------+
      +---- IN -->| preamp, Cf || Mf   |PZ | stage 1 (x5) -> stage 2a -> stage 2b |-->| DISC_L  counters   |
      |           | Cpz || Mpz (20x)   |-->|   ^                            OUT   |   | DISC_H  16 bit x 2 |
    injector ---->| VIN_REP replica    |-->|   +------ baseline holder <-----+    |   | sequencer          |
    10 fF, ladder +--------------------+   |  discriminators: VTHL, VTHH          |   +--------------------+
      ^ CODE[3:0], STROBE                  +--------------------------------------+
    bias: weak-inversion beta multiplier on VDDP, sink currents to every block

The strip's holes are integrated on Cf = 100 fF. Cf is discharged by Mf, a long pMOS in
weak inversion whose saturation current Isat is set by a replica at 1.8 nA nominal, so Mf
carries the strip leakage and the average signal current as long as their sum stays under
Isat. Twenty copies of Cf and Mf (Cpz and Mpz) cancel the preamplifier's pole and send
20 times the signal current into the shaper's summing node.

The shaper is a CR-(RC)^2 of three real poles at tau = 0.4 us. Stage 1 integrates the PZ
current on 400 fF with a 1 Mohm feedback, and stages 2a and 2b are inverting first-order
stages of 4.3 each, so the output rises from its baseline by 40 uV/e at typical. The
shaper is DC-coupled, so 1 nA of leakage would move its output by about 9,200 e. We hold
the baseline with a slow loop that compares the output with VBL and feeds current into
the summing node. It pulls down weakly while a pulse is above VBL, and a fast restore
acts only more than 10 mV below VBL, so it follows the minima between pulses and not the
pulse average. Its output device and hold capacitor sit on VDDP, because the summing node
rests one input VSG under VDDP and would leave a device on VDDA only 0.2 V with VDDP at
1.89 V and VDDA at 1.71 V.

Each discriminator is a pMOS pair with a gain of 4 followed by a comparator with 4 to
8 mV of hysteresis. Its output is a VDDA-level logic signal. The counters take both
discriminators through two-flop synchronisers and edge detectors on the 20 MHz clock and
saturate at 65,535.

The injector puts C x V on a 10 fF MIM capacitor into the input. V is a tap of a
16-tap res_high_po ladder fed with 9.3 uA (11.2 mV and 750 e a step at typical), chosen by
CODE[3:0]. A rising STROBE connects the plate to the tap, and after the falling edge a
weak constant current returns the plate to tap 0 over up to 1.7 ms, so the return adds
only about -35 e. The ladder's top tap is brought out as VCAL, so that the tester can
measure the step.

The bias block is a beta multiplier in weak inversion with a res_high_po resistor and a
start-up branch. It sits on the filtered VDDP rail and sinks a current into every block,
which each block mirrors locally.

Pins
----

============================  =========  ======  ==============================================
Pin                           Direction  Domain  Function
============================  =========  ======  ==============================================
IN                            inout      VDDP    strip and injector node
VTHL, VTHH                    in         VDDA    low and high thresholds, from the tester
VBL                           in         VDDA    baseline level (0.30 V)
CODE[3:0]                     in         VDDD    injector code
STROBE                        in         VDDD    injector strobe, from the sequencer in test mode
VCAL                          out        VDDA    top of the injector ladder, for measurement only
DISC_L, DISC_H                out        VDDA    discriminator outputs to the counters
SHAPER_OUT                    out        VDDA    shaper output, test point with a 1 pF pad load
CLK                           in         VDDD    20 MHz clock
RST_N                         in         VDDD    asynchronous reset, active low
GATE                          in         VDDD    counting gate in normal mode
TEST                          in         VDDD    test mode
START                         in         VDDD    starts a burst in test mode
N[15:0]                       in         VDDD    strobes in a burst
PERIOD[15:0]                  in         VDDD    strobe period in clock cycles
COUNT_L[15:0], COUNT_H[15:0]  out        VDDD    window counts
BUSY                          out        VDDD    a burst is running
ERROR                         out        VDDD    the last START was refused
VDDP, VDDA, VDDD              supply             preamplifier, shaper-and-discriminator and logic rails
VSSA, VSSD                    supply             analog and logic ground
============================  =========  ======  ==============================================

Counters and sequencer
----------------------

In normal mode (TEST low) the counters count while GATE is high. A rising GATE clears
both counters, so each frame starts at zero, and the counts hold after GATE falls until
the next frame.

In test mode the sequencer drives STROBE and the counters' gate. A rising START fires N
strobes, each high for 200 cycles (10 us) and one every PERIOD cycles. The counters are
cleared when START is accepted and count over the N x PERIOD cycles of the burst, while
BUSY is high. The tester must set N, PERIOD and CODE before it raises START.

====================  ===========  =========================================================
Setting or flag       Range        Rule
====================  ===========  =========================================================
N                     1 to 65,535  strobes in a burst; 0 is refused
PERIOD                34,000 to    cycles from one rising STROBE to the next; a shorter
                      65,535       period is refused (1.7 ms, the injector's slowest plate
                                   return plus the 10 us high time)
STROBE high time      200 cycles   fixed
BUSY                  flag         high from an accepted START to the end of the burst
ERROR                 flag         set by a refused START, cleared by the next accepted
                                   START or by RST_N
====================  ===========  =========================================================

A START while BUSY is high is ignored. Leaving test mode ends a burst at once.

Operating conditions
--------------------

==========================================  ===================  ===============================
Condition                                   Range                Note
==========================================  ===================  ===============================
VDDP, VDDA, VDDD                            1.71 to 1.89 V       each rail on its own
VDDP ripple and noise                       not rated            see below
Temperature                                 0 to 70 C
Strip capacitance                           3 pF
Strip leakage                               0 to 1 nA            see the leakage table below
VBL                                         0.30 V
VTHL, VTHH source impedance                 10 kohm, 2 pF        as in every bench
Clock                                       20 MHz
==========================================  ===================  ===============================

VDDP must be filtered. IN follows VDDP, so each step of VDDP reaches the input as a charge
of 3 pF times the step (about 19 e per microvolt), and the specification's ripple row
covers VDDA alone.

Results
-------

The figures below come from the sign-off run on commit f158259 (``make signoff``, which
runs ``signoff run`` on every configuration), unless a row names another run. "Extracted" means that the
preamplifier, the shaper and the injector are their reduced extractions (wiring
capacitance, fingers and resistor segments merged) and the bias block and the
discriminators are schematics. The corners are tt (27 C, 1.8 V), ss_hot (70 C, 1.71 V,
high R and C), ss_cold (0 C, 1.71 V, high R and C) and ff_cold (0 C, 1.89 V, low R
and C), every rail at the corner's voltage.

Channel
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 9 10 10

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - View
     - Bench
   * - ENC, 3 pF and 1 nA (e rms)
     - 220
     - 178.7
     - 189.8
     - 174.0
     - 170.5
     - extracted
     - noise
   * - Gain at the peak (uV/e)
     -
     - 40.2
     - 35.8
     - 35.5
     - 45.3
     - extracted
     - noise
   * - Peaking time (us)
     -
     - 0.90
     - 1.12
     - 1.10
     - 0.70
     - extracted
     - noise
   * - Linearity, 1,000 to 12,000 e (% of 12,000 e)
     - 2
     - 0.156
     - 0.122
     - 0.132
     - 0.160
     - extracted
     - linearity
   * - Low / high counts, 20 pulses of 8,450 and 9,540 e at 200 kHz
     - 20 / 10
     - 20 / 10
     - 20 / 10
     - 20 / 10
     - 20 / 10
     - extracted
     - count
   * - Ripple, output movement (e)
     - 200
     - 141.6
     - 120.2
     - 123.6
     - 164.3
     - extracted
     - ripple
   * - Ripple, counts at a 1,500 e threshold
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - ripple
   * - Injector, deviation from its best line (e)
     - 120
     - 0.30
     - 2.44
     - 0.07
     - 0.10
     - extracted
     - injector
   * - Second of two code-15 strobes 1.7 ms apart, over the first
     - 0.99 to 1.01
     - 0.99998
     - 0.99802
     - 0.99953
     - 1.0000
     - extracted
     - injector
   * - Preamplifier phase margin (deg)
     - 60
     - 107.9
     - 105.1
     - 104.3
     - 109.7
     - extracted
     - stability
   * - VIN_REP buffer phase margin (deg)
     - 60
     - 93.6
     - 100.8
     - 100.5
     - 84.5
     - extracted
     - stability
   * - Shaper and holder phase margin, worst loop (deg)
     - 60
     - 81.7
     - 86.8
     - 78.0
     - 73.8
     - extracted
     - stability
   * - Bias start-up to 2% (us)
     - 50
     - 13.3
     - 12.7
     - 24.6
     - 12.8
     - extracted
     - startup
   * - Holder overshoot after -3,000 e (%)
     - 10
     - 2.29
     - 2.30
     - 5.57
     - 1.52
     - extracted
     - overshoot
   * - Model against transistors, worst peak error (%)
     - 3
     - 0.539
     - 0.494
     - 0.592
     - 1.155
     - model
     - model

Rows at one corner or with mismatch:

===============================================================================  ========  ==========  ==================  ==========  ==================
Figure                                                                           Limit     Value       Corner              View        Bench
===============================================================================  ========  ==========  ==================  ==========  ==================
Analog power, VDDP and VDDA, idle                                                1.3 mW    1.037 mW    tt                  extracted   power
Low threshold dispersion, sigma of 30 samples                                    100 e     67.2 e      tt                  extracted   dispersion
High threshold dispersion, sigma of 30 samples                                   100 e     55.4 e      tt                  extracted   dispersion
Reset Isat, worst of 30 samples                                                  1.29 nA   1.512 nA    ss_cold             extracted   reset
Counts with 100 pA of leakage, low / high                                        20 / 10   20 / 10     tt                  extracted   count_leakage_100p
Counts with 500 pA of leakage, low / high                                        20 / 10   20 / 10     tt                  extracted   count_leakage_500p
Power-up from 0.3 V in 10 us, baseline within 100 e of VBL                       1,000 us  434 / 830   tt / ss_cold        extracted   powerup
First 9,000 e pulse after the baseline settles, one count on each discriminator  1 / 1     1 / 1       tt / ss_cold        extracted   powerup
Lost low counts at 500 kHz, Poisson (stretch)                                    0         508 of 938  tt                  model       model_rate
Logic bench failures                                                             0         0           Icarus and d_cosim  RTL, model  logic
Unknown outputs after reset                                                      0         0           Icarus              RTL         logic
===============================================================================  ========  ==========  ==================  ==========  ==================

While the baseline settles after power-up the discriminators fire several times, so the
tester keeps GATE low for 1 ms after the rails are up. In the power-up bench of the run
above, with thresholds at 2,000 and 6,000 e, the low and high discriminators give 5 and 4
edges at tt and 8 and 10 at ss_cold before the baseline settles, against 1 and 3 pulses.

The ENC at typical also meets the 180 e stretch row, with 1.3 e to spare. The 500 kHz stretch row is not
met: a Poisson train at that mean rate piles up pulses within the shaper's resolving
time, and the model counts about half of them (the count-rate curve below). A periodic
500 kHz train loses no count at tt.

Logic block
~~~~~~~~~~~

The sequencer and counters go through the stock OpenROAD flow on sky130_fd_sc_hd
(``flow/run.sh``). The routed block is timed one corner at a time with a 5% derate on
cells and wires (early 0.95, late 1.05), at the ss 100 C 1.60 V and ff -40 C 1.95 V
libraries, which bracket the logic rail and the temperature range.

=============================  ====================
Figure                         Value
=============================  ====================
Setup slack, slow / fast (ns)  33.54 / 38.05
Hold slack, slow / fast (ns)   0.192 / 0.123
Derate (%)                     5
Detailed-routing violations    0
Cells (without fill and taps)  635
Die                            121.6 um by 121.6 um
=============================  ====================

.. image:: ophwin_logic_layout.png
   :width: 400

Curves
~~~~~~

.. image:: pulse_corners.png
   :width: 600

The shaper output for a 9,000 e strip charge at the four corners (linearity bench,
extracted). The peaking time follows the passive corner, 0.70 us at ff_cold to 1.12 us
at ss_hot, and the gain the MIM and resistor corners.

.. image:: noise_breakdown.png
   :width: 600

The noise by block (noise bench, extracted). The preamplifier's reset and input device
and the strip's own shot noise set most of it. ngspice's devices are silent in
transient, so every noise figure here comes from ``.noise`` through the shaper.

.. image:: injector_line.png
   :width: 600

The injector's charge per code and its deviation from the best line (injector bench,
extracted). The step changes by up to 23% with the corner, see the tester's procedure.

Layout
------

The preamplifier, the shaper and the injector are drawn by Magic scripts (layout/), each
inside a p-tap guard ring on VSSA, DRC-clean and LVS-matched in its own sign-off
configuration. doc/layout.rst describes each floorplan.

============  ======================  ==========
Cell          Size                    Area
============  ======================  ==========
Preamplifier  276 um by 276 um        76,408 um2
Shaper        about 120 um by 592 um  71,157 um2
Injector      82.4 um by 86.4 um      7,123 um2
============  ======================  ==========

.. image:: ophwin_preamp_layout.png
   :width: 400

.. image:: ophwin_shaper_layout.png
   :width: 150

.. image:: ophwin_injector_layout.png
   :width: 400

Model
-----

The Verilog-A model (``model/ophwin_channel.va``, compiled with OpenVAF) carries the
preamplifier's charge step on Cf and its reset current limited at Isat, the
pole-zero cancelled CR-(RC)^2, the baseline holder with its restore and time-out
branches, the baseline offset, the injector with its slow plate return, and two tanh
discriminators with hysteresis. The model bench takes its parameters at each corner from
block runs on the same netlists and compares the model with the transistor channel on
the peaks of charges from 1,000 to 12,000 e.

The parameters that the model bench found at each corner (model bench in that run,
blocks extracted as above):

======================================  =====  ======  =======  =======
Parameter                               tt     ss_hot  ss_cold  ff_cold
======================================  =====  ======  =======  =======
Reset Isat (nA)                         2.040  1.752   1.603    2.482
Feedback capacitance, charge over step  138.2  140.5   141.2    147.7
(fF)
Pole-zero ratio                         19.31  19.37   19.46    19.18
Preamplifier pole (ns)                  47.3   52.0    49.7     43.1
Shaper gain per summing-node electron   2.090  1.847   1.831    2.384
(uV)
Shaper pole, three equal poles (us)     0.391  0.496   0.487    0.301
Baseline offset (mV)                    0.10   0.23    0.53     -0.30
Holder device slope (mV)                164    195     181      136
Restore current, largest (nA)           6.37   4.87    10.6     6.02
Discriminator offset (mV)               -0.14  -0.14   -0.20    -0.14
Discriminator hysteresis (mV)           0.90   1.00    0.78     0.85
Injector step (e)                       751.6  925.6   901.9    609.4
Gain at the strip, model (uV/e)         40.26  35.71   35.56    45.53
Gain at the strip, transistors (uV/e)   40.26  35.85   35.58    45.38
Worst peak error (%)                    0.539  0.494   0.592    1.155
======================================  =====  ======  =======  =======

The model's three equal shaper poles peak at 0.84 us at tt against 0.90 us on
transistors, so the model is meant for amplitudes, counts and rates, and its pulse
shape is close but not exact. The holder's pull-down, time-out, floor and restore lag
are design values, not measured.

For threshold scans a seeded input current noise, white and switched on only in a
window around each strobe, stands in for the devices' noise. It is scaled to the ENC of
the noise bench, and at tt it gives 0.98 of the expected output rms.

Scans on the model
~~~~~~~~~~~~~~~~~~

Records too long for transistors run on the model at tt, with its parameters from the
same block runs (``make scurve`` on commit 9391f93, ``make rate`` and
``make model-speed`` on the code of commit 582b2b1, whose circuits differ from it only
in the injector's step).

.. image:: scurve.png
   :width: 600

The S-curve scan strobes every code from 1 to 15 through the injector, 100 strobes a
point at the 1.7 ms period, with the low threshold in 61 steps of 1 mV around each
code's 50% point. The erfc fits give:

==========================  =============  ======================
Figure                      Model scan     Elsewhere
==========================  =============  ======================
Gain (uV/e)                 40.28          40.3 (noise bench)
Offset above VBL (mV)       0.09           0.10 (model bench)
Noise (e rms)               174.4          175.6 (its source)
Peaking time (us)           0.839          0.89 (noise bench)
==========================  =============  ======================

The noise is the input noise source's, scaled to the noise bench's ENC before the
reset's Isat was raised (175.6 e, now 179.4 e at tt), so the scan
checks the fit and the procedure rather than the noise itself. Code 0 is not scanned,
because with no charge the counts measure noise crossings in the counting window.

.. image:: count_rate.png
   :width: 600

The count-rate sweep puts 9,000 e pulses on 1 nA of leakage, periodic and Poisson, from
10 kHz to 1 MHz, each in a 10 ms frame after 2 ms of settling, with the thresholds at
5,000 and 9,040 e. A periodic train is counted in full up to 500 kHz. At 1 MHz the
pulses are 1 us apart, the output never falls below the low threshold and nothing is
counted. Poisson arrivals fit a paralysable dead time of 1.52 us (4.4% rms, against
2.73 us and 7.8% non-paralysable), so 10% of the counts are lost at 69 kHz and about
57% at 500 kHz. The high counts of a Poisson train are pile-ups, because 9,040 e sits
only 40 e above the 9,000 e pulse.

At ss_cold the reset's Isat (1.60 nA in the model bench) is under the 1.72 nA of 1 nA of leakage and
9,000 e at 500 kHz. On transistors (``make train-500k`` on commit a54279e, extracted, a
periodic train for 1 ms) the low discriminator fires only 33 times in the first 200
pulses and not once in the last 200. The output's swing falls from 6,288 e over the
first pulses (40 to 50 us) to 3,232 e over the last, as the reset saturates. The bench
does not separate pile-up from the reset's share in the first 200. The model keeps counting every
pulse there, with pulses about 20% smaller on its soft output clamp, so it is
optimistic at that corner and rate (``isat_500khz`` in the pending list).

The model runs the count bench's 130 us of 20 pulses in 0.286 s of CPU, against
256.9 s for the transistor channel with its counters in the same target, 897 times
faster. The model figure is the ngspice run alone, and the transistor figure includes
signoff's extraction and the counters in d_cosim.

Tester's procedure
------------------

Gain and thresholds
~~~~~~~~~~~~~~~~~~~

A threshold in electrons is (VTH - VBL - offset) over the gain. The gain must be
measured with a known charge, because the injector's step follows the MIM corner and the
process through the CTAT share of its ladder current:

==============================  ======  ======  =======  =======
Injector figure                 tt      ss_hot  ss_cold  ff_cold
==============================  ======  ======  =======  =======
Charge per code step (e)        752     926     902      609
Step from 0 to 70 C (ppm/C)     376     371     371      435
Charge after a falling STROBE   -33     -29     -30      -38
in the next 2 us (e)
==============================  ======  ======  =======  =======

The step's spread over the corners is -19% to +23% of typical, so an uncalibrated
injector gain can be off by that much. VCAL is the ladder's top tap, 15 steps above
VSSA. Measuring it removes the ladder's share of the spread, and the MIM capacitor's
corner remains. Over 0 to 70 C the step moves by about 3%.

S-curves
~~~~~~~~

The tester sets TEST, CODE, N and PERIOD, raises START and reads COUNT_L and COUNT_H when
BUSY falls. One point of an S-curve is one burst of N strobes at a threshold. A burst
takes N x PERIOD cycles, and PERIOD must be at least 34,000 cycles (1.7 ms at 20 MHz),
because the plate of the injector returns to tap 0 by a constant current after each
strobe and a shorter period would inject less on the next one. A START with a shorter
PERIOD, or with N = 0, is refused and sets ERROR.

A scan of codes 1 to 15 with 61 threshold steps and 100 strobes a point, as in the
model scan above, takes 15 x 61 x 100 x 1.7 ms = 156 s. The noise at typical is about
7 mV at the output, so steps of 1 mV and a span of 4 sigma on each side are enough for
the fit. Each code's 50% point lies at VBL plus the code's charge times the gain, and
the step between codes is about 30 mV at typical.

Leakage
-------

The baseline holder removes the strip's leakage up to the point where the reset Mf
saturates. The table gives the leakage at which the gain for a 9,000 e charge has fallen
by 5% (``make leakage`` on commit 225a8c1, extracted), and the reset's Isat.

=====================================  ======  ======  =======  =======
Figure                                 tt      ss_hot  ss_cold  ff_cold
=====================================  ======  ======  =======  =======
Leakage at a 5% gain loss (nA)         2.09    1.69    1.69     2.56
Reset Isat, nominal (nA)               2.01    1.66    1.62     2.54
=====================================  ======  ======  =======  =======

Every corner carries the specification's 1 nA. The average signal current adds to the
leakage (0.29 nA at 200 kHz of 9,000 e, 0.72 nA at 500 kHz), so at ss_cold and ss_hot a
500 kHz rate of 9,000 e photons with 1 nA of leakage saturates the reset.

A leakage step from 0 to 1 nA shifts the baseline until the holder catches up. The
leakage-step bench (``make leakage-step`` on commit 37afb76, extracted, 9,000 e pulses
every 10 us from 5 us after the step) gives:

===========================================================  ======  =======
Figure                                                       tt      ss_cold
===========================================================  ======  =======
Baseline before the first pulse after the step (e)           +7,833  +9,691
Deepest undershoot before a pulse (e)                        -784    -651
Last pulse read more than 500 e off, after the step (us)     95      95
Baseline 195 us after the step (e)                           -120    -51
Low-threshold edges less pulses, 200 us after the step       -5      -6
===========================================================  ======  =======

The baseline stays up by the step's full size until the holder's 60 us time-out fires,
the low discriminator stays high over the pulses in that time, and the baseline then
undershoots before it returns. A tester that changes the strip bias should therefore
wait at least 100 us before it counts.
