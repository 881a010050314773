Pinzel bias start-up after fast and slow supply ramps
.include slice_loads.spice

.param tramp=10n
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcell vdd vddc 0
xdut vddc 0 vbn vbp vcmi vcml pz_bias
xload vdd 0 vbn vbp slice_loads

* c1 and c2 pairs of fifteen slices on vcmi (6.3 pf) and c3 pairs on vcml (3 pf), as while s1 to s3 are closed
xcmi vcmi 0 cap_cmim w=64.8u l=64.8u
xcml vcml 0 cap_cmim w=44.7u l=44.7u

* reference units at a tail's and a bleed's drain level
xref ref vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vref ref 0 0.25
xrefp refp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vrefp refp 0 0.6


* running loop for the design point
.nodeset v(xdut.nb)=0.26

.control
set num_threads=1

* design point of the running loop
op
let iref = -i(vref)
.include running.ctl
let design_n = -i(vref)
let design_p = i(vrefp)
let design_cmi = v(vcmi)
let design_cml = v(vcml)
let design_ua = design_n * 1e6
let bleed_ua = design_p * 1e6
let power_uw = i(vcell) * v(vddc) * 1e6
echo "design_ua = $&design_ua"
echo "bleed_ua = $&bleed_ua"
echo "bias_power_uw = $&power_uw"
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vcmi_v = $&design_cmi"
echo "vcml_v = $&design_cml"
set running = $&running
set targets = ( $&design_n $&design_p $&design_cmi $&design_cml )
destroy all

* every output timed into its window after each ramp
let hold = 1e-6
let worst = 0
let all_entered = 1
foreach ramp 10e-9 100e-6
  alterparam tramp = $ramp
  reset
  let tstop = $ramp + 4e-6
  set tstop = $&tstop
  let tmax = 2e-9 + 8e-9 * ($ramp gt 1e-6)
  set tmax = $&tmax
  tran 1n $tstop 0 $tmax
  let tstart = $ramp
  foreach k 1 2 3 4
    if $k = 1
      let wave = -i(vref)
      set output = vbn_current
    end
    if $k = 2
      let wave = i(vrefp)
      set output = vbp_current
    end
    if $k = 3
      let wave = v(vcmi)
      set output = vcmi
    end
    if $k = 4
      let wave = v(vcml)
      set output = vcml
    end
    let target = $targets[$k]
.include settle.ctl
    let settle_us = settle * 1e6
    echo "ramp $ramp s, $output: settle $&settle_us us, entered $&entered"
  end
  destroy all
end

let worst_us = worst * 1e6
if $running = 1
  if all_entered = 1
    echo "settle_us = $&worst_us"
  end
end
.endc
.end
