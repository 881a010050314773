* pz_phases: local phase buffers of one comparator slice

.subckt pz_phases VDD VSS PH1 PH2 S1B S2B S3B SIN SREF RST RSTB LCLK

* switch release, each step waits for the switch before it
xs1_n S1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes s1 at ph1 rise, 11 fF plus the rst gate
xs1_p S1B PH1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; opens s1 first, about 30 ps after ph1 falls
xt2_n t2 S1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, its fall is half the step
xt2_p t2 S1B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small
xs2_pa s2a PH1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; series pair raises 11 fF, the other half of the step
xs2_pb S2B t2 s2a VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; late input on the output side, s2a is already high
xs2_na S2B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes s2 at ph1 rise
xs2_nb S2B t2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the ph1 input
xt3_n t3 S2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as t2
xt3_p t3 S2B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as t2
xs3_pa s3a PH1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; as s2
xs3_pb S3B t3 s3a VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; as s2
xs3_na S3B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as s2
xs3_nb S3B t3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as s2
xsin_n SIN S3B sinn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two in series, a slow fall gives the last step
xsin_n2 sinn S3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two in series
xsin_p SIN S3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; closes the input switches early in ph1

* reference switches, gated by sin
xp2b_n p2b PH2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; drives the sref and lclk gates, about 6 fF
xp2b_p p2b PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced edges
xsref_pa srefa p2b VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; series pair raises 11 fF
xsref_pb SREF SIN srefa VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; series pair
xsref_na SREF p2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the reference switches at ph2 fall
xsref_nb SREF SIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sref low while sin is high

* rst pulse from an rc copy of S1B
xrr S1B rcn VSS rppd w=0.5u l=50u b=0 ; about 26 kohm, sets the pulse width with xrc
xrc rcn VSS cap_cmim w=2u l=2u ; 6 fF
xrdet_n rdly rcn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; strong nmos puts the threshold near vtn, tracks the corners
xrdet_p rdly rcn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pmos, limits the crowbar current
xrst_pa rsta rdly VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair raises 7 fF
xrst_pb RST S1B rsta VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the pulse, on the output side
xrst_na RST S1B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; holds rst low outside ph1
xrst_nb RST rdly VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; ends the pulse
xrstb_n RSTB RST VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 6 fF of pmos gates
xrstb_p RSTB RST VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; balanced edges

* latch clock from an rc copy of PH2
xlr PH2 lcn VSS rppd w=0.5u l=50u b=0 ; about 26 kohm, sets the lclk delay with xlc
xlc lcn VSS cap_cmim w=3u l=3u ; 13.5 fF
xldet_n ldlyb lcn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak nmos, limits the crowbar current
xldet_p ldlyb lcn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; strong pmos puts the threshold near vdd - vtp
xlclk_pa lclka p2b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; series pair raises the latch clock, about 8 fF
xlclk_pb LCLK ldlyb lclka VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; late input on the output side
xlclk_na LCLK p2b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; resets the latch at ph2 fall
xlclk_nb LCLK ldlyb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the p2b input

* estimated wire loads
cw_t2 t2 VSS 0.5f
cw_t3 t3 VSS 0.5f
cw_p2b p2b VSS 1f
cw_rcn rcn VSS 0.5f
cw_lcn lcn VSS 0.5f

.ends pz_phases
