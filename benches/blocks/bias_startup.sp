* ophwin bias: start-up after a supply ramp
* the ramp ends at 11 us
xbias VDDP 0 PRE MF SHP DISL DISH INJ ophwin_bias
vddp VDDP 0 pwl(0 0 1u 0 11u {vdd_pre})
vdda VDDA 0 {vdd}

* receiving diodes
xlpre PRE PRE VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21 ps=42
xlmf MF MF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlshp SHP SHP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldisl DISL DISL VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xldish DISH DISH VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlinj INJ INJ VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

.control
set num_threads=1
save vddp#branch vdda#branch xbias.gatep xbias.gaten
tran 20n 200u uic
let iout = -i(vdda)
meas tran ifinal avg iout from=180u to=200u
let err = abs(iout/ifinal - 1)
meas tran tlast when err=0.02 cross=last
let settle_us = (tlast - 11u)*1e6
print settle_us
meas tran iddp avg i(vddp) from=180u to=200u
let bias_ua = -iddp*1e6
let out_ua = ifinal*1e6
let vpvn = v(xbias.gatep) - v(xbias.gaten)
meas tran vpvn_final find vpvn at=199u
print bias_ua out_ua
.endc
.end
