Pinzel bias start-up after fast and slow supply ramps

.param tramp=10n
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcell vdd vddc 0
xdut vddc 0 vbn vbp vcmi vcml pz_bias
xload vdd 0 vbn vbp slice_loads

* reference unit at a tail's vds
xref ref vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vref ref 0 0.25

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

* running loop for the design point
.nodeset v(xdut.nb)=0.26

.control
set num_threads=1

* design point
op
let design = -i(vref)
let design_ua = design * 1e6
let power_uw = i(vcell) * v(vddc) * 1e6
echo "design_ua = $&design_ua"
echo "bias_power_uw = $&power_uw"
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vcmi_v = $&v(vcmi)"
echo "vcml_v = $&v(vcml)"
set design = $&design
set running = 0
if abs(design_ua - 10) le 2.5
  set running = 1
end

* settling after each ramp, timed to the first sample that stays inside the window
set worst = 0
set settled = 1
foreach ramp 10e-9 100e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 4e-6
  set tstop = $&tstop
  tran 1n $tstop 0 10n
  let outside = abs(-i(vref) / $design - 1)  gt 0.02
  let last_out = vecmax(time * outside)
  let after = time + 1 * (time le last_out)
  let entry = vecmin(after)
  let settle_us = (entry - $ramp) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  if last_out ge $tstop - 1e-6
    set settled = 0
  end
  echo "ramp $ramp s: settle $&settle_us us, outside until $&last_out s"
  if settle_us gt $worst
    set worst = $&settle_us
  end
end

if $running = 1
  if $settled = 1
    echo "settle_us = $worst"
  end
end
.endc
.end
