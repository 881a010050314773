* time from tstart until wave stays inside +/-2% of target, kept in settle and in worst
* all_entered is cleared unless the wave then stays inside for hold
let outside = abs(wave / target - 1) gt 0.02
let lastout = vecmax(time * outside)
let entered = lastout lt (time[length(time) - 1] - hold)
let settle = lastout - tstart
if settle lt 0
  let settle = 0
end
if entered = 0
  let all_entered = 0
end
if settle gt worst
  let worst = settle
end
