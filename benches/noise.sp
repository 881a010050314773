pinzel noise: slice noise in the compare phase and at the release of s3

.include fourteen_slices.spice
.param ph1v=0 ph2v=1

vdd vdd 0 {vdd}

xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases held static through kit inverters
vph1b ph1b 0 {vdd * (1 - ph1v)}
vph2b ph2b 0 {vdd * (1 - ph2v)}
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4

vdiff sdiff 0 0 ac 1
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 50
rsn sinn inn 50

vrdiff srdiff 0 0 ac 1
brp srp 0 v = 0.25 + v(srdiff)/2
brn srn 0 v = 0.25 - v(srdiff)/2
rrp srp rp 525
rrn srn rn 525

xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk fourteen_slices
xslice vdd 0 inp inn rp rn vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d pz_slice

* flip-flop input as the decision's load, held in reset so the operating point has one solution
xff q qb 0 d 0 vdd 0 sg13g2_dfrbp_1

* the sr stage is bistable too, and with mismatch at slow_cold its operating point failed unless started low
.nodeset v(d)=0 v(xslice.db)={vdd}

* dc paths for the coupling capacitor nodes that float once their switches open
* 1 tohm puts their noise below 2 hz, far under the band integrated
rdc1p xslice.p1p vcmi 1t
rdc1n xslice.p1n vcmi 1t
rdc2p xslice.p2p vcmi 1t
rdc2n xslice.p2n vcmi 1t
rdclp xslice.lp vcml 1t
rdcln xslice.ln vcml 1t

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* compare phase: reference switches closed, gains from the tap pair
op
ac dec 20 1e6 10e9
let gain_p1 = v(xslice.p1p) - v(xslice.p1n)
let gain_p2 = v(xslice.p2p) - v(xslice.p2n)
let gain_latch = v(xslice.lp) - v(xslice.ln)
wrdata compare_gain.dat gain_p1 gain_p2 gain_latch
destroy all
noise v(xslice.lp, xslice.ln) vrdiff dec 20 1e6 10e9
setplot noise1
wrdata compare_noise.dat onoise_spectrum
destroy all

* hold state just before s3 opens: every autozero switch still closed
alterparam ph1v = 1
alterparam ph2v = 0
reset
noise v(xslice.lp, xslice.ln) vdiff dec 20 1e6 10e9
setplot noise1
wrdata hold_noise.dat onoise_spectrum
.endc

.end
