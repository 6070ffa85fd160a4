* shaper device operating points
vdd vdd 0 1.8
vgn gn 0 0.6
vdn dn 0 0.6
xn1 dn gn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vgp gp 0 1.0
vdp dp 0 1.0
xp1 dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp2 dp2 0 1.0
xp2 dp2 gp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vdp3 dp3 0 1.0
xp3 dp3 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
dc vgn 0.3 1.0 0.05
let idn = -i(vdn)
print idn
dc vgp 0.2 1.4 0.05
let idp = i(vdp)
let idlong = i(vdp2)
let idlvt = i(vdp3)
print idp idlong idlvt
.endc
.end
