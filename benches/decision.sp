pinzel decision: three slices at 6.25 mV overdrive after full-scale and 1.5 x full-scale inputs, memory and gain chain

.include other_slices.spice
.include d_load.spice

* 1 holds the slices' latch clock low, for the preamp gains of the second run
.param held=0

vdd vdd 0 {vdd}

xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases through kit inverters into the shared generator, loaded by the other twelve slices
vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk other_slices count=12

.if (held == 1)
xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclkfree pz_phases
vheld lclk 0 0
.else
xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
.endif

* differential inputs, ten pairs of previous and test input each: two baseline pairs at the slice's own
* threshold, then absolute previous inputs of +200, -200, +300 and -300 mV before a test of the other sign,
* then the same before a test of their own sign
vdiff1 sdiff1 0 pwl(
+ 0n -0.175 3.9n -0.175 4n -0.16875 7.9n -0.16875
+ 8n -0.175 11.9n -0.175 12n -0.18125 15.9n -0.18125
+ 16n 0.2 19.9n 0.2 20n -0.18125 23.9n -0.18125
+ 24n -0.2 27.9n -0.2 28n -0.16875 31.9n -0.16875
+ 32n 0.3 35.9n 0.3 36n -0.18125 39.9n -0.18125
+ 40n -0.3 43.9n -0.3 44n -0.16875 47.9n -0.16875
+ 48n -0.2 51.9n -0.2 52n -0.18125 55.9n -0.18125
+ 56n 0.2 59.9n 0.2 60n -0.16875 63.9n -0.16875
+ 64n -0.3 67.9n -0.3 68n -0.18125 71.9n -0.18125
+ 72n 0.3 75.9n 0.3 76n -0.16875 80n -0.16875)
vdiff8 sdiff8 0 pwl(
+ 0n 0 3.9n 0 4n 0.00625 7.9n 0.00625
+ 8n 0 11.9n 0 12n -0.00625 15.9n -0.00625
+ 16n 0.2 19.9n 0.2 20n -0.00625 23.9n -0.00625
+ 24n -0.2 27.9n -0.2 28n 0.00625 31.9n 0.00625
+ 32n 0.3 35.9n 0.3 36n -0.00625 39.9n -0.00625
+ 40n -0.3 43.9n -0.3 44n 0.00625 47.9n 0.00625
+ 48n -0.2 51.9n -0.2 52n -0.00625 55.9n -0.00625
+ 56n 0.2 59.9n 0.2 60n 0.00625 63.9n 0.00625
+ 64n -0.3 67.9n -0.3 68n -0.00625 71.9n -0.00625
+ 72n 0.3 75.9n 0.3 76n 0.00625 80n 0.00625)
vdiff15 sdiff15 0 pwl(
+ 0n 0.175 3.9n 0.175 4n 0.18125 7.9n 0.18125
+ 8n 0.175 11.9n 0.175 12n 0.16875 15.9n 0.16875
+ 16n 0.2 19.9n 0.2 20n 0.16875 23.9n 0.16875
+ 24n -0.2 27.9n -0.2 28n 0.18125 31.9n 0.18125
+ 32n 0.3 35.9n 0.3 36n 0.16875 39.9n 0.16875
+ 40n -0.3 43.9n -0.3 44n 0.18125 47.9n 0.18125
+ 48n -0.2 51.9n -0.2 52n 0.16875 55.9n 0.16875
+ 56n 0.2 59.9n 0.2 60n 0.18125 63.9n 0.18125
+ 64n -0.3 67.9n -0.3 68n 0.16875 71.9n 0.16875
+ 72n 0.3 75.9n 0.3 76n 0.18125 80n 0.18125)

* slice 1, threshold -175 mV: one slice's share of the converter's 50 ohm source, and each tap through the
* ladder's own resistance there, 75 ohm below and 775 ohm above with the 25 ohm reference feeds
bip1 sinp1 0 v = 0.25 + v(sdiff1)/2
bin1 sinn1 0 v = 0.25 - v(sdiff1)/2
rsp1 sinp1 inp1 750
rsn1 sinn1 inn1 750
vrp1 srp1 0 0.1625
vrn1 srn1 0 0.3375
rrp1 srp1 rp1 68.4
rrn1 srn1 rn1 68.4
xslice1 vdd 0 inp1 inn1 rp1 rn1 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d1 pz_slice
xload1 d1 vdd 0 d_load

* slice 8, threshold zero, each tap 425 ohm from either reference
bip8 sinp8 0 v = 0.25 + v(sdiff8)/2
bin8 sinn8 0 v = 0.25 - v(sdiff8)/2
rsp8 sinp8 inp8 750
rsn8 sinn8 inn8 750
vrp8 srp8 0 0.25
vrn8 srn8 0 0.25
rrp8 srp8 rp8 212.5
rrn8 srn8 rn8 212.5
xslice8 vdd 0 inp8 inn8 rp8 rn8 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d8 pz_slice
xload8 d8 vdd 0 d_load

* slice 15, threshold +175 mV, taps as slice 1
bip15 sinp15 0 v = 0.25 + v(sdiff15)/2
bin15 sinn15 0 v = 0.25 - v(sdiff15)/2
rsp15 sinp15 inp15 750
rsn15 sinn15 inn15 750
vrp15 srp15 0 0.3375
vrn15 srn15 0 0.1625
rrp15 srp15 rp15 68.4
rrn15 srn15 rn15 68.4
xslice15 vdd 0 inp15 inn15 rp15 rn15 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d15 pz_slice
xload15 d15 vdd 0 d_load

* the sr stages are bistable, and with mismatch at slow_cold an operating point failed unless started low
.nodeset v(d1)=0 v(xslice1.db)={vdd} v(d8)=0 v(xslice8.db)={vdd} v(d15)=0 v(xslice15.db)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vdd) v(ph1) v(ph2) v(sref) v(lclk) v(sdiff1) v(sdiff8) v(sdiff15) v(d1) v(d8) v(d15)
save v(xslice1.xlatch.op) v(xslice1.xlatch.on) v(xslice1.ap) v(xslice1.an) v(xslice1.p1p) v(xslice1.p1n)
save v(xslice1.o1p) v(xslice1.o1n) v(xslice1.p2p) v(xslice1.p2n) v(xslice1.o2p) v(xslice1.o2n) v(xslice1.lp) v(xslice1.ln)
save v(xslice8.xlatch.op) v(xslice8.xlatch.on) v(xslice8.ap) v(xslice8.an) v(xslice8.p1p) v(xslice8.p1n)
save v(xslice8.o1p) v(xslice8.o1n) v(xslice8.p2p) v(xslice8.p2n) v(xslice8.o2p) v(xslice8.o2n) v(xslice8.lp) v(xslice8.ln)
save v(xslice15.xlatch.op) v(xslice15.xlatch.on) v(xslice15.ap) v(xslice15.an) v(xslice15.p1p) v(xslice15.p1n)
save v(xslice15.o1p) v(xslice15.o1n) v(xslice15.p2p) v(xslice15.p2n) v(xslice15.o2p) v(xslice15.o2n) v(xslice15.lp) v(xslice15.ln)

* decisions, memory and the gain chain at lclk
tran 10p 80n
let sa_1 = v(xslice1.xlatch.op) - v(xslice1.xlatch.on)
let sa_8 = v(xslice8.xlatch.op) - v(xslice8.xlatch.on)
let sa_15 = v(xslice15.xlatch.op) - v(xslice15.xlatch.on)
let a_1 = v(xslice1.ap) - v(xslice1.an)
let a_8 = v(xslice8.ap) - v(xslice8.an)
let a_15 = v(xslice15.ap) - v(xslice15.an)
let p1_1 = v(xslice1.p1p) - v(xslice1.p1n)
let p1_8 = v(xslice8.p1p) - v(xslice8.p1n)
let p1_15 = v(xslice15.p1p) - v(xslice15.p1n)
let o1_1 = v(xslice1.o1p) - v(xslice1.o1n)
let o1_8 = v(xslice8.o1p) - v(xslice8.o1n)
let o1_15 = v(xslice15.o1p) - v(xslice15.o1n)
let p2_1 = v(xslice1.p2p) - v(xslice1.p2n)
let p2_8 = v(xslice8.p2p) - v(xslice8.p2n)
let p2_15 = v(xslice15.p2p) - v(xslice15.p2n)
let o2_1 = v(xslice1.o2p) - v(xslice1.o2n)
let o2_8 = v(xslice8.o2p) - v(xslice8.o2n)
let o2_15 = v(xslice15.o2p) - v(xslice15.o2n)
let l_1 = v(xslice1.lp) - v(xslice1.ln)
let l_8 = v(xslice8.lp) - v(xslice8.ln)
let l_15 = v(xslice15.lp) - v(xslice15.ln)
wrdata decision.dat v(vdd) v(ph2) v(sref) v(lclk) v(sdiff1) v(sdiff8) v(sdiff15) v(d1) v(d8) v(d15) sa_1 sa_8 sa_15 a_1 a_8 a_15 p1_1 p1_8 p1_15 o1_1 o1_8 o1_15 p2_1 p2_8 p2_15 o2_1 o2_8 o2_15 l_1 l_8 l_15

* latch regeneration of the middle slice
let sa = sa_8
.include regeneration.ctl

* preamp gains with the latch clock held low, over the two baseline pairs only
alterparam held=1
reset
tran 10p 16n
let p1_1 = v(xslice1.p1p) - v(xslice1.p1n)
let p1_8 = v(xslice8.p1p) - v(xslice8.p1n)
let p1_15 = v(xslice15.p1p) - v(xslice15.p1n)
let o1_1 = v(xslice1.o1p) - v(xslice1.o1n)
let o1_8 = v(xslice8.o1p) - v(xslice8.o1n)
let o1_15 = v(xslice15.o1p) - v(xslice15.o1n)
let p2_1 = v(xslice1.p2p) - v(xslice1.p2n)
let p2_8 = v(xslice8.p2p) - v(xslice8.p2n)
let p2_15 = v(xslice15.p2p) - v(xslice15.p2n)
let o2_1 = v(xslice1.o2p) - v(xslice1.o2n)
let o2_8 = v(xslice8.o2p) - v(xslice8.o2n)
let o2_15 = v(xslice15.o2p) - v(xslice15.o2n)
wrdata decision_held.dat v(vdd) v(ph2) v(sref) v(sdiff1) v(sdiff8) v(sdiff15) p1_1 p1_8 p1_15 o1_1 o1_8 o1_15 p2_1 p2_8 p2_15 o2_1 o2_8 o2_15
.endc

.end
