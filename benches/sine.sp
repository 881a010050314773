pinzel sine: 64 conversions of a 60 MHz sine at 250 MS/s, whole converter

.include ../cells/pz_adc.spice
.param period=4n warmup=2 conversions=64 amplitude=0.19 fin=60e6
.param track=0

* differential sine, 0.95 of full scale, through 50 ohm a side
vdiff sdiff 0 sin(0 {amplitude} {fin} 0 0 0) ac 1
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 50
rsn sinn inn 50

.if (track == 1)

* the tracking path as it stands just before s3 opens, for its ac run alone. the phase generator has no static
* state with s1 and s2 open and s3 closed, so sources hold the timing nets there
vdd vdd 0 {vdd}
vrefp srefp 0 0.35
vrefn srefn 0 0.15
rrefp srefp refp 25
rrefn srefn refn 25

vs1b s1b 0 {vdd}
vs2b s2b 0 {vdd}
vs3b s3b 0 0
vsin sin 0 {vdd}
vsref sref 0 0
vrst rst 0 0
vlclk lclk 0 0

xbias vdd 0 vbn vbp vcmi vcml pz_bias
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 pz_ladder
xkick vdd 0 sref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 pz_kick
xslice1 vdd 0 inp inn tap1 tap15 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d1 pz_slice
xslice2 vdd 0 inp inn tap2 tap14 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d2 pz_slice
xslice3 vdd 0 inp inn tap3 tap13 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d3 pz_slice
xslice4 vdd 0 inp inn tap4 tap12 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d4 pz_slice
xslice5 vdd 0 inp inn tap5 tap11 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d5 pz_slice
xslice6 vdd 0 inp inn tap6 tap10 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d6 pz_slice
xslice7 vdd 0 inp inn tap7 tap9 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d7 pz_slice
xslice8 vdd 0 inp inn tap8 tap8 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d8 pz_slice
xslice9 vdd 0 inp inn tap9 tap7 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d9 pz_slice
xslice10 vdd 0 inp inn tap10 tap6 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d10 pz_slice
xslice11 vdd 0 inp inn tap11 tap5 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d11 pz_slice
xslice12 vdd 0 inp inn tap12 tap4 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d12 pz_slice
xslice13 vdd 0 inp inn tap13 tap3 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d13 pz_slice
xslice14 vdd 0 inp inn tap14 tap2 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d14 pz_slice
xslice15 vdd 0 inp inn tap15 tap1 vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d15 pz_slice
cwinp inp 0 20f
cwinn inn 0 20f

* preamp inputs held on vcmi. left to the leakage of s1 and s2, one of them sits 120 to 205 mv off it at every
* corner (c2's plates 170 mv low at typical, both preamps' inputs 165 mv high at slow_hot). the transient has them
* 4 to 27 mv above it at s3's release, and holding them there instead moves the delay by 19 ps at typical. an
* inductor holds the level and is open at 60 mhz, where a resistor small enough to hold it at slow_hot adds 9 ps
* of its own delay
lhold1_p1p xslice1.p1p vcmi 1
lhold1_p1n xslice1.p1n vcmi 1
lhold1_p2p xslice1.p2p vcmi 1
lhold1_p2n xslice1.p2n vcmi 1
lhold2_p1p xslice2.p1p vcmi 1
lhold2_p1n xslice2.p1n vcmi 1
lhold2_p2p xslice2.p2p vcmi 1
lhold2_p2n xslice2.p2n vcmi 1
lhold3_p1p xslice3.p1p vcmi 1
lhold3_p1n xslice3.p1n vcmi 1
lhold3_p2p xslice3.p2p vcmi 1
lhold3_p2n xslice3.p2n vcmi 1
lhold4_p1p xslice4.p1p vcmi 1
lhold4_p1n xslice4.p1n vcmi 1
lhold4_p2p xslice4.p2p vcmi 1
lhold4_p2n xslice4.p2n vcmi 1
lhold5_p1p xslice5.p1p vcmi 1
lhold5_p1n xslice5.p1n vcmi 1
lhold5_p2p xslice5.p2p vcmi 1
lhold5_p2n xslice5.p2n vcmi 1
lhold6_p1p xslice6.p1p vcmi 1
lhold6_p1n xslice6.p1n vcmi 1
lhold6_p2p xslice6.p2p vcmi 1
lhold6_p2n xslice6.p2n vcmi 1
lhold7_p1p xslice7.p1p vcmi 1
lhold7_p1n xslice7.p1n vcmi 1
lhold7_p2p xslice7.p2p vcmi 1
lhold7_p2n xslice7.p2n vcmi 1
lhold8_p1p xslice8.p1p vcmi 1
lhold8_p1n xslice8.p1n vcmi 1
lhold8_p2p xslice8.p2p vcmi 1
lhold8_p2n xslice8.p2n vcmi 1
lhold9_p1p xslice9.p1p vcmi 1
lhold9_p1n xslice9.p1n vcmi 1
lhold9_p2p xslice9.p2p vcmi 1
lhold9_p2n xslice9.p2n vcmi 1
lhold10_p1p xslice10.p1p vcmi 1
lhold10_p1n xslice10.p1n vcmi 1
lhold10_p2p xslice10.p2p vcmi 1
lhold10_p2n xslice10.p2n vcmi 1
lhold11_p1p xslice11.p1p vcmi 1
lhold11_p1n xslice11.p1n vcmi 1
lhold11_p2p xslice11.p2p vcmi 1
lhold11_p2n xslice11.p2n vcmi 1
lhold12_p1p xslice12.p1p vcmi 1
lhold12_p1n xslice12.p1n vcmi 1
lhold12_p2p xslice12.p2p vcmi 1
lhold12_p2n xslice12.p2n vcmi 1
lhold13_p1p xslice13.p1p vcmi 1
lhold13_p1n xslice13.p1n vcmi 1
lhold13_p2p xslice13.p2p vcmi 1
lhold13_p2n xslice13.p2n vcmi 1
lhold14_p1p xslice14.p1p vcmi 1
lhold14_p1n xslice14.p1n vcmi 1
lhold14_p2p xslice14.p2p vcmi 1
lhold14_p2n xslice14.p2n vcmi 1
lhold15_p1p xslice15.p1p vcmi 1
lhold15_p1n xslice15.p1n vcmi 1
lhold15_p2p xslice15.p2p vcmi 1
lhold15_p2n xslice15.p2n vcmi 1

.else

.include converter.spice

.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input network onto c1 of the middle slice, every switch closed
op
ac dec 50 10e6 1e9
let across = v(xadc.xslice8.ap) - v(xadc.xslice8.p1n) - v(xadc.xslice8.an) + v(xadc.xslice8.p1p)
wrdata input_ac.dat across
destroy all

* whole tracking path onto c3 of the middle slice
alterparam track=1
reset
op
let worst_mv = 0
foreach node p1p p1n p2p p2n
  let error_mv = 1e3 * abs(v(xslice8.$node) - v(vcmi))
  if error_mv gt worst_mv
    let worst_mv = error_mv
  end
end
echo "path_bias_error_mv = $&worst_mv"
set held = 1
if worst_mv gt 1
  set held = 0
end
ac dec 50 10e6 1e9
let across = v(xslice8.o2p) - v(xslice8.lp) - v(xslice8.o2n) + v(xslice8.ln)
if $held = 1
  wrdata path_ac.dat across
else
  echo "a preamp input of the tracking path is off vcmi, so its response is not written"
end
destroy all

* code stream on the converter
alterparam track=0
reset
save v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) i(vdd) i(vclk) i(vrefp) i(vrefn) v(srefp) v(srefn) v(sinp) v(sinn) i(bip) i(bin) v(xadc.s3b)
tran 100p 268n
wrdata sine.dat v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) i(vdd) i(vclk) i(vrefp) i(vrefn) v(srefp) v(srefn) v(sinp) v(sinn) i(bip) i(bin) v(xadc.s3b)
.endc

.end
