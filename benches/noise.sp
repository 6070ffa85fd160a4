ophwin noise bench: ENC with 3 pF and 1 nA, .noise through the shaper
.include cells/ophwin_channel.spice
.include benches/common/fixture.inc

xch IN VTHL VTHH VBL CODE3 CODE2 CODE1 CODE0 STROBE VCAL DISC_L DISC_H SHAPER_OUT
+ VDDP VDDA VSSA ophwin_channel

.include benches/common/levels.inc

.param electron = 1.602176634e-19
.param width = 10n

* shot noise of the 1 nA leakage: 2qI from a 2kT/(qI) resistor held at 27 C, AC-coupled so it carries no DC
Rshot IN shot_ac 51.7Meg temp=27
Cshot shot_ac VSSA 1

* copy of Mf at 0.45 V of VDS, for its saturation current Isat
Emf_gate mf_gate 0 xch.xpre.gate 0 1
Emf_source mf_source 0 IN 0 1
Emf_drain mf_drain_ref 0 IN 0 1
Vmf_drain mf_drain_ref mf_drain 0.45
Xmf_copy mf_drain mf_gate mf_source VDDP sky130_fd_pr__pfet_01v8_lvt W=16 L=12 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gain pulse of 9,000 e at 5 us; also the .noise input
Isig VSSA IN PULSE(0 {9000*electron/width} 5u 1n 1n {width-1n} 1) AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SHAPER_OUT) i(Vmf_drain)
tran 5n 15u 0 20n
wrdata pulse.txt v(SHAPER_OUT)
meas tran mf_current avg i(Vmf_drain) from=1u to=4u
let isat_na = -mf_current * 1e9
echo "isat_na = $&isat_na"
save all
noise v(SHAPER_OUT) Isig dec 20 100 100Meg 1
setplot noise2
let onoise_v = onoise_total
wrdata noise.txt onoise_v
echo "onoise_v = $&onoise_v"
print all > devices.txt
.endc
.end
