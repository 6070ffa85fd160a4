ophwin injector INL bench: charge of every code into a held preamplifier input
.include cells/ophwin_bias.spice

xbias VDDP VSSA IB_PRE IB_MF IB_SHP IB_DISL IB_DISH IB_INJ ophwin_bias
xinj CODE3 CODE2 CODE1 CODE0 STROBE OUT VCAL IB_INJ VDDA VSSA ophwin_injector

* rails
Vddp vddp_src 0 {vdd_pre}
Rddp vddp_src VDDP 0.5
Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 0.5
Vssa VSSA 0 0

* preamplifier input held at its rest level, with an ammeter
* The charge is integrated on 1 fF by the simulator, so QINJ reads 1 V per fC.
Vinj OUT HELD 0
Vheld HELD VSSA 1.2
Fq VSSA QINJ Vinj 1
Cq QINJ VSSA 1f
Rq QINJ VSSA 1e15

* calibration pad
Ccal VCAL VSSA 1p

* code lines and strobe from the tester, 1 ns edges through 50 ohm
Vlevel logic_level 0 {vdd_dig}
Vc0 c0_src 0 0
Vc1 c1_src 0 0
Vc2 c2_src 0 0
Vc3 c3_src 0 0
Vstrobe strobe_src 0 PULSE(0 {vdd_dig} 2u 1n 1n 10u 1)
Rc0 c0_src CODE0 50
Rc1 c1_src CODE1 50
Rc2 c2_src CODE2 50
Rc3 c3_src CODE3 50
Rstrobe strobe_src STROBE 50

* one run a code, each from its own operating point with the plate at rest
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(QINJ) v(xinj.PLATE) v(logic_level)
op
let level = v(logic_level)
set high = $&level
destroy all
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $high*($c - 2*floor($c/2))
  let bit1 = $high*(floor($c/2) - 2*floor($c/4))
  let bit2 = $high*(floor($c/4) - 2*floor($c/8))
  let bit3 = $high*floor($c/8)
  alter Vc0 = $&bit0
  alter Vc1 = $&bit1
  alter Vc2 = $&bit2
  alter Vc3 = $&bit3
  tran 5n 15u 0 0.5u
  wrdata code_{$c}.txt v(STROBE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(QINJ) v(xinj.PLATE)
  destroy all
end
.endc
.end
