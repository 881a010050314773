pinzel sine: 64 conversions of a 60 MHz sine at 250 MS/s, whole converter

.include ../cells/pz_adc.spice
.include converter.spice
.param period=4n warmup=2 conversions=64 amplitude=0.19 fin=60e6

* differential sine, 0.95 of full scale, through 50 ohm a side
vdiff sdiff 0 sin(0 {amplitude} {fin} 0 0 0) ac 1
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 50
rsn sinn inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* group delay of the input network onto c1 of the middle slice, in the tracking state
op
ac dec 50 10e6 1e9
let across = v(xadc.xslice8.ap) - v(xadc.xslice8.p1n) - v(xadc.xslice8.an) + v(xadc.xslice8.p1p)
wrdata input_ac.dat across
destroy all

save v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) i(vdd) i(vclk) i(vrefp) i(vrefn) v(srefp) v(srefn) v(sinp) v(sinn) i(bip) i(bin) v(xadc.s3b)
tran 100p 268n
wrdata sine.dat v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) i(vdd) i(vclk) i(vrefp) i(vrefn) v(srefp) v(srefn) v(sinp) v(sinn) i(bip) i(bin) v(xadc.s3b)
.endc

.end
