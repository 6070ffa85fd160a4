Design notes
============

Each entry is a failure met while bringing up a block, with its cause and the fix
that went in. Figures are from schematic runs at the corner named.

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

Channel benches
---------------

Operating points that would not converge
   The injector bench failed its operating point for one code at ss_hot (a singular
   matrix at a body node of the holder's 100 pA branch), and the linearity bench
   stopped with a too-small time step at ss_cold. The default gmin of 1e-12 S is a
   picoampere at a volt, which is not small beside the holder's 0.1 nA branch, the
   reset's nanoamperes and the plate's 0.27 nA return. With gmin at 1e-15 S for every
   run, both benches complete at those corners.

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
