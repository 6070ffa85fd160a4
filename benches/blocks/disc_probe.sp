* pfet pair mismatch probe
vs s 0 1.8
ia0 a0 0 10u
xa0 a0 a0 s s sky130_fd_pr__pfet_01v8_lvt W=20 L=1.5 nf=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
ib0 b0 0 10u
xb0 b0 b0 s s sky130_fd_pr__pfet_01v8_lvt W=20 L=1.5 nf=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
ia1 a1 0 10u
xa1 a1 a1 s s sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=3 ad=7.25 as=7.25 pd=60.58 ps=60.58
ib1 b1 0 10u
xb1 b1 b1 s s sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=3 ad=7.25 as=7.25 pd=60.58 ps=60.58
ia2 a2 0 10u
xa2 a2 a2 s s sky130_fd_pr__pfet_01v8_lvt W=40 L=1.5 nf=4 ad=8.70 as=8.70 pd=80.58 ps=80.58
ib2 b2 0 10u
xb2 b2 b2 s s sky130_fd_pr__pfet_01v8_lvt W=40 L=1.5 nf=4 ad=8.70 as=8.70 pd=80.58 ps=80.58
ia3 a3 0 10u
xa3 a3 a3 s s sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=3 ad=7.25 as=7.25 pd=60.58 ps=60.58
ib3 b3 0 10u
xb3 b3 b3 s s sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=3 ad=7.25 as=7.25 pd=60.58 ps=60.58
ia4 a4 0 10u
xa4 a4 a4 s s sky130_fd_pr__pfet_01v8_lvt W=15 L=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
ib4 b4 0 10u
xb4 b4 b4 s s sky130_fd_pr__pfet_01v8_lvt W=15 L=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
.control
set num_threads=1
op
let d0_mv = 1000*(v(a0)-v(b0))
let vsg0 = 1.8-v(a0)
let d1_mv = 1000*(v(a1)-v(b1))
let vsg1 = 1.8-v(a1)
let d2_mv = 1000*(v(a2)-v(b2))
let vsg2 = 1.8-v(a2)
let d3_mv = 1000*(v(a3)-v(b3))
let vsg3 = 1.8-v(a3)
let d4_mv = 1000*(v(a4)-v(b4))
let vsg4 = 1.8-v(a4)
print d0_mv vsg0 d1_mv vsg1 d2_mv vsg2 d3_mv vsg3 d4_mv vsg4
.endc
.end
