.subckt pz_kick VDD VSS SREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15

* when sref closes, the two c1 plates on each tap pull it toward the input common mode, 3 to 10 mv at the outer
* thresholds by lclk. a copy of sref taken two gates later, once the reference switches conduct, pushes each tap back

* sref copies
xkln kl SREF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverted, for the lower taps
xklp kl SREF VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkhn kh kl VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one gate later again, for the upper taps
xkhp kh kl VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* about 1.2 ff per 11.8 mv from the midpoint, set from converter runs at three corners; taps 7 and 9 would need
* less than the smallest mim
xc1 TAP1 kl cap_cmim w=2.35u l=2.35u
xc2 TAP2 kl cap_cmim w=2.17u l=2.17u
xc3 TAP3 kl cap_cmim w=1.98u l=1.98u
xc4 TAP4 kl cap_cmim w=1.77u l=1.77u
xc5 TAP5 kl cap_cmim w=1.54u l=1.54u
xc6 TAP6 kl cap_cmim w=1.25u l=1.25u
xc10 TAP10 kh cap_cmim w=1.25u l=1.25u
xc11 TAP11 kh cap_cmim w=1.54u l=1.54u
xc12 TAP12 kh cap_cmim w=1.77u l=1.77u
xc13 TAP13 kh cap_cmim w=1.98u l=1.98u
xc14 TAP14 kh cap_cmim w=2.17u l=2.17u
xc15 TAP15 kh cap_cmim w=2.35u l=2.35u

* wiring along the ladder
cwkl kl VSS 10f
cwkh kh VSS 10f

.ends pz_kick
