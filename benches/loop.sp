Pinzel bias loop gain, broken at the gate of the degenerated pair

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

* tails and bleeds of fifteen slices, 22 and 7 units each
.subckt slice_loads vdd vss vbn vbp
xt1 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt2 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt3 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt4 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt5 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt6 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt7 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt8 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt9 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt10 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt11 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt12 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt13 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt14 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xt15 vdd vbn vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
xb1 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb2 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb3 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb4 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb5 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb6 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb7 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb8 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb9 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb10 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb11 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb12 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb13 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb14 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
xb15 vss vbp vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
.ends slice_loads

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
