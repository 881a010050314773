.subckt pz_slice VDD VSS INP INN RP RN VBN VBP VCMI VCML PH1 PH2 D

xphases VDD VSS PH1 PH2 s1b s2b s3b sin sref rst rstb lclk pz_phases

* input switches, nmos since the input sits at 0.15 to 0.35 v; 4 um keeps tracking under 0.3 ns with s1
xsinp ap sin INP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsinn an sin INN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference switches, closed only once sin is open
xsrefp ap sref RP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrefn an sref RN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* c1, 150 ff, top plate on the preamp side; crossed so preamp 1 sees input minus threshold
xc1p p1n ap cap_cmim w=10u l=10u
xc1n p1p an cap_cmim w=10u l=10u

* s1, first to open so its charge is stored on c2; wide for the c1 tracking time constant
xs1p p1p s1b VCMI VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xs1n p1n s1b VCMI VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

xpre1 VDD VSS p1p p1n o1p o1n VBN VBP rst rstb pz_preamp

* c2, 60 ff
xc2p p2p o1p cap_cmim w=6.32u l=6.32u
xc2n p2n o1n cap_cmim w=6.32u l=6.32u

* s2, its charge is stored on c3
xs2p p2p s2b VCMI VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n p2n s2b VCMI VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xpre2 VDD VSS p2p p2n o2p o2n VBN VBP rst rstb pz_preamp

* c3, 60 ff
xc3p lp o2p cap_cmim w=6.32u l=6.32u
xc3n ln o2n cap_cmim w=6.32u l=6.32u

* s3, last to open and not stored, so kept at the size that clears c3 within the phase
xs3p lp s3b VCML VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3n ln s3b VCML VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xlatch VDD VSS lp ln lclk D db pz_latch

* bottom plate parasitics and wiring
cwap ap VSS 8f
cwan an VSS 8f
cwp1p p1p VSS 1f
cwp1n p1n VSS 1f
cwo1p o1p VSS 4f
cwo1n o1n VSS 4f
cwp2p p2p VSS 1f
cwp2n p2n VSS 1f
cwo2p o2p VSS 4f
cwo2n o2n VSS 4f
cwlp lp VSS 1f
cwln ln VSS 1f

.ends pz_slice
