Crossings
=========

The four corners of the sign-off hold the process, the rails, the temperature and the
passives together. The crossings below pull them apart, as the specification's ranges
allow, and each block's shortest bench runs there once, outside CI. ``make crossings``
runs them from ``benches/crossings.toml``, one run folder and one thread a run. The
figures come from ``make crossings`` on commit 8e0d793 for the first six crossings and on
commit a54279e for the last two, whose circuits are the same, with the preamplifier, the
shaper and the injector as their reduced extractions and the bias block and the
discriminators as schematics, at the bench named in each table. VDDD is 1.71 V at the
last two crossings and at the sign-off's own row at vddp_high_vdda_low, and 1.8 V at the
other two crossings with unequal rails.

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
   * - tt_hot_vddp_high
     - tt, nominal, 70 C
     - 1.89 V, 1.71 V
   * - ff_cold_vddp_high
     - ff, low, 0 C
     - 1.89 V, 1.71 V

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
     - 13.2
     - 180.2
     - 1.90
     - 35.9
     - 1.13
     - 866
     - 0.15
   * - ss_lowpass_hot
     - 12.4
     - 181.4
     - 2.25
     - 45.2
     - 0.70
     - 653
     - 1.33
   * - ff_hot_low
     - 11.6
     - 190.1
     - 2.48
     - 42.7
     - 0.73
     - 619
     - 5.59
   * - ss_cold_nominal
     - 24.4
     - 168.6
     - 1.85
     - 39.9
     - 0.88
     - 759
     - 0.07
   * - vddp_high_vdda_low
     - 10.5
     - 189.0
     - 2.53
     - 42.6
     - 0.74
     - 627
     - 5.57
   * - vddp_low_vdda_high
     - 24.6
     - 174.1
     - 1.62
     - 35.6
     - 1.10
     - 905
     - 0.07
   * - tt_hot_vddp_high
     - 10.9
     - 189.1
     - 2.04
     - 40.0
     - 0.91
     - 767
     - 3.66
   * - ff_cold_vddp_high
     - 12.8
     - 170.3
     - 2.54
     - 45.2
     - 0.70
     - 606
     - 0.10

The limits are those of the specification's rows: ENC 220 e, injector INL 120 e, bias
start-up 50 us. The ENC is highest at the fast, hot crossings (ff_hot_low and
vddp_high_vdda_low), where Isat is highest and the reset's shot noise with it. The first channel gave 226.0 e there and 229.4 e at
vddp_high_vdda_low on schematics, so the ENC at ff_hot_low is kept as a row in
``signoff/ophwin_crossings.toml``. So is the ENC at ss_cold_nominal, where the benches
once stopped on a too-small time step (design notes, "Operating points lost on a model
bin at ss"). Isat is lowest at vddp_low_vdda_high, above the 1.29 nA that 1 nA of
leakage and the signal need.

.. list-table:: Shaper, discriminators and loops (linearity, count, ripple and stability benches)
   :header-rows: 1

   * - Crossing
     - Linearity (%)
     - Low and high counts
     - Baseline before pulse 20 (e)
     - Ripple, output movement (e)
     - Ripple, counts at 1,500 e
     - Preamplifier margin (deg)
     - VIN_REP buffer margin (deg)
     - Shaper margin (deg)
   * - ff_highpass_cold
     - 0.187
     - 20 and 10
     - -33
     - 120.2
     - 0
     - 107.8
     - 99.0
     - 82.8
   * - ss_lowpass_hot
     - 0.140
     - 20 and 10
     - -27
     - 164.5
     - 0
     - 108.1
     - 86.4
     - 79.3
   * - ff_hot_low
     - 0.213
     - 20 and 10
     - -18
     - 171.0
     - 0
     - 111.4
     - 84.0
     - 75.2
   * - ss_cold_nominal
     - 0.161
     - 20 and 10
     - -47
     - 144.1
     - 0
     - 106.3
     - 94.0
     - 78.1
   * - vddp_high_vdda_low
     - 0.391
     - 20 and 10
     - -20
     - 158.2
     - 0
     - 111.6
     - 84.6
     - 81.1
   * - vddp_low_vdda_high
     - 0.133
     - 20 and 10
     - -3
     - 122.2
     - 0
     - 104.9
     - 100.5
     - 77.3
   * - tt_hot_vddp_high
     - 0.190
     - 20 and 10
     - -38
     - 137.2
     - 0
     - 107.2
     - 94.2
     - 82.6
   * - ff_cold_vddp_high
     - 0.179
     - 20 and 10
     - -52
     - 165.7
     - 0
     - 109.6
     - 84.3
     - 75.2

The linearity limit is 2%, the counts must be exactly 20 and 10, the ripple may move the
output by 200 e with no count, and every loop needs 60 deg of margin. The count bench
also counts the discriminator edges from the waveform, and at every crossing they agree
with the counters.

The summing node rests one input VSG under VDDP, so with VDDP at 1.89 V and VDDA at
1.71 V it sits closest to the shaper's rail. There the ripple once moved the output by
518 e, because the holder's output stack, then on VDDA, ran in triode (design notes,
"Holder output stack starved at VDDP high and VDDA low"). The ripple rows at
vddp_high_vdda_low are kept in ``signoff/ophwin_crossings.toml``. The highest
non-linearity is at that crossing too, and it stays far inside the limit. The lowest
margin is stage 2a's, 75.2 deg at ff_cold_vddp_high and at ff_hot_low, against 73.8 deg
at the sign-off's ff_cold.
