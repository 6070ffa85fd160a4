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
save v(xch.QINJ) v(logic_level)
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
meas tran before_0 find v(xch.QINJ) at=1.5u
meas tran held_0 find v(xch.QINJ) at=11.9u
meas tran after_0 find v(xch.QINJ) at=14u
let code_0_e = (held_0 - before_0) * 1e-15 / 1.602176634e-19
let fall_0_e = (after_0 - held_0) * 1e-15 / 1.602176634e-19
echo "code_0_e = $&code_0_e"
echo "fall_0_e = $&fall_0_e"

* code 1
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran before_1 find v(xch.QINJ) at=1.5u
meas tran held_1 find v(xch.QINJ) at=11.9u
meas tran after_1 find v(xch.QINJ) at=14u
let code_1_e = (held_1 - before_1) * 1e-15 / 1.602176634e-19
let fall_1_e = (after_1 - held_1) * 1e-15 / 1.602176634e-19
echo "code_1_e = $&code_1_e"
echo "fall_1_e = $&fall_1_e"

* code 2
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran before_2 find v(xch.QINJ) at=1.5u
meas tran held_2 find v(xch.QINJ) at=11.9u
meas tran after_2 find v(xch.QINJ) at=14u
let code_2_e = (held_2 - before_2) * 1e-15 / 1.602176634e-19
let fall_2_e = (after_2 - held_2) * 1e-15 / 1.602176634e-19
echo "code_2_e = $&code_2_e"
echo "fall_2_e = $&fall_2_e"

* code 3
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = 0
tran 5n 16u
meas tran before_3 find v(xch.QINJ) at=1.5u
meas tran held_3 find v(xch.QINJ) at=11.9u
meas tran after_3 find v(xch.QINJ) at=14u
let code_3_e = (held_3 - before_3) * 1e-15 / 1.602176634e-19
let fall_3_e = (after_3 - held_3) * 1e-15 / 1.602176634e-19
echo "code_3_e = $&code_3_e"
echo "fall_3_e = $&fall_3_e"

* code 4
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran before_4 find v(xch.QINJ) at=1.5u
meas tran held_4 find v(xch.QINJ) at=11.9u
meas tran after_4 find v(xch.QINJ) at=14u
let code_4_e = (held_4 - before_4) * 1e-15 / 1.602176634e-19
let fall_4_e = (after_4 - held_4) * 1e-15 / 1.602176634e-19
echo "code_4_e = $&code_4_e"
echo "fall_4_e = $&fall_4_e"

* code 5
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran before_5 find v(xch.QINJ) at=1.5u
meas tran held_5 find v(xch.QINJ) at=11.9u
meas tran after_5 find v(xch.QINJ) at=14u
let code_5_e = (held_5 - before_5) * 1e-15 / 1.602176634e-19
let fall_5_e = (after_5 - held_5) * 1e-15 / 1.602176634e-19
echo "code_5_e = $&code_5_e"
echo "fall_5_e = $&fall_5_e"

* code 6
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran before_6 find v(xch.QINJ) at=1.5u
meas tran held_6 find v(xch.QINJ) at=11.9u
meas tran after_6 find v(xch.QINJ) at=14u
let code_6_e = (held_6 - before_6) * 1e-15 / 1.602176634e-19
let fall_6_e = (after_6 - held_6) * 1e-15 / 1.602176634e-19
echo "code_6_e = $&code_6_e"
echo "fall_6_e = $&fall_6_e"

* code 7
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = 0
tran 5n 16u
meas tran before_7 find v(xch.QINJ) at=1.5u
meas tran held_7 find v(xch.QINJ) at=11.9u
meas tran after_7 find v(xch.QINJ) at=14u
let code_7_e = (held_7 - before_7) * 1e-15 / 1.602176634e-19
let fall_7_e = (after_7 - held_7) * 1e-15 / 1.602176634e-19
echo "code_7_e = $&code_7_e"
echo "fall_7_e = $&fall_7_e"

* code 8
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran before_8 find v(xch.QINJ) at=1.5u
meas tran held_8 find v(xch.QINJ) at=11.9u
meas tran after_8 find v(xch.QINJ) at=14u
let code_8_e = (held_8 - before_8) * 1e-15 / 1.602176634e-19
let fall_8_e = (after_8 - held_8) * 1e-15 / 1.602176634e-19
echo "code_8_e = $&code_8_e"
echo "fall_8_e = $&fall_8_e"

* code 9
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran before_9 find v(xch.QINJ) at=1.5u
meas tran held_9 find v(xch.QINJ) at=11.9u
meas tran after_9 find v(xch.QINJ) at=14u
let code_9_e = (held_9 - before_9) * 1e-15 / 1.602176634e-19
let fall_9_e = (after_9 - held_9) * 1e-15 / 1.602176634e-19
echo "code_9_e = $&code_9_e"
echo "fall_9_e = $&fall_9_e"

* code 10
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran before_10 find v(xch.QINJ) at=1.5u
meas tran held_10 find v(xch.QINJ) at=11.9u
meas tran after_10 find v(xch.QINJ) at=14u
let code_10_e = (held_10 - before_10) * 1e-15 / 1.602176634e-19
let fall_10_e = (after_10 - held_10) * 1e-15 / 1.602176634e-19
echo "code_10_e = $&code_10_e"
echo "fall_10_e = $&fall_10_e"

* code 11
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = 0
alter Vcode3 = $high
tran 5n 16u
meas tran before_11 find v(xch.QINJ) at=1.5u
meas tran held_11 find v(xch.QINJ) at=11.9u
meas tran after_11 find v(xch.QINJ) at=14u
let code_11_e = (held_11 - before_11) * 1e-15 / 1.602176634e-19
let fall_11_e = (after_11 - held_11) * 1e-15 / 1.602176634e-19
echo "code_11_e = $&code_11_e"
echo "fall_11_e = $&fall_11_e"

* code 12
alter Vcode0 = 0
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran before_12 find v(xch.QINJ) at=1.5u
meas tran held_12 find v(xch.QINJ) at=11.9u
meas tran after_12 find v(xch.QINJ) at=14u
let code_12_e = (held_12 - before_12) * 1e-15 / 1.602176634e-19
let fall_12_e = (after_12 - held_12) * 1e-15 / 1.602176634e-19
echo "code_12_e = $&code_12_e"
echo "fall_12_e = $&fall_12_e"

* code 13
alter Vcode0 = $high
alter Vcode1 = 0
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran before_13 find v(xch.QINJ) at=1.5u
meas tran held_13 find v(xch.QINJ) at=11.9u
meas tran after_13 find v(xch.QINJ) at=14u
let code_13_e = (held_13 - before_13) * 1e-15 / 1.602176634e-19
let fall_13_e = (after_13 - held_13) * 1e-15 / 1.602176634e-19
echo "code_13_e = $&code_13_e"
echo "fall_13_e = $&fall_13_e"

* code 14
alter Vcode0 = 0
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran before_14 find v(xch.QINJ) at=1.5u
meas tran held_14 find v(xch.QINJ) at=11.9u
meas tran after_14 find v(xch.QINJ) at=14u
let code_14_e = (held_14 - before_14) * 1e-15 / 1.602176634e-19
let fall_14_e = (after_14 - held_14) * 1e-15 / 1.602176634e-19
echo "code_14_e = $&code_14_e"
echo "fall_14_e = $&fall_14_e"

* code 15
alter Vcode0 = $high
alter Vcode1 = $high
alter Vcode2 = $high
alter Vcode3 = $high
tran 5n 16u
meas tran before_15 find v(xch.QINJ) at=1.5u
meas tran held_15 find v(xch.QINJ) at=11.9u
meas tran after_15 find v(xch.QINJ) at=14u
let code_15_e = (held_15 - before_15) * 1e-15 / 1.602176634e-19
let fall_15_e = (after_15 - held_15) * 1e-15 / 1.602176634e-19
echo "code_15_e = $&code_15_e"
echo "fall_15_e = $&fall_15_e"

* two code-15 strobes at the minimum period: 10 us high plus the slowest ramp
alter @Vstrobe[pulse] = [ 0 $high 2u 1n 1n 10u 1.7m ]
tran 50n 3.42m
meas tran first_before find v(xch.QINJ) at=1.5u
meas tran first_held find v(xch.QINJ) at=11.9u
meas tran second_before find v(xch.QINJ) at=1.7015m
meas tran second_held find v(xch.QINJ) at=1.7119m
let repeat_ratio = (second_held - second_before) / (first_held - first_before)
echo "repeat_ratio = $&repeat_ratio"
.endc
.end
