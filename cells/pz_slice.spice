.subckt pz_slice VDD VSS INP INN RP RN VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D

* input switches
xsinp ap SIN INP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; nmos at the 0.15 to 0.35 v input; 8 um with s1 keeps tracking under 0.3 ns through 750 ohm
xsinn an SIN INN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to xsinp

* reference switches, closed only once sin is open
xsrefp ap SREF RP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives c1 to the tap within the preamp settling
xsrefn an SREF RN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xsrefp

* c1, 150 ff; crossed so preamp 1 sees input minus threshold
xc1p p1n ap cap_cmim w=10u l=10u
xc1n p1p an cap_cmim w=10u l=10u

* s1, first to open so its charge is stored on c2
xs1p p1p S1B VCMI VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; wide for the c1 tracking time constant
xs1n p1n S1B VCMI VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matched to xs1p

xpre1 VDD VSS p1p p1n o1p o1n VBN VBP RST pz_preamp

* c2, 60 ff, small because it sets the autozero speed
xc2p p2p o1p cap_cmim w=6.32u l=6.32u
xc2n p2n o1n cap_cmim w=6.32u l=6.32u

* s2, its charge is stored on c3
xs2p p2p S2B VCMI VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; settles c2 within the autozero window at slow_cold
xs2n p2n S2B VCMI VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xs2p

xpre2 VDD VSS p2p p2n o2p o2n VBN VBP RST pz_preamp

* c3, 80 ff, about four times the latch input in reset
xc3p lp o2p cap_cmim w=7.3u l=7.3u
xc3n ln o2n cap_cmim w=7.3u l=7.3u

* s3, last to open and not stored
xs3p lp S3B VCML VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; settles c3 within the autozero window at slow_cold
xs3n ln S3B VCML VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matched to xs3p

xlatch VDD VSS lp ln LCLK D db pz_latch

.ends pz_slice
