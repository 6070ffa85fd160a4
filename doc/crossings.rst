Crossings
=========

The four corners of the sign-off hold the process, the rails, the temperature and the
passives together. The crossings below pull them apart, as the specification's ranges
allow, and each block's shortest bench runs there once, outside CI. ``make crossings``
runs them from ``benches/crossings.toml``, one run folder and one thread a run. All
figures are from the run of those benches on the design at revision e01460d, with the
preamplifier, the shaper and the injector as their reduced extractions and the bias
block and the discriminators as schematics, at the bench named in each table. The
ff_highpass_cold and ss_lowpass_hot runs came from ``make crossings``; the other four
crossings were run with the same command line, three at a time, once more cores were
free.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process, passives, temperature
     - VDDP, VDDA
   * - ff_highpass_cold
     - ff, high, 0 C
     - 1.89 V, 1.89 V
   * - ss_lowpass_hot
     - ss, low, 70 C
     - 1.71 V, 1.71 V
   * - ff_hot_low
     - ff, low, 70 C
     - 1.71 V, 1.71 V
   * - ss_cold_nominal
     - ss, nominal, 0 C
     - 1.71 V, 1.71 V
   * - vddp_high_vdda_low
     - ff, low, 70 C
     - 1.89 V, 1.71 V
   * - vddp_low_vdda_high
     - ss, high, 0 C
     - 1.71 V, 1.89 V

Results
-------

.. list-table:: Bias, preamplifier and injector (startup, noise and injector benches)
   :header-rows: 1

   * - Crossing
     - Bias settle (us)
     - ENC (e)
     - Isat (nA)
     - Gain (uV/e)
     - Peaking (us)
     - Injector step (e)
     - Injector INL (e)
   * - ff_highpass_cold
     - 13.0
     - 178.6
     - 1.76
     - 36.0
     - 1.13
     - 920
     - 0.15
   * - ss_lowpass_hot
     - 12.2
     - 177.8
     - 2.06
     - 45.3
     - 0.70
     - 700
     - 1.31
   * - ff_hot_low
     - 11.4
     - 187.1
     - 2.28
     - 42.9
     - 0.73
     - 660
     - 5.49
   * - ss_cold_nominal
     - 24.2
     - 165.3
     - 1.70
     - 40.0
     - 0.88
     - 810
     - 0.07
   * - vddp_high_vdda_low
     - 10.3
     - 186.4
     - 2.33
     - 42.7
     - 0.74
     - 669
     - 5.46
   * - vddp_low_vdda_high
     - 24.4
     - 170.8
     - 1.48
     - 35.7
     - 1.09
     - 966
     - 0.07

The limits are those of the specification's rows: ENC 220 e, injector INL 120 e, bias
start-up 50 us. The first channel gave 226.0 e at ff_hot_low and 229.4 e at
vddp_high_vdda_low on schematics, both over the limit, so the ENC at ff_hot_low is kept
as a row in ``signoff/ophwin_crossings.toml``. It is now 187.1 e there. The highest
figure is at ff_hot_low, where Isat is highest (2.28 nA) and the reset's shot noise with
it. At ss_cold_nominal the benches, which stopped on a too-small time step in the run
before, now complete: that case lost its operating point on the model bins whose Pclm is
negative at ss (design notes, "Operating points lost on a model bin at ss"). Its ENC is
kept as a row in ``signoff/ophwin_crossings.toml`` as well. Isat is
lowest at vddp_low_vdda_high (1.48 nA), above the 1.29 nA that 1 nA of leakage and the
signal need.

.. list-table:: Shaper, discriminators and loops (linearity, count and stability benches)
   :header-rows: 1

   * - Crossing
     - Linearity (%)
     - Low and high counts
     - Baseline before pulse 20 (e)
     - Preamplifier margin (deg)
     - Shaper margin (deg)
   * - ff_highpass_cold
     - 0.127
     - 20 and 10
     - -43
     - 109.5
     - 85.3
   * - ss_lowpass_hot
     - 0.135
     - 20 and 10
     - -27
     - 108.0
     - 83.0
   * - ff_hot_low
     - 0.218
     - 20 and 10
     - -13
     - 111.5
     - 80.3
   * - ss_cold_nominal
     - 0.142
     - 20 and 10
     - -53
     - 107.6
     - 78.2
   * - vddp_high_vdda_low
     - 0.387
     - 20 and 10
     - +3
     - 111.4
     - 80.1
   * - vddp_low_vdda_high
     - 0.129
     - 20 and 10
     - -9
     - 104.5
     - 77.4


The linearity limit is 2%, the counts must be exactly 20 and 10, and every loop needs
60 deg of margin. The count bench also counts the discriminator edges from the waveform,
and at every crossing they agree with the counters. The highest non-linearity is at
VDDP = 1.89 V with VDDA = 1.71 V, ff and 70 C, where the summing node sits highest under
the lowest shaper rail, and it stays far inside the limit. The lowest margin is the
holder loop's at rest at vddp_low_vdda_high, 77.4 deg.
