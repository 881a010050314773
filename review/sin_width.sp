pinzel review: transitions of slices 1 and 15 with the input switches as drawn and twice as wide

.include ../benches/other_slices.spice

* search offsets from the nominal transitions, in uv so the control variables keep their digits
.param drawn1=0 drawn15=0 wide1=0 wide15=0

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcmi vcml pz_bias

vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4

* references through 25 ohm, one ladder for each pair of slices
vrefp srefp 0 0.35
vrefn srefn 0 0.15
rrefpa srefp refpa 25
rrefna srefn refna 25
rrefpb srefp refpb 25
rrefnb srefn refnb 25

* slices 1 and 15 as drawn, on their own generator loaded by thirteen more slices and themselves
xphasesa vdd 0 ph1 ph2 s1ba s2ba s3ba sina srefa rsta lclka pz_phases
xothersa vdd 0 vcmi vcml s1ba s2ba s3ba sina srefa rsta lclka other_slices count=14
xladdera refpa refna ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 0 pz_ladder
vip1 sip1 0 {0.25 + (-0.175 + drawn1 * 1e-6) / 2}
vin1 sin1 0 {0.25 - (-0.175 + drawn1 * 1e-6) / 2}
rip1 sip1 ip1 750
rin1 sin1 in1 750
xslice1 vdd 0 ip1 in1 ta1 ta15 vbn vbp vcmi vcml s1ba s2ba s3ba sina srefa rsta lclka d1 pz_slice
xff1 q1 qb1 0 d1 0 vdd 0 sg13g2_dfrbp_1
vip15 sip15 0 {0.25 + (0.175 + drawn15 * 1e-6) / 2}
vin15 sin15 0 {0.25 - (0.175 + drawn15 * 1e-6) / 2}
rip15 sip15 ip15 750
rin15 sin15 in15 750
xslice15 vdd 0 ip15 in15 ta15 ta1 vbn vbp vcmi vcml s1ba s2ba s3ba sina srefa rsta lclka d15 pz_slice
xff15 q15 qb15 0 d15 0 vdd 0 sg13g2_dfrbp_1

* the same with both input switches doubled; the other thirteen slices keep their drawn switches
xphasesb vdd 0 ph1 ph2 s1bb s2bb s3bb sinb srefb rstb lclkb pz_phases
xothersb vdd 0 vcmi vcml s1bb s2bb s3bb sinb srefb rstb lclkb other_slices count=14
xladderb refpb refnb tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 0 pz_ladder
vwp1 swp1 0 {0.25 + (-0.175 + wide1 * 1e-6) / 2}
vwn1 swn1 0 {0.25 - (-0.175 + wide1 * 1e-6) / 2}
rwp1 swp1 wp1 750
rwn1 swn1 wn1 750
xwide1 vdd 0 wp1 wn1 tb1 tb15 vbn vbp vcmi vcml s1bb s2bb s3bb sinb srefb rstb lclkb w1 pz_slice_wide
xfw1 qw1 qbw1 0 w1 0 vdd 0 sg13g2_dfrbp_1
vwp15 swp15 0 {0.25 + (0.175 + wide15 * 1e-6) / 2}
vwn15 swn15 0 {0.25 - (0.175 + wide15 * 1e-6) / 2}
rwp15 swp15 wp15 750
rwn15 swn15 wn15 750
xwide15 vdd 0 wp15 wn15 tb15 tb1 vbn vbp vcmi vcml s1bb s2bb s3bb sinb srefb rstb lclkb w15 pz_slice_wide
xfw15 qw15 qbw15 0 w15 0 vdd 0 sg13g2_dfrbp_1

* the sr stages are bistable, and at slow_cold the bias loop's operating point failed in some passes,
* so both start near their working state; start-up is judged by the startup bench
.nodeset v(xbias.nb)=0.3 v(d1)=0 v(xslice1.db)={vdd} v(d15)=0 v(xslice15.db)={vdd} v(w1)=0 v(xwide1.db)={vdd} v(w15)=0 v(xwide15.db)={vdd}

.control
set num_threads=1
save v(d1) v(d15) v(w1) v(w15) v(vdd)

* two conversions an input, the second read during the third tracking phase, so c1 has tracked from a compare phase before
* each pass reads the four slices; a search is bisection on its own bracket in uv
compose low values (-50000) (-50000) (-50000) (-50000)
compose high values 50000 50000 50000 50000
let bracketed = 1
let pass = 0
while pass < 15
  if pass = 0
    let trial = low
  else
    if pass = 1
      let trial = high
    else
      let trial = (low + high) / 2
    end
  end
  let t0 = trial[0]
  let t1 = trial[1]
  let t2 = trial[2]
  let t3 = trial[3]
  alterparam drawn1 = $&t0
  alterparam drawn15 = $&t1
  alterparam wide1 = $&t2
  alterparam wide15 = $&t3
  reset
  tran 10p 9.9n
  meas tran r0 find v(d1) at=9.8n
  meas tran r1 find v(d15) at=9.8n
  meas tran r2 find v(w1) at=9.8n
  meas tran r3 find v(w15) at=9.8n
  let mid = v(vdd)[0] / 2
  set r0 = "$&r0"
  set r1 = "$&r1"
  set r2 = "$&r2"
  set r3 = "$&r3"
  set half = "$&mid"

  * the search vectors live in the constant plot, so the run's own plot goes first
  destroy all
  compose decided values ($r0) ($r1) ($r2) ($r3)
  let above = decided gt $half
  if pass = 0
    if vecmax(above) > 0
      echo "a slice decides high at the low end of its bracket"
      let bracketed = 0
    end
  end
  if pass = 1
    if vecmin(above) < 1
      echo "a slice decides low at the high end of its bracket"
      let bracketed = 0
    end
  end
  if pass > 1
    let high = above * trial + (1 - above) * high
    let low = above * low + (1 - above) * trial
  end
  let pass = pass + 1
end

if bracketed = 1
  let found = (low + high) / 2000
  let drawn1_mv = -175 + found[0]
  let drawn15_mv = 175 + found[1]
  let wide1_mv = -175 + found[2]
  let wide15_mv = 175 + found[3]
  let shift1 = (found[2] - found[0]) / 25
  let shift15 = (found[3] - found[1]) / 25
  let shift = max(abs(shift1), abs(shift15))
  let resolution = (high[0] - low[0]) / 1000
  echo "slice1_threshold_mv = $&drawn1_mv"
  echo "slice15_threshold_mv = $&drawn15_mv"
  echo "slice1_wide_threshold_mv = $&wide1_mv"
  echo "slice15_wide_threshold_mv = $&wide15_mv"
  echo "slice1_shift_lsb = $&shift1"
  echo "slice15_shift_lsb = $&shift15"
  echo "resolution_mv = $&resolution"
  echo "shift_lsb = $&shift"
end
.endc

.end
