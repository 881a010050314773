* successive approximation of a comparator's threshold inside one transient
* the deck sets ideal, span, steps, delta, period, tread, tlatch, common, tstep and the latch nodes
* latchp and latchn; the input is the pair of sources vip and vin around common
* conversion k is read from d at k * period + tread, in the next cycle before its latch clock, while the sr stage holds it,
* and the next input is applied there, in that cycle's tracking phase
let lo = ideal - span
let hi = ideal + span
let conversions = steps + 5
let tstop = conversions * period
let valid = 1
let late = 0
let metastable = 0
let supply = 0
let vnext = lo

* three conversions on the bracket ends before the search, so every step has a previous decision
compose plan values (-1) 1 (-1)
let first_gain = steps + 3
set tstop = "$&tstop"
let vp = common + vnext / 2
let vn = common - vnext / 2
alter vip dc = $&vp
alter vin dc = $&vn
let tpause = tread
* each pause is the first step past its instant: with a 100 ps step, a pause written as time = instant
* was once passed over and the run went on to its end, so a pause far from its instant voids the run
stop when time > $&tpause
tran $tstep $tstop
let k = 0
while k lt conversions - 1
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let dnow = v(d)[last]
  let up = dnow gt supply / 2

* the latch's own split at tlatch shows one still regenerating there, which is counted, and one that
* never left reset (no split, neither output discharged), which voids the search
  let decided = 1
  let tl = k * period + tlatch
  let lp = 0
  let ln = 0
  meas tran lp find v($latchp) at=$&tl
  meas tran ln find v($latchn) at=$&tl
  let latch = lp - ln
  if abs(latch / supply) lt 0.5
    let late = late + 1
  end
  if (abs(latch) lt 1e-3) and (min(lp, ln) ge supply / 2)
    let decided = 0
  end
  if (time[last] lt tpause - period / 10) or (time[last] gt tpause + period / 10)
    let valid = 0
  end

* d still between the rails means the input lies inside the latch's metastable window, so the search
* ends at that input; on the bracket ends, or with a latch that never left reset, there is no figure
  let settled = abs(dnow / supply - 0.5) gt 0.3
  if (decided eq 0) or ((settled eq 0) and (k lt 3))
    let valid = 0
  end
  if (settled eq 0) and (k ge 3) and (k lt first_gain)
    let metastable = metastable + 1
    let lo = vnext
    let hi = vnext
  end

  echo "conversion $&k: input $&vnext V, decision $&up, valid $&decided"

* bracket ends must decide low, high, low
  if k lt 3
    if up ne (plan[k] gt 0)
      let valid = 0
    end
  end
  if k ge 3 and k lt first_gain and settled
    if up
      let hi = vnext
    else
      let lo = vnext
    end
  end

* next input
  let kn = k + 1
  if kn lt 3
    if plan[kn] gt 0
      let vnext = ideal + span
    else
      let vnext = ideal - span
    end
  else
    let vnext = (lo + hi) / 2
    if kn eq first_gain
      let vnext = (lo + hi) / 2 - delta
    end
    if kn eq first_gain + 1
      let vnext = (lo + hi) / 2 + delta
    end
  end
  let vp = common + vnext / 2
  let vn = common - vnext / 2
  alter vip dc = $&vp
  alter vin dc = $&vn
  let tpause = kn * period + tread
  delete all
  if kn lt conversions - 1
    stop when time > $&tpause
  end
  resume
  let k = k + 1
end
let threshold = (lo + hi) / 2

if time[length(time) - 1] lt tstop - period / 10
  let valid = 0
end
