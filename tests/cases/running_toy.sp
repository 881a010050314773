reference current of a known value for the bias benches' running check

.param iref=10u

iref 0 ref dc {iref}
vsense ref sense 0
rload sense 0 10k

.control
set num_threads=1
op
let iref = i(vsense)
let iref_ua = iref * 1e6
.include ../../benches/running.ctl
if running = 1
  echo "iref_ua = $&iref_ua"
end
.endc
.end
