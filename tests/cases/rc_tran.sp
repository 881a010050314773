supply current, resistor load and pulsed rc load
vdd vdd 0 1.2
vp p 0 pulse(0 1.2 0.5n 50p 50p 1.95n 4n)
r1 vdd 0 1k
r2 p c 100
c1 c 0 1p
.control
set num_threads=1
tran 20p 10n 0 20p
set wr_singlescale
set wr_vecnames
wrdata rc_tran.dat v(vdd) i(vdd) v(p) i(vp)
.endc
.end
