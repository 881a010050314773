pinzel overrange: conversions 6.25 mV beyond thresholds 1, 8 and 15 after +/-1.5 x full scale, whole converter

.include ../cells/pz_adc.spice
.include converter.spice
.param lsb=0.025

* two warm-up conversions, then each test input after +/-300 mV
* the first six tests lie on the side away from the previous input, the last six on its side
* lsb is the ladder's own step at the operating point, so each test keeps 6.25 mV of overdrive
vdiff sdiff 0 pwl(
+ 0n {0.5*lsb} 3.9n {0.5*lsb}
+ 4n {0.5*lsb} 7.9n {0.5*lsb}
+ 8n 0.3 11.9n 0.3
+ 12n -0.00625 15.9n -0.00625
+ 16n -0.3 19.9n -0.3
+ 20n 0.00625 23.9n 0.00625
+ 24n 0.3 27.9n 0.3
+ 28n {-7*lsb - 0.00625} 31.9n {-7*lsb - 0.00625}
+ 32n -0.3 35.9n -0.3
+ 36n {-7*lsb + 0.00625} 39.9n {-7*lsb + 0.00625}
+ 40n 0.3 43.9n 0.3
+ 44n {7*lsb - 0.00625} 47.9n {7*lsb - 0.00625}
+ 48n -0.3 51.9n -0.3
+ 52n {7*lsb + 0.00625} 55.9n {7*lsb + 0.00625}
+ 56n 0.3 59.9n 0.3
+ 60n 0.00625 63.9n 0.00625
+ 64n -0.3 67.9n -0.3
+ 68n -0.00625 71.9n -0.00625
+ 72n 0.3 75.9n 0.3
+ 76n {-7*lsb + 0.00625} 79.9n {-7*lsb + 0.00625}
+ 80n -0.3 83.9n -0.3
+ 84n {-7*lsb - 0.00625} 87.9n {-7*lsb - 0.00625}
+ 88n 0.3 91.9n 0.3
+ 92n {7*lsb + 0.00625} 95.9n {7*lsb + 0.00625}
+ 96n -0.3 99.9n -0.3
+ 100n {7*lsb - 0.00625} 103.9n {7*lsb - 0.00625})
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 50
rsn sinn inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ladder step from the quiet references
op
let step = (v(refp) - v(refn)) / 8
echo "reference step $&step V"
alterparam lsb = $&step
reset

save v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(refp) v(refn) v(xadc.lclk) v(xadc.s3b) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
tran 100p 108n
wrdata overrange.dat v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(refp) v(refn) v(xadc.lclk) v(xadc.s3b) v(xadc.tap1) v(xadc.tap2) v(xadc.tap3) v(xadc.tap4) v(xadc.tap5) v(xadc.tap6) v(xadc.tap7) v(xadc.tap8) v(xadc.tap9) v(xadc.tap10) v(xadc.tap11) v(xadc.tap12) v(xadc.tap13) v(xadc.tap14) v(xadc.tap15)
.endc

.end
