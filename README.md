# ophwin

ophwin is one photon-counting readout channel for an edge-on silicon-strip X-ray
imager (dual-energy mammography and angiography around the iodine K-edge at
33.17 keV, 9,040 e). It is analog and mixed-signal IP on SKY130 1.8 V devices: a
charge-sensitive preamplifier with a continuous reset, a CR-(RC)^2 shaper of 0.8 us
peaking with a baseline holder, two DC-coupled discriminators, two 16-bit window
counters, a charge injector and a beta-multiplier bias reference. It runs from three
rails (preamplifier VDDP, shaper-and-discriminator VDDA, logic VDDD), each 1.71 to
1.89 V, over 0 to 70 C.

```
 strip 3 pF, 1 nA        VDDP                         VDDA                                   VDDD
   |            +---------------------+   +--------------------------------------+   +------------------+
   +----- IN -->| preamp, Cf || Mf    |PZ | stage 1 (x5) -> stage 2a -> stage 2b |-->| DISC_L  counters |
   |            | Cpz || Mpz (20x)    |-->|   ^                            OUT   |   | DISC_H  16 bit x2|
 injector ----->| VIN_REP replica     |-->|   +------ baseline holder <-----+    |   +------------------+
 10 fF, ladder  +---------------------+   |  discriminators: VTHL, VTHH          |
   ^ CODE[3:0], STROBE                    +--------------------------------------+
 bias: weak-inversion beta multiplier on VDDP, sink currents to every block
```

## Status

The whole channel exists as transistor schematics, one block a file in `cells/`, with
the window counters in SystemVerilog simulated inside ngspice by d_cosim on Icarus. It
counts correctly at all four corners, and at typical with 0.1 and 0.5 nA of strip
leakage as well. It meets every binding transistor row of the specification on
schematics, the stretch ENC at typical included. The specification judges ENC, ripple
and the injector on extracted layouts, which do not exist yet. Two findings of the last
review are still open: the baseline follows the pulse rate over long trains, and after
power-up the holder needs tens of milliseconds to reach the baseline. The layouts, the
Verilog-A model, the test-mode sequencer with its OpenROAD flow, three of the four
planted faults and the datasheet are not built yet. `signoff/pending` lists every open
item with its measured value, and CI prints it.

## Results

Every figure in the first two tables comes from one CI run (`bash .ci/run` on a clean
clone, `signoff run` on both configurations), with the blocks simulated as schematics with junction areas
and estimated wire loads. No layout is drawn or extracted yet, and no figure comes from
a model. The worst value is taken over the corners tt, ss_hot, ss_cold and ff_cold
unless the row names fewer.

| Row | Limit | Worst | Where | View | Bench | Status |
|---|---|---|---|---|---|---|
| ENC, 3 pF and 1 nA | 220 e | 189.3 e | ss_hot | schematic | noise | met |
| ENC at typical (stretch) | 180 e | 174.3 e | tt | schematic | noise | met |
| Shaper linearity, 1,000 to 12,000 e | 2% | 0.070% | ff_cold | schematic | linearity | met |
| Low counts, 20 pulses of 8,450 and 9,540 e at 200 kHz | 20 | 20 | every corner | schematic | count | met |
| High counts, same pulses | 10 | 10 | every corner | schematic | count | met |
| Low and high counts with 100 pA of leakage (own rows) | 20, 10 | 20, 10 | tt | schematic | count_leakage_100p | met |
| Low and high counts with 500 pA of leakage (own rows) | 20, 10 | 20, 10 | tt | schematic | count_leakage_500p | met |
| Low threshold dispersion | 100 e rms | 70.7 e | tt, 30 samples | schematic | dispersion | met |
| High threshold dispersion | 100 e rms | 74.3 e | tt, 30 samples | schematic | dispersion | met |
| Ripple, output movement | 200 e | 135.2 e | ff_cold | schematic | ripple | met |
| Ripple, counts at 1,500 e | 0 | 0 | every corner | schematic | ripple | met |
| Injector, deviation from best line | 120 e | 2.3 e | ss_hot | schematic | injector | met |
| Analog power | 1.3 mW | 1.06 mW | tt | schematic | power | met |
| Preamplifier phase margin | 60 deg | 110.0 deg | ff_cold | schematic | stability | met |
| Shaper and holder phase margin | 60 deg | 66.4 deg | ff_cold | schematic | stability | met |
| Bias start-up to 2% | 50 us | 24.5 us | ss_cold | schematic | startup | met |
| Counter bench failures, unknowns after reset | 0 | 0 | Icarus | RTL | logic | met |
| Holder overshoot after -3,000 e (own row) | 10% | 3.1% | ff_cold | schematic | overshoot | met |
| Second of two code-15 strobes 1.7 ms apart (own row) | 0.99 to 1.01 | 0.9992 | ss_hot | schematic | injector | met |
| Reset Isat, every mismatch sample (own row) | 1.29 nA | 1.367 nA | ss_cold, 30 samples | schematic | reset | met |
| ENC at ff, 70 C, 1.71 V (own row, `ophwin_crossings.toml`) | 220 e | 184.7 e | ff_hot_low | schematic | noise | met |
| Model agreement, model rate, flow slack and routing | | | | | | not built |

Other figures that the same run prints:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gain at the peak (uV/e) | 38.7 | 34.3 | 34.4 | 43.8 |
| Peaking time (us) | 0.88 | 1.11 | 1.07 | 0.68 |
| Isat of the reset device (nA) | 1.85 | 1.62 | 1.60 | 2.19 |
| ENC, reset (Mf and Mpz) (e) | 98.9 | 108.0 | 93.7 | 93.2 |
| ENC, strip leakage (e) | 78.4 | 89.2 | 87.6 | 68.7 |
| ENC, input device (e) | 71.7 | 73.4 | 63.9 | 72.5 |
| ENC, fold (e) | 46.5 | 45.1 | 42.3 | 48.7 |
| ENC, shaper stage 1 (e) | 40.4 | 46.4 | 41.6 | 36.4 |
| ENC, bias (e) | 41.1 | 42.7 | 42.7 | 36.9 |
| ENC, the rest (e) | 62.0 | 69.5 | 62.8 | 57.0 |
| Baseline before pulse 5 / 20 of the count bench (e) | -40 / -57 | +67 / +36 | +34 / -10 | -31 / -49 |
| Ripple, output movement (e) | 114 | 95 | 98 | 135 |
| Preamplifier crossover / closed-loop bandwidth (MHz) | 4.44 / 2.65 | 4.61 / 2.67 | 5.33 / 2.74 | 4.13 / 2.70 |
| Preamplifier rise, 10 to 90% (ns), overshoot | 141, 0 | 152, 0 | 149, 0 | 143, 0 |
| Holder margin at rest / 10 / 20 mV below VBL (deg) | 85.6 / 66.8 / 82.7 | 86.5 / 83.8 / 85.6 | 86.4 / 82.2 / 84.4 | 85.0 / 84.5 / 76.5 |
| Shaper undershoot after 9,000 e (%), zero crossings | 0.35, 0 | 0.36, 0 | 0.19, 0 | 0.25, 0 |
| Injector charge per step (e) | 747 | 931 | 906 | 596 |
| Injector step, 0 to 70 C (ppm/C) | 409 | 393 | 393 | 480 |
| Charge in the 2 us after a falling strobe (e) | -43 | -40 | -40 | -47 |

The ENC groups are ngspice's per-device noise summed by block: the reset is Mf and its
19 Mpz copies, the input device is the preamplifier's pair, the fold is its sink and
cascode, stage 1 is the first shaper amplifier, and the bias group takes the bias block
and the preamplifier's bias filters. The injector step follows the MIM corner and the
process through the CTAT share of its current, so thresholds are placed from a gain
measured with a known strip charge, never from the injector. The charge after a
falling strobe is mostly the plate's return current over those 2 us, not switch charge.

The loop gains are measured at the joints that the channel top closes between cell
ports, with a voltage and a current injected at each joint, so the same bench runs on
extracted cells. The preamplifier's loop gain stays close to unity over several MHz,
because the 2 pF of Cpz stop loading its output above stage 1's crossover, so its
crossover frequency moves a lot between corners while its margin does not. The
stability bench therefore also prints the closed-loop bandwidth that follows from the
loop gain, and the rise, overshoot and ringing of the preamplifier, stage 1 and shaper
outputs after a 9,000 e charge.

That CI run took 135 CPU-minutes (user plus sys) and 24.5 minutes on 8 cores. Runs
outside CI, on schematics (`make train`, on the design as it stands here):

| Run | Figure | tt | ss_hot |
|---|---|---|---|
| `make train` | baseline before pulse 5 of a 1 ms train at 200 kHz (e) | -48 | +9 |
| `make train` | baseline before pulse 50 (e) | -108 | -33 |
| `make train` | baseline before pulse 199 (e) | -396 | -143 |

The train's target is 100 e at every recorded pulse, which the present holder misses
(`holder_rate` in the pending list). The crossings of the specification's ranges are in
`doc/crossings.rst`, and the leakage each corner carries comes from `make leakage`.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the design machines,
together with ngspice (with d_cosim), Icarus Verilog and Python 3 with NumPy. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make count` | main job: builds the counters and runs the count bench at the typical corner |
| `make test` | the tests: measurement code, post-processing and the counter testbench |

Targets outside CI: `make train` runs the 1 ms pulse train at tt and ss_hot,
`make crossings` each block's shortest bench at the crossings of the specification's
ranges, and `make leakage` the leakage capacity at each corner.

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench at one corner,
`make blocks CORNER=ss_hot` the rows of the three blocks that will be drawn, and
`make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests and then
`signoff run` on every configuration in `signoff/`: the channel (`ophwin.toml`), the
crossings kept as rows (`ophwin_crossings.toml`) and the preamplifier, shaper and
injector on their own rows (`ophwin_preamp.toml`, `ophwin_shaper.toml`,
`ophwin_injector.toml`). The channel's benches are listed once, in
`benches/channel.toml`. Until a block is drawn its configuration has `layout = ""`,
so signoff simulates its schematic and notes the missing layout.

The block rows load each block as the channel does. The preamplifier's ENC is read
from the current it sends into the shaper's summing node (`benches/preamp_enc.sp`),
with the CR-(RC)^2 weighting done in Python. The shaper's ripple bench
(`benches/shaper_ripple.sp`) puts the summing-node image of a 9,000 e strip charge
(20 times that charge, the ratio of Cpz to Cf) into the summing node behind Cpz and
Mpz's conductance, with the discriminators as its load. The injector's bench
(`benches/injector_inl.sp`) strobes each code once into a held input.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the channel top `ophwin_channel.spice` |
| `rtl/` | window counters in SystemVerilog, their d_cosim wrapper and testbench |
| `benches/` | the ngspice decks that signoff runs; `benches/blocks/` holds the bring-up decks of each block |
| `ophwin/` | measurement and post-processing code in Python |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | tests of the Python code and the counters; `tests/faults/` holds the planted faults |
