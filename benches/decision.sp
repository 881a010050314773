pinzel decision: 6.25 mV overdrive after full-scale and 1.5 x full-scale inputs of either sign

.include fourteen_slices.spice

vdd vdd 0 {vdd}

xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases through kit inverters into the shared generator, loaded by the other fourteen slices
vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4
xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk fourteen_slices

* differential input per cycle: eight pairs of previous input, then test input
* opposite previous decision: +8, -8, +12, -12 lsb; same previous decision: the same magnitudes
vdiff sdiff 0 pwl(
+ 0n  0.2     3.9n  0.2     4n  -0.00625  7.9n  -0.00625
+ 8n  -0.2    11.9n -0.2    12n  0.00625  15.9n  0.00625
+ 16n 0.3     19.9n 0.3     20n -0.00625  23.9n -0.00625
+ 24n -0.3    27.9n -0.3    28n  0.00625  31.9n  0.00625
+ 32n -0.2    35.9n -0.2    36n -0.00625  39.9n -0.00625
+ 40n 0.2     43.9n 0.2     44n  0.00625  47.9n  0.00625
+ 48n -0.3    51.9n -0.3    52n -0.00625  55.9n -0.00625
+ 56n 0.3     59.9n 0.3     60n  0.00625  64n    0.00625)
bip sinp 0 v = 0.25 + v(sdiff)/2
bin sinn 0 v = 0.25 - v(sdiff)/2

* one slice's share of the converter's 50 ohm source while fifteen track together
rsp sinp inp 750
rsn sinn inn 750

* threshold zero, taps through the ladder's largest tap resistance
vrp srp 0 0.25
vrn srn 0 0.25
rrp srp rp 525
rrn srn rn 525

xslice vdd 0 inp inn rp rn vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d pz_slice

* flip-flop input as the decision's load, held in reset so the operating point has one solution
xff q qb 0 d 0 vdd 0 sg13g2_dfrbp_1

* the sr stage is bistable too, and with mismatch at slow_cold its operating point failed unless started low
.nodeset v(d)=0 v(xslice.db)={vdd}

.control
set num_threads=1
save v(d) v(ph1) v(ph2) v(lclk) v(xslice.xlatch.op) v(xslice.xlatch.on) v(xslice.lp) v(xslice.ln) v(vdd)
tran 10p 64n
let sa = v(xslice.xlatch.op) - v(xslice.xlatch.on)
let vlatch = v(xslice.lp) - v(xslice.ln)
.include decision.ctl
.include regeneration.ctl
.endc

.end
