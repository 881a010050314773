* successive approximations of transitions first to last of the converter inside one transient
* each starts from +/-1 lsb around its nominal level and halves five times, to 1/16 lsb. conversion k is
* read from its comparator's own d at k * period + tread, late in its own cycle once d is valid at typical,
* and the next input is applied there while sin is open, so it settles over the whole next tracking phase
let lsb = 0.025
let steps = 5
let warmup = 2
let period = 4e-9
let tread = 3.9e-9
let common = 0.25
let conversions = warmup + (last - first + 1) * steps
let tstop = conversions * period
set tstop = "$&tstop"

let j = first
set comparator = "$&j"
let low = (j - 8) * lsb - lsb
let high = (j - 8) * lsb + lsb
let vnext = (low + high) / 2
let vp = common + vnext / 2
let vn = common - vnext / 2
alter vip dc = $&vp
alter vin dc = $&vn
let step = 0
let tested_low = 0
let tested_high = 0
let unsettled = 0
let late = 0

save v(vdd) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
let tpause = tread
* each pause is the first step past its instant: with a 100 ps step, a pause written as time = instant
* was once passed over and the run went on to its end, so a pause far from its instant voids the run
stop when time > $&tpause
tran 100p $tstop
let k = 0
while k lt conversions
  let now = length(time) - 1
  if (time[now] lt tpause - period / 10) or (time[now] gt tpause + period / 10)
    let late = late + 1
  end
  let supply = v(vdd)[now]
  let dnow = v(d$comparator)[now]

* d still between the rails means the input lies in the latch's metastable window: the search ends there
  if k ge warmup
    if abs(dnow / supply - 0.5) lt 0.3
      let unsettled = unsettled + 1
      let low = vnext
      let high = vnext
      let tested_low = 1
      let tested_high = 1
    else
      if dnow gt supply / 2
        let high = vnext
        let tested_high = 1
      else
        let low = vnext
        let tested_low = 1
      end
    end
    let step = step + 1
  end

* a level whose bracket still holds an untested end lies outside its bracket, and is not printed
  if step eq steps
    let level = (low + high) / 2
    if tested_low and tested_high
      echo "level_$comparator = $&level"
    else
      echo "comparator $comparator: the level is outside its bracket"
    end
    let j = j + 1
    set comparator = "$&j"
    let low = (j - 8) * lsb - lsb
    let high = (j - 8) * lsb + lsb
    let step = 0
    let tested_low = 0
    let tested_high = 0
  end

* next input
  let vnext = (low + high) / 2
  let vp = common + vnext / 2
  let vn = common - vnext / 2
  alter vip dc = $&vp
  alter vin dc = $&vn
  let k = k + 1
  let tpause = k * period + tread
  delete all
  if k lt conversions
    stop when time > $&tpause
  end
  resume
end
echo "late_pauses = $&late"
echo "unsettled_decisions = $&unsettled"
