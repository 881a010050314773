pinzel noise: slice noise in the compare phase, across c3 at the release of s3, and of the latch

.include other_slices.spice
.include d_load.spice
.param rhold=1e15
.param cp1p=0.75 cp1n=0.75 cp2p=0.75 cp2n=0.75 clp=0.8 cln=0.8
.param hp1p=0.75 hp1n=0.75 hp2p=0.75 hp2n=0.75

vdd vdd 0 {vdd}

xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases through kit inverters: clocked in the transient, held in the compare phase for the small-signal runs
vph1b ph1b 0 dc {vdd} pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 dc 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4
xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk other_slices count=14

* input and taps, one slice's share of the 50 ohm source and the ladder's resistance at the middle tap
vdiff sdiff 0 dc 0 ac 1
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 750
rsn sinn inn 750
vrdiff srdiff 0 dc 0 ac 1
brp srp 0 v = 0.25 + v(srdiff)/2
brn srn 0 v = 0.25 - v(srdiff)/2
rrp srp rp 212.5
rrn srn rn 212.5

xslice vdd 0 inp inn rp rn vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d pz_slice
xload d vdd 0 d_load

* a second slice held as at the release of s3: s1 and s2 open, s3 and sin closed, latch in reset
vhs1b hs1b 0 {vdd}
vhs2b hs2b 0 {vdd}
vhs3b hs3b 0 0
vhsin hsin 0 {vdd}
vhsref hsref 0 0
vhrst hrst 0 0
vhlclk hlclk 0 0
rhp sinp hinp 750
rhn sinn hinn 750
xhold vdd 0 hinp hinn rp rn vbn vbp vcmi vcml hs1b hs2b hs3b hsin hsref hrst hlclk hd pz_slice

* voltage across c3 of the held slice
ec3p c3p 0 xhold.o2p xhold.lp 1
ec3n c3n 0 xhold.o2n xhold.ln 1

* a third slice's latch at the start of its integration: lclk high, s3 open and its inputs driven, pair drains and outputs
* held near the supply by noiseless resistors, so the input pair and tail alone make its input-referred noise
vldiff ldiff 0 dc 0 ac 1
blp xlone.lp 0 v = v(vcml) + v(ldiff)/2
bln xlone.ln 0 v = v(vcml) - v(ldiff)/2
xlone vdd 0 hinp hinn rp rn vbn vbp vcmi vcml hs3b hs3b vdd hs3b vdd hrst vdd ld pz_slice
rlxp xlone.xlatch.xp vdd 250 noisy=0
rlxn xlone.xlatch.xn vdd 250 noisy=0
rlop xlone.xlatch.op vdd 250 noisy=0
rlon xlone.xlatch.on vdd 250 noisy=0

* copies of the slice's c1, c2 and c3 for their values at the corner, since the extracted slice's devices are
* renumbered; tests/test_noise_deck.py keeps their sizes equal to the cell's
xcopy1 vdd 0 cap_cmim w=10u l=10u
xcopy2 vdd 0 cap_cmim w=6.32u l=6.32u
xcopy3 vdd 0 cap_cmim w=7.3u l=7.3u

* floating coupling nodes held at their transient levels, by noiseless resistors that are open in the transient
* 10 mohm keeps the latch's gate leakage under 1 mV of error and the hold's pole under 0.3 mhz, below the band
rcp1p xslice.p1p hcp1p {rhold} noisy=0
rcp1n xslice.p1n hcp1n {rhold} noisy=0
rcp2p xslice.p2p hcp2p {rhold} noisy=0
rcp2n xslice.p2n hcp2n {rhold} noisy=0
rclp xslice.lp hclp {rhold} noisy=0
rcln xslice.ln hcln {rhold} noisy=0
vcp1p hcp1p 0 {cp1p}
vcp1n hcp1n 0 {cp1n}
vcp2p hcp2p 0 {cp2p}
vcp2n hcp2n 0 {cp2n}
vclp hclp 0 {clp}
vcln hcln 0 {cln}
rhp1p xhold.p1p hhp1p {rhold} noisy=0
rhp1n xhold.p1n hhp1n {rhold} noisy=0
rhp2p xhold.p2p hhp2p {rhold} noisy=0
rhp2n xhold.p2n hhp2n {rhold} noisy=0
vhp1p hhp1p 0 {hp1p}
vhp1n hhp1n 0 {hp1n}
vhp2p hhp2p 0 {hp2p}
vhp2n hhp2n 0 {hp2n}

* bistable stages started low
.nodeset v(d)=0 v(xslice.db)={vdd} v(hd)=0 v(xhold.db)={vdd} v(ld)=0 v(xlone.db)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels of the floating nodes in three clocked cycles: at lclk rise, and at s3's release
save v(vdd) v(lclk) v(s3b) v(xslice.p1p) v(xslice.p1n) v(xslice.p2p) v(xslice.p2n) v(xslice.lp) v(xslice.ln)
tran 10p 12n
let half = v(vdd)[0] / 2
let tl = -1
let ts3 = -1
meas tran tl when v(lclk)=$&half rise=1 from=10n to=12n
meas tran ts3 when v(s3b)=$&half rise=1 from=9n to=12n
set found = 1
if tl lt 0 or ts3 lt 0
  set found = 0
end
foreach node p1p p1n p2p p2n lp ln
  let level = -1
  meas tran level find v(xslice.$node) at=$&tl
  if level lt 0
    set found = 0
  end
  set c$node = $&level
  echo "compare_level_$node = $&level"
end
foreach node p1p p1n p2p p2n
  let level = -1
  meas tran level find v(xslice.$node) at=$&ts3
  if level lt 0
    set found = 0
  end
  set h$node = $&level
  echo "hold_level_$node = $&level"
end
destroy all

* compare phase and held slice, every floating node on its level
alterparam rhold = 10e6
alterparam cp1p = $cp1p
alterparam cp1n = $cp1n
alterparam cp2p = $cp2p
alterparam cp2n = $cp2n
alterparam clp = $clp
alterparam cln = $cln
alterparam hp1p = $hp1p
alterparam hp1n = $hp1n
alterparam hp2p = $hp2p
alterparam hp2n = $hp2n
reset
op
set held = $found
foreach node p1p p1n p2p p2n lp ln
  let error_mv = 1e3 * (v(xslice.$node) - v(hc$node))
  echo "compare $node off its level by $&error_mv mV"
  if abs(error_mv) gt 5
    set held = 0
  end
end
foreach node p1p p1n p2p p2n
  let error_mv = 1e3 * (v(xhold.$node) - v(hh$node))
  echo "hold $node off its level by $&error_mv mV"
  if abs(error_mv) gt 5
    set held = 0
  end
end
let latch_mv = 1e3 * (v(xlone.xlatch.xp) - v(xlone.xlatch.xn))
let headroom = v(vdd) - v(xlone.xlatch.xp)
echo "latch drains $&latch_mv mV apart, $&headroom V below the supply"
if abs(latch_mv) gt 1 or headroom gt 0.3
  set held = 0
end
let c1 = @c.xcopy1.c1[capacitance]
let c2 = @c.xcopy2.c1[capacitance]
let c3 = @c.xcopy3.c1[capacitance]
set c1 = $&c1
set c2 = $&c2
set c3 = $&c3
destroy all

* no data, so no figure, unless every node sat on its level
if $held = 0
  echo "a held node is off its transient level, or the lone latch is off its integration point"
else
  ac dec 20 1e6 10e9
  let gain_p1 = v(xslice.p1p) - v(xslice.p1n)
  let gain_p2 = v(xslice.p2p) - v(xslice.p2n)
  let gain_latch = v(xslice.lp) - v(xslice.ln)
  let cap_c1 = 0 * frequency + $c1
  let cap_c2 = 0 * frequency + $c2
  let cap_c3 = 0 * frequency + $c3
  wrdata compare_gain.dat gain_p1 gain_p2 gain_latch cap_c1 cap_c2 cap_c3
  destroy all

  noise v(xslice.lp, xslice.ln) vrdiff dec 20 1e6 10e9
  setplot noise1
  wrdata compare_noise.dat onoise_spectrum
  destroy all

  noise v(c3p, c3n) vdiff dec 20 1e6 10e9
  setplot noise1
  wrdata hold_noise.dat onoise_spectrum
  destroy all

  noise v(xlone.xlatch.xp, xlone.xlatch.xn) vldiff dec 20 1e6 10e9
  setplot noise1
  wrdata latch_noise.dat inoise_spectrum
end
.endc

.end
