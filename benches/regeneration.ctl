* latch regeneration in the cycle after -200 mV, whose test input is +6.25 mV: the latch outputs' split (sa)
* from a tenth to a third of the supply, taken as exponential, and the time from the latch clock to the
* encoder's register edge, the next ph1 fall
let supply = v(vdd)
let half = supply[0] / 2
let tstart = 28e-9
let tstop = 31.95e-9
let tph2 = -1
let tlclk = -1
let tlow = -1
let thigh = -1
let tregister = -1
let vlow = supply[0] / 10
let vhigh = supply[0] / 3
meas tran tph2 when v(ph2)=$&half rise=1 from=$&tstart to=$&tstop
meas tran tlclk when v(lclk)=$&half rise=1 from=$&tstart to=$&tstop
meas tran tlow when sa=$&vlow rise=last from=$&tph2 to=$&tstop
meas tran thigh when sa=$&vhigh rise=last from=$&tph2 to=$&tstop
meas tran tregister when v(ph1)=$&half fall=1 from=$&tstop to=36e-9
if (tlow gt tph2) and (thigh gt tlow) and (tregister gt tlclk) and (tlclk gt 0)
  let tau_ps = 1e12 * (thigh - tlow) / ln(vhigh / vlow)
  let register_ns = 1e9 * (tregister - tlclk)
  echo "tau_latch_ps = $&tau_ps"
  echo "lclk_to_register_ns = $&register_ns"
end
