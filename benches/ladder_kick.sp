pinzel ladder and kick: taps at rest and at the latch clock, and the input network while it tracks

.include ../cells/pz_adc.spice
.include converter.spice

* input at the midpoint through 50 ohm a side
vdiff sdiff 0 dc 0 ac 1
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 50
rsn sinn inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* taps at rest, and the input onto c1 of the middle slice in the tracking state
op
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tap = v(xadc.tap$j)
  echo "tap_rest_$j = $&tap"
end
ac dec 50 10e6 1e9
let across = v(xadc.xslice8.ap) - v(xadc.xslice8.p1n) - v(xadc.xslice8.an) + v(xadc.xslice8.p1p)
wrdata input_ac.dat across
destroy all

* taps at the third conversion's latch clock, after the reference switches' kick
save v(vdd) v(xadc.lclk) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6)
+ v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13)
+ v(xadc.tap14) v(xadc.tap15)
tran 100p 12n
let supply = v(vdd)
let half = supply[0] / 2
let tl = -1
meas tran tl when v(xadc.lclk)=$&half rise=1 from=8n to=12n
if tl gt 0
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran tap find v(xadc.tap$j) at=$&tl
    echo "tap_lclk_$j = $&tap"
  end
end
.endc

.end
