* whole converter with the benches' references, phases and decision loads; the deck drives inp and inn

.include d_load.spice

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

* the register's d pin on each decision
xload1 d1 vdd 0 d_load
xload2 d2 vdd 0 d_load
xload3 d3 vdd 0 d_load
xload4 d4 vdd 0 d_load
xload5 d5 vdd 0 d_load
xload6 d6 vdd 0 d_load
xload7 d7 vdd 0 d_load
xload8 d8 vdd 0 d_load
xload9 d9 vdd 0 d_load
xload10 d10 vdd 0 d_load
xload11 d11 vdd 0 d_load
xload12 d12 vdd 0 d_load
xload13 d13 vdd 0 d_load
xload14 d14 vdd 0 d_load
xload15 d15 vdd 0 d_load

* klu is about a quarter faster on the drawn converter; the step is set by the truncation error, not by tstep
.option klu
