ophwin injector bench: charge into the preamplifier input for every code
.include benches/common/channel_probed.inc
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel_probed

.include benches/common/levels.inc

* logic level for the code lines
Vlevel logic_level 0 {vdd_dig}


.control
set num_threads=1
save v.xch.vinj#branch v(logic_level)
op
let level = v(logic_level)
set high = $&level

* strobe high from 2 us to 12 us
alter @Vstrobe[pulse] = [ 0 $high 2u 1n 1n 10u 1 ]

* code 0
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran rise_0 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_0 integ v.xch.vinj#branch from=11.9u to=14u
let code_0_e = rise_0 / 1.602176634e-19
let fall_0_e = fall_0 / 1.602176634e-19
echo "code_0_e = $&code_0_e"
echo "fall_0_e = $&fall_0_e"

* code 1
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran rise_1 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_1 integ v.xch.vinj#branch from=11.9u to=14u
let code_1_e = rise_1 / 1.602176634e-19
let fall_1_e = fall_1 / 1.602176634e-19
echo "code_1_e = $&code_1_e"
echo "fall_1_e = $&fall_1_e"

* code 2
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran rise_2 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_2 integ v.xch.vinj#branch from=11.9u to=14u
let code_2_e = rise_2 / 1.602176634e-19
let fall_2_e = fall_2 / 1.602176634e-19
echo "code_2_e = $&code_2_e"
echo "fall_2_e = $&fall_2_e"

* code 3
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran rise_3 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_3 integ v.xch.vinj#branch from=11.9u to=14u
let code_3_e = rise_3 / 1.602176634e-19
let fall_3_e = fall_3 / 1.602176634e-19
echo "code_3_e = $&code_3_e"
echo "fall_3_e = $&fall_3_e"

* code 4
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran rise_4 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_4 integ v.xch.vinj#branch from=11.9u to=14u
let code_4_e = rise_4 / 1.602176634e-19
let fall_4_e = fall_4 / 1.602176634e-19
echo "code_4_e = $&code_4_e"
echo "fall_4_e = $&fall_4_e"

* code 5
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran rise_5 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_5 integ v.xch.vinj#branch from=11.9u to=14u
let code_5_e = rise_5 / 1.602176634e-19
let fall_5_e = fall_5 / 1.602176634e-19
echo "code_5_e = $&code_5_e"
echo "fall_5_e = $&fall_5_e"

* code 6
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran rise_6 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_6 integ v.xch.vinj#branch from=11.9u to=14u
let code_6_e = rise_6 / 1.602176634e-19
let fall_6_e = fall_6 / 1.602176634e-19
echo "code_6_e = $&code_6_e"
echo "fall_6_e = $&fall_6_e"

* code 7
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran rise_7 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_7 integ v.xch.vinj#branch from=11.9u to=14u
let code_7_e = rise_7 / 1.602176634e-19
let fall_7_e = fall_7 / 1.602176634e-19
echo "code_7_e = $&code_7_e"
echo "fall_7_e = $&fall_7_e"

* code 8
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran rise_8 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_8 integ v.xch.vinj#branch from=11.9u to=14u
let code_8_e = rise_8 / 1.602176634e-19
let fall_8_e = fall_8 / 1.602176634e-19
echo "code_8_e = $&code_8_e"
echo "fall_8_e = $&fall_8_e"

* code 9
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran rise_9 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_9 integ v.xch.vinj#branch from=11.9u to=14u
let code_9_e = rise_9 / 1.602176634e-19
let fall_9_e = fall_9 / 1.602176634e-19
echo "code_9_e = $&code_9_e"
echo "fall_9_e = $&fall_9_e"

* code 10
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran rise_10 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_10 integ v.xch.vinj#branch from=11.9u to=14u
let code_10_e = rise_10 / 1.602176634e-19
let fall_10_e = fall_10 / 1.602176634e-19
echo "code_10_e = $&code_10_e"
echo "fall_10_e = $&fall_10_e"

* code 11
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran rise_11 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_11 integ v.xch.vinj#branch from=11.9u to=14u
let code_11_e = rise_11 / 1.602176634e-19
let fall_11_e = fall_11 / 1.602176634e-19
echo "code_11_e = $&code_11_e"
echo "fall_11_e = $&fall_11_e"

* code 12
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran rise_12 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_12 integ v.xch.vinj#branch from=11.9u to=14u
let code_12_e = rise_12 / 1.602176634e-19
let fall_12_e = fall_12 / 1.602176634e-19
echo "code_12_e = $&code_12_e"
echo "fall_12_e = $&fall_12_e"

* code 13
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran rise_13 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_13 integ v.xch.vinj#branch from=11.9u to=14u
let code_13_e = rise_13 / 1.602176634e-19
let fall_13_e = fall_13 / 1.602176634e-19
echo "code_13_e = $&code_13_e"
echo "fall_13_e = $&fall_13_e"

* code 14
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran rise_14 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_14 integ v.xch.vinj#branch from=11.9u to=14u
let code_14_e = rise_14 / 1.602176634e-19
let fall_14_e = fall_14 / 1.602176634e-19
echo "code_14_e = $&code_14_e"
echo "fall_14_e = $&fall_14_e"

* code 15
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran rise_15 integ v.xch.vinj#branch from=1.5u to=7u
meas tran fall_15 integ v.xch.vinj#branch from=11.9u to=14u
let code_15_e = rise_15 / 1.602176634e-19
let fall_15_e = fall_15 / 1.602176634e-19
echo "code_15_e = $&code_15_e"
echo "fall_15_e = $&fall_15_e"

* two code-15 strobes at the minimum period: 10 us high plus the slowest ramp
alter @Vstrobe[pulse] = [ 0 $high 2u 1n 1n 10u 600u ]
tran 50n 1.22m
meas tran repeat_first integ v.xch.vinj#branch from=1.5u to=7u
meas tran repeat_second integ v.xch.vinj#branch from=601.5u to=607u
let repeat_ratio = repeat_second / repeat_first
echo "repeat_ratio = $&repeat_ratio"
.endc
.end
