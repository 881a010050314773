* successive approximation of a comparator's threshold inside one transient
* the deck sets ideal, span, steps, delta, period, tread, tcheck_offset, common, tstep and the latch nodes
* latchp and latchn; the input is the pair of sources vip and vin around common
let lo = ideal - span
let hi = ideal + span
let conversions = steps + 5
let tstop = conversions * period
let valid = 1
let late = 0
let decisions = vector(conversions) * 0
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
stop when time = $&tpause
tran $tstep $tstop
let k = 0
while k lt conversions - 1
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let latch = v($latchp)[last] - v($latchn)[last]
  let up = latch gt 0
  let decisions[$&k] = up

* the latch's sign at the end of its window is the decision; a latch still regenerating there is
* counted, one that never left reset gives none; d is checked against it in the next cycle
  let decided = abs(latch) gt 0.01
  if decided and (abs(latch / supply) lt 0.5)
    let late = late + 1
  end
  if (time[last] lt tpause - period / 10) or (decided eq 0)
    let valid = 0
  end

  echo "conversion $&k: input $&vnext V, decision $&up, valid $&decided"

* bracket ends must decide low, high, low
  if k lt 3
    if up ne (plan[k] gt 0)
      let valid = 0
    end
  end
  if k ge 3 and k lt first_gain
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
    stop when time = $&tpause
  end
  resume
  let k = k + 1
end
let threshold = (lo + hi) / 2

* d must hold each decision at rail level before the next cycle's latch clock
let k = 0
while k lt conversions - 1
  let tcheck = (k + 1) * period + tcheck_offset
  let dlater = -1
  meas tran dlater find v(d) at=$&tcheck
  if (abs(dlater / supply - 0.5) lt 0.3) or ((dlater gt supply / 2) ne decisions[k])
    let valid = 0
    echo "conversion $&k: d is $&dlater V before the next latch clock"
  end
  let k = k + 1
end
if time[length(time) - 1] lt tstop - period / 10
  let valid = 0
end
