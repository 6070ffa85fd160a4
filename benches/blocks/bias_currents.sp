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
let pre_ua = -i(vpre)*1e6
let mf_ua = -i(vmf)*1e6
let shp_ua = -i(vshp)*1e6
let disl_ua = -i(vdisl)*1e6
let dish_ua = -i(vdish)*1e6
let inj_ua = -i(vinj)*1e6
let core_ua = -i(vddp)*1e6
print pre_ua mf_ua shp_ua disl_ua dish_ua inj_ua core_ua

* compliance from 0.4 V to the rail, against the value at 1.0 V
dc vout 0.4 1.7 0.02
let ishp = -i(vshp)
let ref = ishp[30]
let dev = abs(ishp/ref - 1)*100
let compliance_pct = vecmax(dev)
print compliance_pct

* supply sensitivity over the rail range
dc vddp 1.71 1.89 0.18
let isupply = -i(vshp)
let supply_pct = (isupply[1]/isupply[0] - 1)*100
print supply_pct
.endc
.end
