pinzel offset: threshold of the middle slice, found from its own decisions in one transient

.include other_slices.spice
.include d_load.spice

vdd vdd 0 {vdd}

xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases through kit inverters into the shared generator, loaded by the other fourteen slices
vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4
xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk other_slices count=14

* input moved by the search, one slice's share of the converter's 50 ohm source
vip sinp 0 dc 0.25
vin sinn 0 dc 0.25
rsp sinp inp 750
rsn sinn inn 750

* middle slice, taps through the ladder's resistance at the middle tap
vrp srp 0 dc 0.25
vrn srn 0 dc 0.25
rrp srp rp 212.5
rrn srn rn 212.5

xslice vdd 0 inp inn rp rn vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d pz_slice

* the register's d pin as the decision's load
xload d vdd 0 d_load

* the sr stage is bistable too, and with mismatch at slow_cold its operating point failed unless started low
.nodeset v(d)=0 v(xslice.db)={vdd}

* one slow_cold sample's first operating point diverged with every stepping method; 1 tohm on each node
* settled it and leaks a picoampere, far below any current of the slice
.option rshunt=1e12

* klu and the 100 ps print step take about a fifth off the deck's time; the step itself is set by the
* truncation error
.option klu

.control
set num_threads=1
save v(vdd) v(d) v(ph1) v(lclk) v(xslice.xlatch.op) v(xslice.xlatch.on)
+ v(xslice.o1p) v(xslice.o1n) v(xslice.p2p) v(xslice.p2n) v(xslice.o2p) v(xslice.o2n) v(xslice.lp) v(xslice.ln)

* search: 50 mV bracket, nine halvings to under 0.1 mV, then 2 mV either side for the gains
let ideal = @vrp[dc] - @vrn[dc]
let span = 0.025
let steps = 9
let delta = 0.002
let period = 4e-9
let tread = 5e-9
let tlatch = 3.85e-9
let common = 0.25
set tstep = 100p
set latchp = xslice.xlatch.op
set latchn = xslice.xlatch.on
.include sar.ctl
let residual_mv = (threshold - ideal) * 1e3

* gains from the input at the lclk rising edge of the two last conversions
let o1 = v(xslice.o1p) - v(xslice.o1n)
let o2 = v(xslice.o2p) - v(xslice.o2n)
let vl = v(xslice.lp) - v(xslice.ln)
let half = supply / 2
compose at1 values 0 0
compose at2 values 0 0
compose atl values 0 0
foreach side 0 1
  let tfrom = (first_gain + $side) * period + 2e-9
  let tto = (first_gain + $side + 1) * period
  let tl = -1
  meas tran tl when v(lclk)=$&half rise=1 from=$&tfrom to=$&tto
  if tl lt 0
    let valid = 0
  else
    meas tran o1at find o1 at=$&tl
    meas tran o2at find o2 at=$&tl
    meas tran vlat find vl at=$&tl
    let at1[$side] = o1at
    let at2[$side] = o2at
    let atl[$side] = vlat
  end
end
let gain1 = (at1[1] - at1[0]) / (2 * delta)
let gain2 = (at2[1] - at2[0]) / (2 * delta)
let gainl = (atl[1] - atl[0]) / (2 * delta)

* offsets stored on c2 and c3 at the end of the last autozero, at the ph1 fall
let tfrom = (first_gain + 1) * period
let tto = tfrom + 3e-9
let taz = -1
meas tran taz when v(ph1)=$&half fall=1 from=$&tfrom to=$&tto
let vc2 = 0
let vc3 = 0
if taz lt 0
  let valid = 0
else
  let c2 = o1 - v(xslice.p2p) + v(xslice.p2n)
  let c3 = o2 - vl
  meas tran vc2 find c2 at=$&taz
  meas tran vc3 find c3 at=$&taz
end

* estimate without autozero: the stored offsets referred to the input through the gains at lclk
let noaz_mv = residual_mv - 1e3 * (vc2 / gain1 + vc3 / gain2)
let vc2_mv = vc2 * 1e3
let vc3_mv = vc3 * 1e3
echo "late_decisions = $&late"
echo "metastable_decisions = $&metastable"
echo "vc2_mv = $&vc2_mv"
echo "vc3_mv = $&vc3_mv"
if valid = 1
  echo "gain_o1 = $&gain1"
  echo "gain_o2 = $&gain2"
  echo "gain_lclk = $&gainl"
  echo "residual_mv = $&residual_mv"
  echo "noaz_mv = $&noaz_mv"
end
.endc

.end
