* ophwin_shaper loop gains: each amplifier and the holder, opened at a gate
.param leak = 20n
.param below = 0

* preamplifier stand-in
vpre pre 0 0
cpz pre sum 2p
impz sum 0 {leak}
cwire_sum sum 0 20f

* references, bias and load
vvin vin_src 0 1.2
rvin vin_src vin_rep 1k
vvbl vbl_src 0 0.3
rvbl vbl_src vbl 10k
vdda vdda 0 {vdd}
ibias ib_shp 0 10u
cload out 0 1.5p

* Each loop is closed for DC through 1 GH and driven for AC through 1 F at
* the amplifier gate. Only the loop named by the switch voltages is opened.
xdut sum g1 n2a g2a n2b g2b sense vin_rep vbl out ib_shp vdda 0 ophwin_shaper_core
l1 sum g1 1e9
c1 g1 inj1 1
v1 inj1 0 dc 0 ac {s1}
l2a n2a g2a 1e9
c2a g2a inj2a 1
v2a inj2a 0 dc 0 ac {s2a}
l2b n2b g2b 1e9
c2b g2b inj2b 1
v2b inj2b 0 dc 0 ac {s2b}
lh out sense 1e9
ch sense injh 1
vh injh 0 dc 0 ac {sh}
.param s1 = 0 s2a = 0 s2b = 0 sh = 0

* An unpowered copy of the cell, because the netlist is supplied only to
* decks that instantiate ophwin_shaper by name.
xidle 0 0 0 0 0 0 0 ophwin_shaper

* DC servo that parks OUT a set distance below VBL, open for AC
eservo es 0 vol = '0.6 + 100 * (v(vbl) - below - v(out))'
lservo es xdut.hold 1e9

.control
set num_threads=1
foreach loop 1 2a 2b
  alterparam s1 = 0
  alterparam s2a = 0
  alterparam s2b = 0
  alterparam s{$loop} = 1
  reset
  ac dec 20 1k 1g
  if $loop eq 1
    let t = -v(sum)/v(g1)
  else
    let t = -v(n{$loop})/v(g{$loop})
  end
  let tdb = db(t)
  let tph = cph(t)*180/pi
  meas ac fc_{$loop} when tdb=0 fall=1
  meas ac ph_{$loop} find tph at=fc_{$loop}
  let pm = 180 + ph_{$loop}
  let fck = fc_{$loop}/1e3
  echo "pm_stage{$loop}_deg = $&pm"
  echo "fc_stage{$loop}_khz = $&fck"
end
.endc
.end
