ophwin injector bench: charge into the preamplifier input for every code, a repeated strobe and the step over temperature
.include benches/common/channel_probed.inc
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel_probed

.include benches/common/levels.inc

* logic level for the code lines
Vlevel logic_level 0 {vdd_dig}

* Gear integration: with the trapezoidal rule the detector's output rang between -0.4
* and 1.9 V after a code-2 pulse at ss_cold on the extracted shaper, lifted the hold
* node by 8 mV through the time-out's switches, and the run stopped on a too-small step.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xch.QINJ) v(xch.xinj.PLATE) v(logic_level)
op
let level = v(logic_level)
set high = $&level

* all 16 codes in one run
* Code k is strobed at 2 us + k * 2.5 ms for 10 us, and the code lines change 5 us after
* each strobe falls, while the plate ramps back. The plate of code 15 needs about 2 ms
* at ss_hot to come back within 10 uV (0.6 e) of its rest level. Between the edges only
* the plate ramps, so the step may grow to 20 us.
* The lines are PWL, because a periodic PULSE loses the breakpoint at the end of some of
* its later rising edges, and the step that jumps the edge leaves the plate ringing.
let count = 16
let spacing = 2.5m
let strobe = vector(8*count)
let code0 = vector(4*count + 2)
let code1 = vector(4*count + 2)
let code2 = vector(4*count + 2)
let code3 = vector(4*count + 2)
let code0[1] = 0
let code1[1] = 0
let code2[1] = 0
let code3[1] = 0
let k = 0
while k < count
  let rise = 2u + k*spacing
  let strobe[8*k] = rise
  let strobe[8*k+1] = 0
  let strobe[8*k+2] = rise + 1n
  let strobe[8*k+3] = level
  let strobe[8*k+4] = rise + 10.001u
  let strobe[8*k+5] = level
  let strobe[8*k+6] = rise + 10.002u
  let strobe[8*k+7] = 0
  let change = rise + 15u
  let next = k + 1
  let code0[4*k+2] = change
  let code0[4*k+3] = level*(floor(k/1) - 2*floor(k/2))
  let code0[4*k+4] = change + 1n
  let code0[4*k+5] = level*(floor(next/1) - 2*floor(next/2))
  let code1[4*k+2] = change
  let code1[4*k+3] = level*(floor(k/2) - 2*floor(k/4))
  let code1[4*k+4] = change + 1n
  let code1[4*k+5] = level*(floor(next/2) - 2*floor(next/4))
  let code2[4*k+2] = change
  let code2[4*k+3] = level*(floor(k/4) - 2*floor(k/8))
  let code2[4*k+4] = change + 1n
  let code2[4*k+5] = level*(floor(next/4) - 2*floor(next/8))
  let code3[4*k+2] = change
  let code3[4*k+3] = level*(floor(k/8) - 2*floor(k/16))
  let code3[4*k+4] = change + 1n
  let code3[4*k+5] = level*(floor(next/8) - 2*floor(next/16))
  let k = k + 1
end
alter @Vstrobe[pwl] = strobe
alter @Vcode0[pwl] = code0
alter @Vcode1[pwl] = code1
alter @Vcode2[pwl] = code2
alter @Vcode3[pwl] = code3
tran 5n 37.52m 0 20u
wrdata scan.txt v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xch.QINJ) v(xch.xinj.PLATE)
destroy all

* two code-15 strobes at the minimum period: 10 us high plus the slowest ramp
alter @Vstrobe[pwl] = [ 2u 0 2.001u $high 12.001u $high 12.002u 0 1.702m 0 1.702001m $high 1.712001m $high 1.712002m 0 ]
alter @Vcode0[pwl] = [ 0 $high 1 $high ]
alter @Vcode1[pwl] = [ 0 $high 1 $high ]
alter @Vcode2[pwl] = [ 0 $high 1 $high ]
alter @Vcode3[pwl] = [ 0 $high 1 $high ]
tran 5n 1.716m 0 20u
wrdata repeat.txt v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xch.QINJ) v(xch.xinj.PLATE)
destroy all

* step at 0, 27 and 70 C: code 0 at 2 us, code 15 at 1.002 ms
* The code-0 strobe leaves the plate about 0.1 mV below its rest level, which the return
* device restores well within the millisecond.
alter @Vstrobe[pwl] = [ 2u 0 2.001u $high 12.001u $high 12.002u 0 1.002m 0 1.002001m $high 1.012001m $high 1.012002m 0 ]
alter @Vcode0[pwl] = [ 17u 0 17.001u $high ]
alter @Vcode1[pwl] = [ 17u 0 17.001u $high ]
alter @Vcode2[pwl] = [ 17u 0 17.001u $high ]
alter @Vcode3[pwl] = [ 17u 0 17.001u $high ]
option temp = 0
tran 5n 1.016m 0 20u
wrdata temperature_0.txt v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xch.QINJ) v(xch.xinj.PLATE)
destroy all
option temp = 27
tran 5n 1.016m 0 20u
wrdata temperature_27.txt v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xch.QINJ) v(xch.xinj.PLATE)
destroy all
option temp = 70
tran 5n 1.016m 0 20u
wrdata temperature_70.txt v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xch.QINJ) v(xch.xinj.PLATE)
.endc
.end
