toy comparator with a known threshold for the successive approximation

.param thr=3.21m garble=0 flip=0 lclkon=1 swing=0.6 window=0

vdd vdd 0 1.2
vip sinp 0 0.25
vin sinn 0 0.25
rsp sinp inp 750
rsn sinn inn 750

* track during the first 2 ns of each 4 ns cycle, compare from 2.5 ns
vtrack track 0 pulse(1 0 2n 20p 20p 1.96n 4n)
vlclk lclk 0 pulse(0 {lclkon} 2.5n 20p 20p 1.4n 4n)
strackp inp hp track 0 sw
strackn inn hn track 0 sw
chp hp 0 100f
chn hn 0 100f
.model sw sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* latch outputs split about mid-supply while lclk is high, held in d
bop op 0 v = 0.6 + swing * v(lclk) * tanh((v(hp) - v(hn) - thr) / 1e-6)
bon on 0 v = 0.6 - swing * v(lclk) * tanh((v(hp) - v(hn) - thr) / 1e-6)
bset set 0 v = v(op) > v(on) ? 1.2 : 0
sd set dq lclk 0 sw
cd dq 0 100f
* d stays at mid-supply for inputs within window of the threshold, as a metastable latch leaves it
bd d 0 v = (garble > 0) || (abs(v(hp) - v(hn) - thr) < window) ? 0.6 : (flip > 0 ? 1.2 - v(dq) : v(dq))

.control
set num_threads=1
let ideal = 0
let span = 0.025
let steps = 9
let delta = 0.002
let period = 4e-9
let tread = 4.25e-9
let tlatch = 3.85e-9
let common = 0.25
set tstep = 10p
set latchp = op
set latchn = on
.include ../../benches/sar.ctl
let residual_mv = (threshold - ideal) * 1e3
echo "valid = $&valid"
echo "threshold = $&threshold"
if valid = 1
  echo "residual_mv = $&residual_mv"
  echo "late_decisions = $&late"
echo "metastable_decisions = $&metastable"
end
.endc
.end
