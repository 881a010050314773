toy latch with a known regeneration time constant for the decision bench's regeneration figures

.param tau=50p sign=1

vdd vdd 0 1.2
vph1 ph1 0 pulse(1.2 0 1.8n 50p 50p 2.15n 4n)
vph2 ph2 0 pulse(0 1.2 2n 50p 50p 1.75n 4n)
vlclk lclk 0 pulse(0 1.2 2.4n 50p 50p 1.4n 4n)

* latch outputs split from 1 mV at the lclk crossing, exponentially, in the cycle that the figures read
bsa sa 0 v = (time > 30.425n && time < 31.9n) ? sign * min(1.2, 1m * exp((time - 30.425n) / tau)) : 0

.control
set num_threads=1
tran 1p 36n 26n
let sa = v(sa)
.include ../../benches/regeneration.ctl
.endc
.end
