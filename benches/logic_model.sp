ophwin logic bench: sequencer and window counters in d_cosim around the channel model
* Runs from the project's root. Three bursts of two strobes at codes 2, 7 and 12 against
* thresholds at 6.5 and 10.5 codes, and one burst refused for a period of 33,999 cycles.

.control
pre_osdi build/model/ophwin_channel.osdi
.endc

.model channel ophwin_channel_model vdd=1.8

* channel model under test, with the strip's leakage
Nch IN STROBE CODE3 CODE2 CODE1 CODE0 VTHL VTHH VBL OUT DISC_L DISC_H 0 channel
Ileak 0 IN 1n

* calibration copy: one code-15 strobe at 2 us gives the step at the output
Ncal IN_CAL STROBE_CAL HI HI HI HI HI HI VBL OUT_CAL DISC_L_CAL DISC_H_CAL 0 channel
Ileak_cal 0 IN_CAL 1n
Vstrobe_cal STROBE_CAL 0 PULSE(0 1.8 2u 5n 5n 10u 1)

* tester levels; thresholds are parked high until the step is known
Vhi HI 0 1.8
Vlo LO 0 0
Vvbl vbl_src 0 0.3
Vthl thl_src 0 1.5
Vthh thh_src 0 1.5
Rvbl vbl_src VBL 10k
Rthl thl_src VTHL 10k
Rthh thh_src VTHH 10k
Cvbl VBL 0 2p
Cthl VTHL 0 2p
Cthh VTHH 0 2p

* injector code: 2 for burst A, 7 for burst B, 12 for burst C
Vcode3 CODE3 0 PWL(0 0 6.99m 0 6.991m 1.8)
Vcode2 CODE2 0 PWL(0 0 3.45m 0 3.451m 1.8 6.99m 1.8 6.991m 1.8)
Vcode1 CODE1 0 PWL(0 1.8 6.99m 1.8 6.991m 0)
Vcode0 CODE0 0 PWL(0 0 3.45m 0 3.451m 1.8 6.99m 1.8 6.991m 0)

* tester control: reset to 1 us, test mode, and START for bursts A, B, refused and C
Vrst rst_n 0 PWL(0 0 1u 0 1.001u 1.8)
Vtest test 0 PWL(0 0 0.5u 0 0.501u 1.8)
Vgate gate 0 0
Vstart start 0 PWL(0 0 20u 0 20.005u 1.8 21u 1.8 21.005u 0
+ 3.5m 0 3.50001m 1.8 3.501m 1.8 3.50101m 0
+ 6.95m 0 6.95001m 1.8 6.951m 1.8 6.95101m 0
+ 7.0m 0 7.00001m 1.8 7.001m 1.8 7.00101m 0)

* PERIOD is 34,000 (0x84D0) except from 6.92 to 6.98 ms, where it is 33,999 (0x84CF)
Vp4 p4 0 PWL(0 1.8 6.92m 1.8 6.92001m 0 6.98m 0 6.98001m 1.8)
Vp3 p3 0 PWL(0 0 6.92m 0 6.92001m 1.8 6.98m 1.8 6.98001m 0)
Vp2 p2 0 PWL(0 0 6.92m 0 6.92001m 1.8 6.98m 1.8 6.98001m 0)
Vp1 p1 0 PWL(0 0 6.92m 0 6.92001m 1.8 6.98m 1.8 6.98001m 0)
Vp0 p0 0 PWL(0 0 6.92m 0 6.92001m 1.8 6.98m 1.8 6.98001m 0)

* sequencer and counters in Icarus, with the clock inside
* d_cosim maps the first node of a list to the most significant bit. One decision level
* on the bridges, so that Icarus never samples an unknown inside an input edge.
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/ophwin_logic.vvp"]
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=1n t_fall=1n)

ain [DISC_H DISC_L start test gate rst_n
+    LO LO LO LO LO LO LO LO LO LO LO LO LO LO HI LO
+    HI LO LO LO LO HI LO LO HI HI LO p4 p3 p2 p1 p0]
+ [ddh ddl dstart dtest dgate drst
+  dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] to_logic
alogic [ddh ddl dstart dtest dgate drst
+       dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+       dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+  h15 h14 h13 h12 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0 derror dbusy dstrobe] logic
aout [derror dbusy dstrobe l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+     h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15]
+ [ERROR BUSY STROBE vl0 vl1 vl2 vl3 vl4 vl5 vl6 vl7 vl8 vl9 vl10 vl11 vl12 vl13 vl14 vl15
+  vh0 vh1 vh2 vh3 vh4 vh5 vh6 vh7 vh8 vh9 vh10 vh11 vh12 vh13 vh14 vh15] to_level

* counts as voltages, one volt a count
Bcount_l count_l 0 V = (v(vl0) + 2*v(vl1) + 4*v(vl2) + 8*v(vl3) + 16*v(vl4) + 32*v(vl5)
+ + 64*v(vl6) + 128*v(vl7) + 256*v(vl8) + 512*v(vl9) + 1024*v(vl10) + 2048*v(vl11)
+ + 4096*v(vl12) + 8192*v(vl13) + 16384*v(vl14) + 32768*v(vl15)) / 1.8
Bcount_h count_h 0 V = (v(vh0) + 2*v(vh1) + 4*v(vh2) + 8*v(vh3) + 16*v(vh4) + 32*v(vh5)
+ + 64*v(vh6) + 128*v(vh7) + 256*v(vh8) + 512*v(vh9) + 1024*v(vh10) + 2048*v(vh11)
+ + 4096*v(vh12) + 8192*v(vh13) + 16384*v(vh14) + 32768*v(vh15)) / 1.8

.control
set num_threads=1
save v(OUT) v(OUT_CAL) v(DISC_L) v(DISC_H) v(STROBE) v(BUSY) v(ERROR) v(count_l) v(count_h)

* calibration strobe, then the thresholds
* Steps of at most 100 ns, because the strobes arrive from Icarus at ngspice's next
* time point and the peaks are read from the samples.
stop when time > 10u
tran 100n 10.45m 0 100n
meas tran cal_base avg v(OUT_CAL) from=1u to=2u
meas tran cal_peak max v(OUT_CAL) from=2u to=8u
let step = (cal_peak - cal_base) / 15
let thr_low = cal_base + 6.5 * step
let thr_high = cal_base + 10.5 * step
alter Vthl = $&thr_low
alter Vthh = $&thr_high
delete all
resume

* windows from each START to the end of its burst: codes 2, 7, refused, 12
let window_start = vector(4)
let window_stop = vector(4)
let window_start[0] = 20u
let window_stop[0] = 3.45m
let window_start[1] = 3.5m
let window_stop[1] = 6.92m
let window_start[2] = 6.93m
let window_stop[2] = 6.99m
let window_start[3] = 7.0m
let window_stop[3] = 10.44m

* expected: code 2 under the low threshold, 7 over it, 12 over both; the refused START
* fires nothing and leaves the counts of the burst before
let expect_strobes = vector(4)
let expect_low = vector(4)
let expect_high = vector(4)
let expect_error = vector(4)
let expect_strobes[0] = 2
let expect_strobes[1] = 2
let expect_strobes[2] = 0
let expect_strobes[3] = 2
let expect_low[0] = 0
let expect_low[1] = 2
let expect_low[2] = 2
let expect_low[3] = 2
let expect_high[0] = 0
let expect_high[1] = 0
let expect_high[2] = 0
let expect_high[3] = 2
let expect_error[0] = 0
let expect_error[1] = 0
let expect_error[2] = 1
let expect_error[3] = 0

* rising edges from the waveforms
let last = length(time) - 1
let before_last = last - 1
let later = time[1,$&last]
let strobe_rises = (v(STROBE)[1,$&last] gt 0.9) * (v(STROBE)[0,$&before_last] le 0.9)
let low_rises = (v(DISC_L)[1,$&last] gt 0.9) * (v(DISC_L)[0,$&before_last] le 0.9)
let high_rises = (v(DISC_H)[1,$&last] gt 0.9) * (v(DISC_H)[0,$&before_last] le 0.9)

* A check passes only on a value that was read, so a broken run fails all 29.
let checks = 29
let passed = 0
if abs(step - 0.032) lt 0.016
  let passed = passed + 1
end

let k = 0
while k < 4
  let t_start = window_start[k]
  let t_stop = window_stop[k]
  let inside = (later gt t_start) * (later lt t_stop)
  let strobes = mean(strobe_rises * inside) * length(inside)
  let low_edges = mean(low_rises * inside) * length(inside)
  let high_edges = mean(high_rises * inside) * length(inside)

  * a failed measure keeps its old value, so each starts from an impossible one
  let low_read = -1
  let high_read = -1
  let error_read = -1
  let busy_read = -1
  meas tran low_read find v(count_l) at=$&t_stop
  meas tran high_read find v(count_h) at=$&t_stop
  meas tran error_read find v(ERROR) at=$&t_stop
  meas tran busy_read find v(BUSY) at=$&t_stop
  let error_flag = error_read / 1.8
  let busy_flag = busy_read / 1.8

  if abs(strobes - expect_strobes[k]) lt 0.5
    let passed = passed + 1
  end
  if abs(low_read - expect_low[k]) lt 0.5
    let passed = passed + 1
  end
  if abs(high_read - expect_high[k]) lt 0.5
    let passed = passed + 1
  end
  if abs(error_flag - expect_error[k]) lt 0.5
    let passed = passed + 1
  end
  if abs(busy_flag) lt 0.5
    let passed = passed + 1
  end

  * counters against the edges of the model's discriminators in the same window
  if k ne 2
    if abs(low_edges - low_read) lt 0.5
      let passed = passed + 1
    end
    if abs(high_edges - high_read) lt 0.5
      let passed = passed + 1
    end
  else
    if abs(low_edges + high_edges) lt 0.5
      let passed = passed + 1
    end
  end

  echo "window $&k: strobes $&strobes, low $&low_read (edges $&low_edges), high $&high_read (edges $&high_edges), error $&error_flag, busy $&busy_flag"
  let k = k + 1
end

* busy in the middle of the last burst
let busy_mid = -1
meas tran busy_mid find v(BUSY) at=8m
if abs(busy_mid / 1.8 - 1) lt 0.5
  let passed = passed + 1
end

let failures = checks - passed
echo "step $&step V a code, thresholds $&thr_low and $&thr_high V"
echo "failures = $&failures"
.endc
.end
