Pinzel bias loop gain, broken at the gate of the degenerated pair
.include slice_loads.spice

vdd vdd 0 {vdd}

* intact cell for the design point
xdut vdd 0 vbn vbp vcmi vcml pz_bias
xload vdd 0 vbn vbp slice_loads
xref ref vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vref ref 0 0.25

* the same circuit with the loop opened between nb and ng
xopen vdd 0 obn obp ocmi ocml nb ng pz_bias_loop
xoload vdd 0 obn obp slice_loads
xoref oref obn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
voref oref 0 0.25

* closed for dc, open for ac from 1 khz
lbreak nb ng 1meg
cinject ng test 1
vtest test 0 dc 0 ac 1


* running loop
.nodeset v(xdut.nb)=0.26 v(nb)=0.26

.control
set num_threads=1
op
let design_ua = -i(vref) * 1e6
let live_ua = -i(voref) * 1e6
echo "design_ua = $&design_ua"
echo "live_ua = $&live_ua"
let iref = -i(voref)
.include running.ctl
if abs(live_ua / design_ua - 1) gt 0.02
  let running = 0
end
set running = $&running

ac dec 20 1k 10g
let gain_db = db(v(nb) / v(ng))
let peak = vecmax(gain_db)
if $running = 1
  echo "peak_gain_db = $&peak"
end
.endc
.end
