* ophwin bias: output currents and compliance
xbias VDDP 0 PRE MF SHP DISL DISH INJ ophwin_bias
vddp VDDP 0 {vdd_pre}
vout OUT 0 1.0
vpre PRE OUT 0
vmf MF OUT 0
vshp SHP OUT 0
vdisl DISL OUT 0
vdish DISH OUT 0
vinj INJ OUT 0

.control
set num_threads=1
op
print v(xbias.vn) v(xbias.vp) v(xbias.vc) v(xbias.vco) v(xbias.vm) v(xbias.nr) v(xbias.n1) v(xbias.n2) v(xbias.npre)
print i(vpre) i(vmf) i(vshp) i(vdisl) i(vdish) i(vinj) i(vddp)
dc vout 0.3 1.8 0.1
print i(vpre) i(vmf) i(vshp) i(vinj)
.endc
.end
