pinzel ramp: 128 conversions over full scale, whole converter

.include ../cells/pz_adc.spice
.include converter.spice
.param period=4n warmup=2 conversions=128 span=0.4

* slow differential ramp, 1/8 lsb a conversion, through 50 ohm a side
vdiff sdiff 0 pwl(0 {-span/2 - warmup*span/conversions} {(conversions + warmup)*period} {span/2})
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2
rsp sinp inp 50
rsn sinn inn 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) i(vdd)
tran 100p 524n
wrdata ramp.dat v(sdiff) v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) i(vdd)
.endc

.end
