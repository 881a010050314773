* decision timing and wrong decisions of eight pairs of previous and test cycles
* the deck runs the transient and sets sa (latch outputs) and vlatch (latch input)
let supply = v(vdd)
let half = supply[0] / 2
compose expect values (-1) 1 (-1) 1 (-1) 1 (-1) 1
compose opposite values 1 1 1 1 0 0 0 0
compose atlclk values 0 0 0 0 0 0 0 0
let lsb = 0.025
let sr_worst = 0
let sa_worst = 0
let worst = 0
let wrong = 0

* decisions of the previous inputs, read before each test cycle's compare
foreach k 0 1 2 3 4 5 6 7
  let tprev = (8 * $k + 3.9) * 1e-9
  meas tran dprev find v(d) at=$&tprev
  let prevsign = 2 * (dprev gt half) - 1
  if prevsign ne (-expect[$k] * (2 * opposite[$k] - 1))
    let wrong = wrong + 1
  end
end

* a failed search keeps the value it had, so each starts from -1 and a value left there is a wrong decision
foreach k 0 1 2 3 4 5 6 7
  let tcycle = (8 * $k + 4) * 1e-9
  let tend = tcycle + 3.95e-9
  let tph2 = -1
  let tlclk = -1
  let tsa = -1
  let tdec = -1
  meas tran tph2 when v(ph2)=$&half rise=1 from=$&tcycle to=$&tend
  meas tran tlclk when v(lclk)=$&half rise=1 from=$&tcycle to=$&tend
  if tph2 < 0 or tlclk < 0
    let wrong = wrong + 1
    let delay = 0
  else
    meas tran vatl find vlatch at=$&tlclk
    let atlclk[$k] = vatl
    meas tran dend find v(d) at=$&tend
    let dsign = 2 * (dend gt half) - 1
    if dsign ne expect[$k]
      let wrong = wrong + 1
    end
    let salevel = expect[$k] * half
    if expect[$k] > 0
      meas tran tsa when sa=$&salevel rise=last from=$&tph2 to=$&tend
    else
      meas tran tsa when sa=$&salevel fall=last from=$&tph2 to=$&tend
    end
    if tsa < 0
      let wrong = wrong + 1
      let tsa = tend
    end
    if opposite[$k]
      meas tran tdec when v(d)=$&half cross=last from=$&tph2 to=$&tend
      if tdec < 0
        let wrong = wrong + 1
        let tdec = tend
      end
      let sr = tdec - tsa
      if sr > sr_worst
        let sr_worst = sr
      end
      let delay = tdec - tph2
      if delay > worst
        let worst = delay
      end
    else
      let delay = tsa - tph2
      if delay > sa_worst
        let sa_worst = delay
      end
    end
  end
  echo "cycle $k delay_ns = $&delay"
end

* D does not move after a same-sign decision, so the worst SR delay is added there
if sa_worst + sr_worst > worst
  let worst = sa_worst + sr_worst
end

* gain to the latch input at lclk, and memory: half the change that the previous input's sign makes
let gain = (atlclk[1] + atlclk[3] + atlclk[5] + atlclk[7] - atlclk[0] - atlclk[2] - atlclk[4] - atlclk[6]) / (2 * lsb)
let mem200n = (atlclk[0] - atlclk[4]) / (2 * gain)
let mem200p = (atlclk[5] - atlclk[1]) / (2 * gain)
let mem300n = (atlclk[2] - atlclk[6]) / (2 * gain)
let mem300p = (atlclk[7] - atlclk[3]) / (2 * gain)
let memory = max(max(abs(mem200n), abs(mem200p)), max(abs(mem300n), abs(mem300p)))
let memory_mv = memory * 1e3
let worst_ns = worst * 1e9
let sr_ns = sr_worst * 1e9
echo "memory at 200 mV: $&mem200n $&mem200p V, at 300 mV: $&mem300n $&mem300p V"
echo "gain_lclk = $&gain"
echo "memory_mv = $&memory_mv"
echo "sr_delay_ns = $&sr_ns"
echo "wrong_decisions = $&wrong"
if wrong = 0
  echo "t_decide_ns = $&worst_ns"
end
