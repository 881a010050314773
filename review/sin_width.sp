pinzel review: transitions of slices 1 and 15

.include corner.spi
.csparam supply = {vdd}

* taps j and 16 - j of a ladder from 0.15 v to 0.35 v in 12.5 mv steps
.param tap1=0.1625 tap15=0.3375
.param ideal1={tap1 - tap15} ideal15={tap15 - tap1}

* search offsets from the ideal transitions, in uv so the control variables keep their digits
.param delta1=0 delta15=0

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcmi vcml pz_bias

vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_1
xinv2 ph2 ph2b vdd 0 sg13g2_inv_1

* slice 1
vip1 sinp1 0 {0.25 + (ideal1 + delta1 * 1e-6) / 2}
vin1 sinn1 0 {0.25 - (ideal1 + delta1 * 1e-6) / 2}
rsp1 sinp1 inp1 50
rsn1 sinn1 inn1 50
vrp1 srp1 0 {tap1}
vrn1 srn1 0 {tap15}
rrp1 srp1 rp1 525
rrn1 srn1 rn1 525
xslice1 vdd 0 inp1 inn1 rp1 rn1 vbn vbp vcmi vcml ph1 ph2 d1 pz_slice
xff1 q1 qb1 0 d1 vdd vdd 0 sg13g2_dfrbp_1

* slice 15
vip15 sinp15 0 {0.25 + (ideal15 + delta15 * 1e-6) / 2}
vin15 sinn15 0 {0.25 - (ideal15 + delta15 * 1e-6) / 2}
rsp15 sinp15 inp15 50
rsn15 sinn15 inn15 50
vrp15 srp15 0 {tap15}
vrn15 srn15 0 {tap1}
rrp15 srp15 rp15 525
rrn15 srn15 rn15 525
xslice15 vdd 0 inp15 inn15 rp15 rn15 vbn vbp vcmi vcml ph1 ph2 d15 pz_slice
xff15 q15 qb15 0 d15 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save d1 d15
let half = supply / 2
set half = "$&half"
set low1 = -25000
set high1 = 25000
set low15 = -25000
set high15 = 25000
set bracket = 1

* two conversions per input, the second read, so c1 has tracked from the compare phase before
alterparam delta1 = $low1
alterparam delta15 = $low15
reset
tran 10p 7.8n
meas tran dlow1 find v(d1) at=7.7n
meas tran dlow15 find v(d15) at=7.7n
if dlow1 > $half
  echo "slice 1 decides high at the low end of its bracket"
  set bracket = 0
end
if dlow15 > $half
  echo "slice 15 decides high at the low end of its bracket"
  set bracket = 0
end
destroy all

alterparam delta1 = $high1
alterparam delta15 = $high15
reset
tran 10p 7.8n
meas tran dhigh1 find v(d1) at=7.7n
meas tran dhigh15 find v(d15) at=7.7n
if dhigh1 < $half
  echo "slice 1 decides low at the high end of its bracket"
  set bracket = 0
end
if dhigh15 < $half
  echo "slice 15 decides low at the high end of its bracket"
  set bracket = 0
end
destroy all

* both searches share each transient
repeat 13
  let middle1 = ($low1 + $high1) / 2
  let middle15 = ($low15 + $high15) / 2
  set middle1 = "$&middle1"
  set middle15 = "$&middle15"
  alterparam delta1 = $middle1
  alterparam delta15 = $middle15
  reset
  tran 10p 7.8n
  meas tran dmiddle1 find v(d1) at=7.7n
  meas tran dmiddle15 find v(d15) at=7.7n
  if dmiddle1 > $half
    set high1 = "$middle1"
  else
    set low1 = "$middle1"
  end
  if dmiddle15 > $half
    set high15 = "$middle15"
  else
    set low15 = "$middle15"
  end
  destroy all
end

if $bracket = 1
  let residual1 = ($low1 + $high1) / 2000
  let residual15 = ($low15 + $high15) / 2000
  let threshold1 = -175 + residual1
  let threshold15 = 175 + residual15
  let step = $high1 - $low1
  echo "figure slice1_threshold_mv = $&threshold1"
  echo "figure slice15_threshold_mv = $&threshold15"
  echo "figure slice1_residual_mv = $&residual1"
  echo "figure slice15_residual_mv = $&residual15"
  echo "figure step_uv = $&step"
end
.endc

.end
