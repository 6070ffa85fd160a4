* shaper small-signal transfer of each stage against its ideal one pole
.param leak = 20n
vpre pre 0 dc 0 ac 1
cpz pre sum 2p
impz sum 0 {leak}
cwire_sum sum 0 20f
vvin vin_src 0 1.2
rvin vin_src vin_rep 1k
vvbl vbl_src 0 0.3
rvbl vbl_src vbl 10k
vdda vdda 0 {vdd}
vddp vddp 0 {vdd_pre}
ibias ib_shp 0 10u
cload out 0 1.5p
xdut sum sum n2a n2a n2b n2b out vin_rep vbl out ib_shp vddp vdda 0 ophwin_shaper
.control
set num_threads=1
ac lin 5 100k 2.1meg
let wt = j(2*pi*frequency*0.402e-6)
let e1 = v(xdut.out1)/v(pre)/(-5*wt/(1+wt))
let e2 = v(xdut.out2a)/v(xdut.out1)/(-4.3/(1+wt))
let e3 = v(out)/v(xdut.out2a)/(-4.3/(1+wt))
let p1 = ph(e1)*180/pi
let p2 = ph(e2)*180/pi
let p3 = ph(e3)*180/pi
let m1 = mag(e1)
let m2 = mag(e2)
let m3 = mag(e3)
print m1 p1 m2 p2 m3 p3
let e1m = m1[2]
let e2m = m2[2]
let e3m = m3[2]
echo "stage1_ratio_1m1 = $&e1m"
echo "stage2a_ratio_1m1 = $&e2m"
echo "stage2b_ratio_1m1 = $&e3m"
.endc
.end
