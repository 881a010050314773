* whole converter with the benches' references, phases and decision loads; the deck drives inp and inn

vdd vdd 0 {vdd}
vclk vclk 0 {vdd}

* references through 25 ohm
vrefp srefp 0 0.35
vrefn srefn 0 0.15
rrefp srefp refp 25
rrefn srefn refn 25

* phases through kit inverters
vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vclk 0 sg13g2_inv_4
xinv2 ph2 ph2b vclk 0 sg13g2_inv_4

xadc vdd 0 inp inn refp refn ph1 ph2 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pz_adc

* one flip-flop input on each decision, held in reset so the operating point has one solution
xff1 q1 qb1 0 d1 0 vdd 0 sg13g2_dfrbp_1
xff2 q2 qb2 0 d2 0 vdd 0 sg13g2_dfrbp_1
xff3 q3 qb3 0 d3 0 vdd 0 sg13g2_dfrbp_1
xff4 q4 qb4 0 d4 0 vdd 0 sg13g2_dfrbp_1
xff5 q5 qb5 0 d5 0 vdd 0 sg13g2_dfrbp_1
xff6 q6 qb6 0 d6 0 vdd 0 sg13g2_dfrbp_1
xff7 q7 qb7 0 d7 0 vdd 0 sg13g2_dfrbp_1
xff8 q8 qb8 0 d8 0 vdd 0 sg13g2_dfrbp_1
xff9 q9 qb9 0 d9 0 vdd 0 sg13g2_dfrbp_1
xff10 q10 qb10 0 d10 0 vdd 0 sg13g2_dfrbp_1
xff11 q11 qb11 0 d11 0 vdd 0 sg13g2_dfrbp_1
xff12 q12 qb12 0 d12 0 vdd 0 sg13g2_dfrbp_1
xff13 q13 qb13 0 d13 0 vdd 0 sg13g2_dfrbp_1
xff14 q14 qb14 0 d14 0 vdd 0 sg13g2_dfrbp_1
xff15 q15 qb15 0 d15 0 vdd 0 sg13g2_dfrbp_1

* klu is about a quarter faster on the drawn converter; the step is set by the truncation error, not by tstep
.option klu
