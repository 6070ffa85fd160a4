* window counters in Icarus through d_cosim
* d_cosim maps the first node of a list to the most significant bit.
.model counters d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ophwin_counters.vvp"]
* One decision level, as a flop has. With in_low under in_high the bridge hands the
* synchroniser an unknown whenever a clock edge falls inside an input edge, and the
* edge detector then drops that event.
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=1n t_fall=1n)

* 20 MHz clock
* A d_osc clock on the digital side halved the run time, but at one crossing ngspice
* then rejected a step after Icarus had moved on and stopped on a time reversal, so the
* clock stays an analog source whose edges are breakpoints.
* Edges of 5 ns: with 1 ns edges the count bench took 553 s of CPU at tt, and with 5 ns
* 474 s, with the same counts and baselines within 0.4 e.
Vclk clk VSSA PULSE(0 {vdd_dig} 0 5n 5n 20n 50n)

adig [DISC_H DISC_L gate rst_n clk] [dh dl dgate drst dclk] to_logic
acount [dh dl dgate drst dclk]
+ [h15 h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0
+  l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] counters
alevel [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+       h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15]
+ [vl0 vl1 vl2 vl3 vl4 vl5 vl6 vl7 vl8 vl9 vl10 vl11 vl12 vl13 vl14 vl15
+  vh0 vh1 vh2 vh3 vh4 vh5 vh6 vh7 vh8 vh9 vh10 vh11 vh12 vh13 vh14 vh15] to_level
