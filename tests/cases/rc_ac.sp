rc lowpass, ac and noise
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1e6 1e10
wrdata rc_ac.dat v(out) v(in)
noise v(out) vin dec 50 1e6 1e11
setplot noise1
wrdata rc_noise.dat onoise_spectrum
.endc
.end
