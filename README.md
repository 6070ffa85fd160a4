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

This is a first cut of the whole channel in transistors (schematic level, no layout
yet). It counts correctly at the typical corner. Corners, mismatch, the layouts, the
Verilog-A model, the test-mode sequencer with its flow and the datasheet are still
open; `signoff/pending` lists every open item with its measured value.

## Results

RESULTS_TABLE

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the design machines,
together with ngspice (with d_cosim), Icarus Verilog and Python 3 with NumPy. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make count` | main job: builds the counters and runs the count bench at the typical corner |
| `make test` | the tests: measurement code, post-processing and the counter testbench |

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench at one corner, and
`make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests and then
`signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the channel top `ophwin_channel.spice` |
| `rtl/` | window counters in SystemVerilog, their d_cosim wrapper and testbench |
| `benches/` | the ngspice decks that signoff runs; `benches/blocks/` holds the bring-up decks of each block |
| `ophwin/` | measurement and post-processing code in Python |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | tests of the Python code and the counters |
