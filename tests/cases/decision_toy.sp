toy decisions with known timing for the decision bench's measurement

.param vhigh=1.2
.param dd0=0.9n dd1=0.9n dd2=0.9n dd3=0.9n
.param ds0=0.6n ds1=0.6n ds2=0.6n ds3=0.6n ds4=0.6n ds5=0.6n ds6=0.6n ds7=0.6n
.param miss0=0 miss1=0 miss2=0 miss3=0 miss4=0 miss5=0 miss6=0 miss7=0

vdd vdd 0 1.2
vph2 ph2 0 pulse(0 1.2 2n 50p 50p 1.75n 4n)
vlclk lclk 0 pulse(0 1.2 2.4n 50p 50p 1.35n 4n)

* decision, latch outputs and latch input of eight pairs of previous and test cycles
vd d 0 pwl(
+ 0 {vhigh}  {6.025n+dd0-50p} {vhigh}  {6.025n+dd0+50p} 0  {14.025n+dd1-50p} 0
+ {14.025n+dd1+50p} {vhigh}  {22.025n+dd2-50p} {vhigh}  {22.025n+dd2+50p} 0  {30.025n+dd3-50p} 0
+ {30.025n+dd3+50p} {vhigh}  34.88n {vhigh}  34.97n 0  42.88n 0
+ 42.97n {vhigh}  50.88n {vhigh}  50.97n 0  58.88n 0
+ 58.97n {vhigh})
vsa sa 0 pwl(
+ 0 0  {6.025n+ds0-50p} 0  {6.025n+ds0+50p} {-1.2*(1-miss0)}  7.85n {-1.2*(1-miss0)}
+ 7.9n 0  {14.025n+ds1-50p} 0  {14.025n+ds1+50p} {1.2*(1-miss1)}  15.85n {1.2*(1-miss1)}
+ 15.9n 0  {22.025n+ds2-50p} 0  {22.025n+ds2+50p} {-1.2*(1-miss2)}  23.85n {-1.2*(1-miss2)}
+ 23.9n 0  {30.025n+ds3-50p} 0  {30.025n+ds3+50p} {1.2*(1-miss3)}  31.85n {1.2*(1-miss3)}
+ 31.9n 0  {38.025n+ds4-50p} 0  {38.025n+ds4+50p} {-1.2*(1-miss4)}  39.85n {-1.2*(1-miss4)}
+ 39.9n 0  {46.025n+ds5-50p} 0  {46.025n+ds5+50p} {1.2*(1-miss5)}  47.85n {1.2*(1-miss5)}
+ 47.9n 0  {54.025n+ds6-50p} 0  {54.025n+ds6+50p} {-1.2*(1-miss6)}  55.85n {-1.2*(1-miss6)}
+ 55.9n 0  {62.025n+ds7-50p} 0  {62.025n+ds7+50p} {1.2*(1-miss7)}  63.85n {1.2*(1-miss7)}
+ 63.9n 0)
vvl vl 0 pwl(
+ 0 0  4.1n 0  4.2n -0.1  7.8n -0.1
+ 7.9n 0  12.1n 0  12.2n 0.1  15.8n 0.1
+ 15.9n 0  20.1n 0  20.2n -0.1  23.8n -0.1
+ 23.9n 0  28.1n 0  28.2n 0.1  31.8n 0.1
+ 31.9n 0  36.1n 0  36.2n -0.1  39.8n -0.1
+ 39.9n 0  44.1n 0  44.2n 0.1  47.8n 0.1
+ 47.9n 0  52.1n 0  52.2n -0.1  55.8n -0.1
+ 55.9n 0  60.1n 0  60.2n 0.1  63.8n 0.1
+ 63.9n 0)

.control
set num_threads=1
tran 10p 64n
let sa = v(sa)
let vlatch = v(vl)
.include ../../benches/decision.ctl
.endc
.end
