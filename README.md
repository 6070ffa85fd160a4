# ophwin

ophwin is one photon-counting readout channel for an edge-on silicon-strip X-ray
imager (dual-energy mammography and angiography around the iodine K-edge at
33.17 keV, 9,040 e). It is analog and mixed-signal IP on SKY130 1.8 V devices: a
charge-sensitive preamplifier with a continuous reset, a CR-(RC)^2 shaper of 0.8 us
peaking with a baseline holder, two DC-coupled discriminators, two 16-bit window
counters, a charge injector and a beta-multiplier bias reference. It runs from three
rails (preamplifier VDDP, shaper-and-discriminator VDDA, logic VDDD), each 1.71 to
1.89 V, over 0 to 70 C. VDDP must be filtered, because IN follows it: a step of VDDP
reaches the input as 3 pF times the step, about 19 e per microvolt.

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

The whole channel exists as transistor schematics, one block a file in `cells/`. The
preamplifier, the shaper and the injector are drawn in Magic by scripts in `layout/`,
each DRC-clean and LVS-matched in its own configuration, and the channel's rows run on
their reduced extractions; the bias block and the discriminators are schematics. The
logic (window counters and the test-mode sequencer) is SystemVerilog, simulated inside
ngspice by d_cosim on Icarus and taken through the stock OpenROAD flow on
sky130_fd_sc_hd. A Verilog-A model of the channel (`model/`, compiled with OpenVAF)
takes its parameters from block runs at each corner and carries the long records.
Every row of the specification is met at every corner, except the stretch row on lost
counts at 500 kHz. The reset's Isat row holds on signoff's own mismatch draw and on
two others at ss_cold (worst of 90 samples 1.423 nA). The 1 ms pulse train still moves
the baseline by more than the 100 e target after 50 pulses (`holder_rate` in
`signoff/pending`). `signoff/pending`
lists every open item with its measured value, and CI prints it. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

Every figure below comes from one sign-off run (`make signoff` on commit f158259, whose
circuits are those of 714a6e1, `signoff run` on every configuration, as CI runs it). The
clean-clone CI run on commit 630bd23 printed the same figures. In the channel's rows the
preamplifier, the shaper and the injector are their reduced extractions (wiring capacitance, fingers
and resistor segments merged) and the bias block and the discriminators are schematics
("extracted" below; signoff's own table calls these rows "on the schematic", because two
of the five cells are). The block rows run on the block's own extraction. The model
rows compare the Verilog-A model with that channel, and the logic rows come from RTL
and the routed block. The worst value is taken over the corners tt, ss_hot, ss_cold and
ff_cold unless the row names fewer.

| Row | Limit | Worst | Where | View | Bench | Status |
|---|---|---|---|---|---|---|
| ENC, 3 pF and 1 nA | 220 e | 189.8 e | ss_hot | extracted | noise | met |
| ENC at typical (stretch) | 180 e | 178.7 e | tt | extracted | noise | met |
| Shaper linearity, 1,000 to 12,000 e | 2% | 0.160% | ff_cold | extracted | linearity | met |
| Low counts, 20 pulses of 8,450 and 9,540 e at 200 kHz | 20 | 20 | every corner | extracted | count | met |
| High counts, same pulses | 10 | 10 | every corner | extracted | count | met |
| Low and high counts with 100 pA of leakage (own rows) | 20, 10 | 20, 10 | tt | extracted | count_leakage_100p | met |
| Low and high counts with 500 pA of leakage (own rows) | 20, 10 | 20, 10 | tt | extracted | count_leakage_500p | met |
| Low threshold dispersion | 100 e rms | 67.2 e | tt, 30 samples | extracted | dispersion | met |
| High threshold dispersion | 100 e rms | 55.4 e | tt, 30 samples | extracted | dispersion | met |
| Ripple, output movement | 200 e | 164.3 e | ff_cold | extracted | ripple | met |
| Ripple, counts at 1,500 e | 0 | 0 | every corner | extracted | ripple | met |
| Injector, deviation from best line | 120 e | 2.4 e | ss_hot | extracted | injector | met |
| Analog power | 1.3 mW | 1.04 mW | tt | extracted | power | met |
| Preamplifier phase margin | 60 deg | 104.3 deg | ss_cold | extracted | stability | met |
| Shaper and holder phase margin | 60 deg | 73.8 deg | ff_cold | extracted | stability | met |
| VIN_REP buffer phase margin (own row) | 60 deg | 84.5 deg | ff_cold | extracted | stability | met |
| Bias start-up to 2% | 50 us | 24.6 us | ss_cold | extracted | startup | met |
| Model against transistors, worst peak error | 3% | 1.16% | ff_cold | model | model | met |
| Lost low counts at 500 kHz, Poisson (stretch) | 0 | 508 of 938 | tt | model | model_rate | not met (pile-up) |
| Logic bench failures (counters and sequencer in Icarus, and around the model in d_cosim) | 0 | 0 | tt | RTL | logic | met |
| Unknown outputs after reset | 0 | 0 | Icarus | RTL | logic | met |
| Setup slack, slow and fast, 5% derate | 0 ns | 33.54 ns | slow | routed | flow | met |
| Hold slack, slow and fast, 5% derate | 0 ns | 0.123 ns | fast | routed | flow | met |
| Derate in the flow's timing | 5% | 5% | | routed | flow | met |
| Detailed-routing violations | 0 | 0 | | routed | flow | met |
| Holder overshoot after -3,000 e (own row) | 10% | 5.57% | ss_cold | extracted | overshoot | met |
| Second of two code-15 strobes 1.7 ms apart (own row) | 0.99 to 1.01 | 0.9980 | ss_hot | extracted | injector | met |
| Reset Isat, every mismatch sample (own row) | 1.29 nA | 1.512 nA | ss_cold, 30 samples | extracted | reset | met |
| Power-up from 0.3 V in 10 us: baseline within 100 e of VBL (own row) | 1,000 us | 830 us | ss_cold | extracted | powerup | met |
| Power-up: first 9,000 e pulse after the baseline settles, one count on each discriminator (own rows) | 1, 1 | 1, 1 | tt, ss_cold | extracted | powerup | met |
| ENC at ff, 70 C, 1.71 V (own row, `ophwin_crossings.toml`) | 220 e | 190.1 e | ff_hot_low | extracted | noise | met |
| ENC at ss, 0 C, 1.71 V, nominal passives (own row, `ophwin_crossings.toml`) | 220 e | 168.6 e | ss_cold_nominal | extracted | noise | met |
| Ripple, output movement and counts, at ff, 70 C, VDDP 1.89 V, VDDA 1.71 V (own rows, `ophwin_crossings.toml`) | 200 e, 0 | 158.1 e, 0 | vddp_high_vdda_low | extracted | ripple | met |
| Preamplifier ENC alone (`ophwin_preamp.toml`) | 220 e | 180.9 e | ff_cold | extracted | noise (preamp_enc.sp) | met |
| Shaper ripple shift alone (`ophwin_shaper.toml`) | 200 e | 159.6 e | ff_cold | extracted | ripple (shaper_ripple.sp) | met |
| Injector INL alone (`ophwin_injector.toml`) | 120 e | 2.5 e | ss_hot | extracted | injector (injector_inl.sp) | met |

The three drawn blocks are DRC-clean (Magic's full deck in their scripts and signoff's
DRC) and LVS-matched in their own configurations, which end in SIGNOFF PASS, as does
the crossings configuration. The channel ends in SIGNOFF PASS as well, with its three
planted faults caught (the bias core's resistor by the power row, the sequencer's
strobe period by the logic bench, and the preamplifier's bias output by the model row).
The injector's planted layout fault is caught by LVS in its own configuration. The
stretch row at 500 kHz is printed and gates nothing. The datasheet gives every row at
every corner and the model's parameters.

Other figures that the same run prints (channel, extracted as above, unless named):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gain at the peak (uV/e) | 40.2 | 35.8 | 35.5 | 45.3 |
| Peaking time (us) | 0.90 | 1.12 | 1.10 | 0.70 |
| ENC, preamplifier (extracted, as a whole) (e) | 142.7 | 147.2 | 129.4 | 141.2 |
| ENC, strip leakage (e) | 76.0 | 85.8 | 86.0 | 66.3 |
| ENC, shaper (extracted, as a whole) (e) | 64.2 | 73.2 | 66.0 | 58.2 |
| ENC, bias (e) | 40.8 | 40.3 | 42.4 | 36.6 |
| ENC, the rest (e) | 2.4 | 2.7 | 2.1 | 2.5 |
| Reset Isat (nA) | 2.01 | 1.66 | 1.62 | 2.54 |
| Preamplifier ENC alone, its own bench (e) | 174.6 | 174.1 | 158.8 | 180.9 |
| Baseline before pulse 1 / 5 / 10 / 20 of the count bench (e) | -2 / -22 / -35 / -63 | -2 / +63 / +44 / +31 | -2 / +51 / +26 / -1 | -2 / -30 / -38 / -51 |
| Ripple, output movement (e) | 142 | 120 | 124 | 164 |
| Shaper's own ripple shift, its own bench (e) | 142 | 124 | 127 | 160 |
| Preamplifier crossover / closed-loop bandwidth (MHz) | 4.67 / 2.59 | 4.79 / 2.90 | 6.22 / 3.36 | 4.16 / 2.43 |
| VIN_REP buffer crossover (MHz) / margin (deg) | 6.21 / 93.6 | 5.16 / 100.8 | 5.08 / 100.5 | 7.41 / 84.5 |
| Stage 1 / 2a / 2b margin (deg) | 88.9 / 81.7 / 90.0 | 88.4 / 88.3 / 93.4 | 86.9 / 90.5 / 96.8 | 88.0 / 73.8 / 84.6 |
| Holder margin at rest / 10 / 20 mV below VBL (deg) | 85.4 / 87.5 / 88.0 | 86.8 / 87.7 / 88.0 | 78.0 / 83.9 / 85.3 | 86.6 / 88.2 / 88.6 |
| Preamplifier rise, 10 to 90% (ns), overshoot | 177, 0 | 184, 0 | 189, 0 | 179, 0 |
| Shaper undershoot after 9,000 e (%), zero crossings | 0.24, 0 | 0.20, 0 | 0.19, 0 | 0.21, 0 |
| Holder overshoot after -3,000 e (%) | 2.3 | 2.3 | 5.6 | 1.5 |
| Injector charge per step (e) | 752 | 926 | 902 | 609 |
| Injector step, 0 to 70 C (ppm/C) | 376 | 371 | 371 | 435 |
| Charge in the 2 us after a falling strobe (e) | -33 | -29 | -30 | -38 |
| Power-up: baseline settled (us) | 434 | | 830 | |

The ENC groups are ngspice's per-device noise summed by block. The extracted
preamplifier's and shaper's devices carry the extractor's numbers, so each is one group;
the bias group is the bias block. The injector step follows the MIM corner and the
process through the CTAT share of its current, so thresholds are placed from a gain
measured with a known strip charge, never from the injector. The charge after a falling
strobe is mostly the plate's return current over those 2 us, not switch charge.

The loop gains are measured at the joints that the channel top closes between cell
ports, with a voltage and a current injected at each joint, so the same bench runs on
extracted cells. The stability bench also prints the closed-loop bandwidth that follows
from the loop gain, and the rise, overshoot and ringing of the preamplifier, stage 1 and
shaper outputs after a 9,000 e charge.

The clean-clone CI run on 630bd23 took 71.4 CPU-minutes (user plus sys: 4,192 s and
91 s) and 14.5 minutes on 8 cores. CI may take 20 times the CPU time of `make count` at
tt on the same machine. `make count` took 266 s of CPU in that run's clone right after
it, so CI took 16.1 times that. Earlier CI runs took 12.1 times (9827fcc) and 15.5 times
(225a8c1) their `make count`. The flow runs on two threads, and CI runs with one BLAS thread, because
more threads only added CPU time there (design notes, CI over its CPU budget). Runs
outside CI, on the channel as above (`make train` on commit a54279e, whose circuits are
those of 714a6e1):

| Run | Figure | tt | ss_hot |
|---|---|---|---|
| `make train` | baseline before pulse 5 of a 1 ms train at 200 kHz (e) | -26 | +24 |
| `make train` | baseline before pulse 50 (e) | -111 | -39 |
| `make train` | baseline before pulse 199 (e) | -128 | -177 |

The train's target is 100 e at every recorded pulse, which the present holder misses
at pulses 50 and 199 (`holder_rate` in the pending list). The crossings of the
specification's ranges are in `doc/crossings.rst`. The other records outside CI, on the
channel as above or on the model where named:

| Run | Commit | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| `make leakage` | 225a8c1 | leakage at a 5% gain loss (nA) | 2.09 | 1.69 | 1.69 | 2.56 |
| `make leakage-step` | 37afb76 | baseline 5 us after a 0 to 1 nA step (e) | +7,833 | | +9,691 | |
| `make leakage-step` | 37afb76 | last pulse read more than 500 e off, after the step (us) | 95 | | 95 | |
| `make holder-trip` | code of 582b2b1 | detector trip less rest, mean / sigma / worst of 30 (mV) | 15.7 / 2.9 / 9.6 | | 14.4 / 3.1 / 7.6 | |
| `make holder-overload` | a54279e | recovery within 100 e after 500 us held high (us) | 786 | | 400 | |
| `make scurve` | 9391f93 | model: gain (uV/e), offset (mV), noise (e) from the erfc fits | 40.28, 0.09, 174.4 | | | |
| `make rate` | code of 582b2b1 | model: paralysable dead time (us), rate at 10% loss (kHz) | 1.52, 69 | | | |
| `make model-speed` | code of 582b2b1 | CPU of the count bench over that of the model on its 20 pulses | 897 | | | |
| `signoff sim ... reset --samples 30` | f158259 (signoff's draw from its sign-off run) | reset Isat at ss_cold, mean / sigma / worst of 30 (nA), signoff's draw, seed 2, seed 3 | | | 1.617 / 0.067 / 1.512, 1.588 / 0.084 / 1.423, 1.610 / 0.069 / 1.456 | |
| `make train-500k` | a54279e | low edges for the first / last 200 of 500 pulses at 500 kHz | | | 33 / 0 | |
| `make train-500k` | a54279e | output swing of the first / last pulses (e) | | | 6,288 / 3,232 | |

No run failed. The first S-curve runs stopped on their own coverage check (code 1's
scan reached only 2.6 sigma beyond its 50% point) until the scan span was widened and
windows that open with the discriminator high were counted as fired. The holder-trip
bench draws its samples with seed 1. The holder-overload bench shows that the strong
pull-down's floor does not stop the hold node (`holder_review` in the pending list).
At 500 kHz and ss_cold the transistor channel piles up and then stops counting as the
reset saturates, while the model keeps counting (`isat_500khz`). The train, 500 kHz,
holder-overload and reset records were rerun on the present circuits, after the holder's
output stack moved to VDDP and the VIN_REP buffer got its zero resistor (714a6e1). The
leakage records (225a8c1 and 37afb76), the S-curve scan (9391f93) and the other scan,
rate and holder records (code of 582b2b1) predate those changes, and the S-curve's noise
source was scaled to the ENC of its time (175.6 e at tt, now 178.7 e).

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the design machines,
together with ngspice (with d_cosim), Icarus Verilog, Magic with the SKY130 kit,
OpenVAF, OpenROAD-flow-scripts with Yosys and OpenROAD (in `$FLOW_HOME`), and Python 3
with NumPy, SciPy and Matplotlib (KLayout's Python module only for the layout
pictures). Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make count` | main job: builds the counters and the reduced extractions of the drawn cells, then runs the count bench at the typical corner |
| `make test` | the tests: measurement, post-processing, model-bench, fit and plot code, and the logic runner |

Targets outside CI, each with its results recorded below or in the datasheet:

| Command | What it does |
|---|---|
| `make train` | the 1 ms pulse train at 200 kHz at tt and ss_hot |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`doc/crossings.rst`) |
| `make leakage` | the strip leakage at a 5% gain loss at each corner |
| `make leakage-step` | strip leakage stepped from 0 to 1 nA under 9,000 e pulses, at tt and ss_cold |
| `make holder-trip` | the holder's detector trip less the rest level over 30 mismatch samples, at tt and ss_cold |
| `make holder-overload` | the shaper output held high for 500 us, hold level and recovery, at tt and ss_cold |
| `make scurve` | S-curves through the injector on the model: codes 1 to 15, 61 steps of 1 mV, 100 strobes a point, erfc fits |
| `make rate` | count-rate sweeps on the model, periodic and Poisson, 10 kHz to 1 MHz, 10 ms frames, dead-time fits |
| `make model-speed` | the count bench's 20 pulses on the model against the transistor count bench, CPU over CPU |
| `make train-500k` | 1 ms of 9,000 e pulses at 500 kHz at ss_cold, where the reset's Isat is lowest |
| `make bring-up` | the blocks' own bring-up decks on their schematics at one corner (below) |
| `make plots` | the datasheet's plots from a sign-off run's folder (`RUNS=`) and the scan tables |

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench at one corner,
`make blocks CORNER=ss_hot` the rows of the three drawn blocks, `make model` compiles
the Verilog-A model, `make flow` runs the logic through the OpenROAD flow into
`build/flow`, and `make signoff` builds the counters, the model, the layouts and their
reductions and then runs `signoff run` on every configuration in `signoff/`. CI
(`.ci/run`) runs `make test` and `make signoff`, so it builds through the same targets
as a user. The configurations are the channel
(`ophwin.toml`), the crossings kept as rows (`ophwin_crossings.toml`) and the
preamplifier, shaper and injector on their own rows (`ophwin_preamp.toml`,
`ophwin_shaper.toml`, `ophwin_injector.toml`). The channel's benches are listed once,
in `benches/channel.toml`, and the model, model_rate and flow benches in
`signoff/ophwin.toml`. `make layout` builds the three GDS files from their scripts,
`make reduced` extracts them and merges parallel fingers and resistor segments
(`ophwin/reduce.py`), and `make layout-png` and `make logic-png` render the pictures in
`doc/`.

The block rows load each block as the channel does. The preamplifier's ENC is read
from the current it sends into the shaper's summing node (`benches/preamp_enc.sp`),
with the CR-(RC)^2 weighting done in Python. The shaper's ripple bench
(`benches/shaper_ripple.sp`) puts the summing-node image of a 9,000 e strip charge
(20 times that charge, the ratio of Cpz to Cf) into the summing node behind Cpz and
Mpz's conductance, with the discriminators as its load. The injector's bench
(`benches/injector_inl.sp`) strobes each code once into a held input.

The bring-up decks in `benches/blocks/` run on the blocks' schematics
(`make bring-up CORNER=tt`, about 20 s of CPU) and print:

| Deck | Block | Figures |
|---|---|---|
| `bias_currents` | bias | each output current, the compliance from 0.4 V to the rail, the supply sensitivity |
| `discriminator_static` | discriminator | threshold-stage gain, trip levels, hysteresis at the input and at the comparator, offset, supply current |
| `discriminator_pulse` | discriminator | delay for a pulse 1 mV and 20 mV over the threshold, one clean edge pair at 9,540 e |
| `injector_ramp_bias` | injector with the bias | plate return time and slope, return current, two code-15 strobes at the shortest period |
| `step` | preamplifier | output step per electron and the pole-zero charge ratio and tail, 1,000 to 12,000 e |
| `ac` | shaper | each stage's small-signal transfer against its ideal pole |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the channel top `ophwin_channel.spice` |
| `layout/` | the Magic scripts that draw the preamplifier, the shaper and the injector, with their shared helpers |
| `model/` | the channel's Verilog-A model |
| `rtl/` | window counters and test-mode sequencer in SystemVerilog; `rtl/tb/` holds their testbenches and d_cosim wrappers |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the logic |
| `benches/` | the ngspice decks that signoff runs; `benches/model/` holds the model bench's decks, `benches/blocks/` the bring-up decks of each block |
| `ophwin/` | measurement, model-bench, scan, fit and plot code in Python |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes, layout and crossings |
| `tests/` | tests of the Python code; `tests/faults/` holds the planted faults and `tests/cases/` the plot tests' tables |
