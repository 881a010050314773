* successive approximation of a comparator's threshold inside one transient
* the deck sets ideal, span, steps, delta, period, tread, common, tstep and the latch nodes
* latchp and latchn; the input is the pair of sources vip and vin around common
let lo = ideal - span
let hi = ideal + span
let conversions = steps + 5
let tstop = conversions * period
let valid = 1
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
  let dnow = v(d)[last]
  let latch = v($latchp)[last] - v($latchn)[last]
  let decided = (abs(dnow / supply - 0.5) gt 0.3) and (abs(latch / supply) gt 0.5)
  let up = dnow gt supply / 2
  if decided and ((latch gt 0) ne up)
    let decided = 0
  end
  if (time[last] lt tpause - period / 10) or (decided eq 0)
    let valid = 0
  end

* bracket ends must decide low, high, low
  echo "conversion $&k: input $&vnext V, decision $&up, valid $&decided"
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
  if kn lt first_gain
    let threshold = vnext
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
if time[length(time) - 1] lt tstop - period / 10
  let valid = 0
end
