* time from tstart until wave stays inside +/-2% of target; entered is 0 unless it then stays there for hold
let outside = abs(wave / target - 1) gt 0.02
let lastout = vecmax(time * outside)
let entered = lastout lt (time[length(time) - 1] - hold)
let settle = lastout - tstart
if settle lt 0
  let settle = 0
end
