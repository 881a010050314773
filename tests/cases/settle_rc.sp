two rc outputs with known settling for the start-up bench's window

.param tau1=100n tau2=50n target2=1

vstep in 0 pwl(0 0 1u 0 1.001u 1)
r1 in out1 1k
c1 out1 0 {tau1 / 1k}
r2 in out2 1k
c2 out2 0 {tau2 / 1k}
vtarget2 t2 0 {target2}

.control
set num_threads=1
tran 1n 4u 0 1n
let hold = 1e-6
let worst = 0
let all_entered = 1
let tstart = 1u
let wave = v(out1)
let target = 1
.include ../../benches/settle.ctl
let wave = v(out2)
let target = v(t2)[0]
.include ../../benches/settle.ctl
let worst_us = worst * 1e6
if all_entered = 1
  echo "settle_us = $&worst_us"
end
.endc
.end
