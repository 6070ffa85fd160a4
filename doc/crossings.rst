Crossings
=========

The four corners of the sign-off hold the process, the rails, the temperature and the
passives together. The crossings below pull them apart, as the specification's ranges
allow, and each block's shortest bench runs there once, outside CI. ``make crossings``
runs them from ``benches/crossings.toml``, one run folder and one thread a run. All
figures are from schematics, from the run of that target at revision 47b7cdc, at the
bench named in each column. That run came before the holder's 1:192 restore pair and
before the channel ran on the extracted preamplifier and injector; the target has not
been run again since.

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
     - 176.9
     - 1.63
     - 34.6
     - 1.13
     - 868
     - 0.17
   * - ss_lowpass_hot
     - 12.3
     - 179.6
     - 2.18
     - 43.8
     - 0.69
     - 641
     - 1.22
   * - ff_hot_low
     - 11.4
     - 184.7
     - 2.15
     - 41.1
     - 0.73
     - 607
     - 5.08
   * - ss_cold_nominal
     - 24.3
     - fails
     - fails
     - fails
     - fails
     - fails
     - fails
   * - vddp_high_vdda_low
     - 10.4
     - 184.8
     - 2.19
     - 40.9
     - 0.73
     - 615
     - 5.06
   * - vddp_low_vdda_high
     - 24.5
     - 173.6
     - 1.60
     - 34.6
     - 1.07
     - 909
     - 0.09

The limits are those of the specification's rows: ENC 220 e, injector INL 120 e, bias
start-up 50 us. The first channel gave 226.0 e at ff_hot_low and 229.4 e at
vddp_high_vdda_low, both over the limit, so the ENC at ff_hot_low is kept as a row in
``signoff/ophwin_crossings.toml``.

At ss_cold_nominal the noise and injector benches stop on a too-small time step. The
operating point of the channel lands with the holder's hold node at 0 V and the shaper
output railed at 1.68 V, a second stable state of the holder loop that the solver finds
at that crossing alone. The bias starts there. This case is open and listed in
``signoff/pending``.

.. list-table:: Shaper and discriminators (linearity and count benches)
   :header-rows: 1

   * - Crossing
     - Linearity (%)
     - Low and high counts
     - Baseline before pulse 20 (e)
   * - ff_highpass_cold
     - 0.064
     - 20 and 10
     - +36
   * - ss_lowpass_hot
     - 0.051
     - 20 and 10
     - -30
   * - ff_hot_low
     - 0.147
     - 20 and 10
     - +34
   * - ss_cold_nominal
     - not run
     - not run
     - not run
   * - vddp_high_vdda_low
     - 0.272
     - 20 and 10
     - +41
   * - vddp_low_vdda_high
     - 0.064
     - 20 and 10
     - -12

The linearity limit is 2% and the counts must be exactly 20 and 10. The highest
non-linearity is at VDDP = 1.89 V with VDDA = 1.71 V, ff and 70 C, where the summing
node sits highest under the lowest shaper rail, and it stays far inside the limit. The
count at ff_highpass_cold ran with a d_osc counter clock, and the others with the pulse
source of the benches as they stand. At ss_lowpass_hot the d_osc clock had stopped the
run on a time reversal in the co-simulation (design notes, "Count bench stopped on a
time reversal"), and with the pulse source the run completes. The stability bench was
not run at the crossings in this revision, because it costs up to ten CPU-minutes a
crossing, and ss_cold_nominal waits for its operating point. Both are listed in
``signoff/pending``.
