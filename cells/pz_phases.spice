.subckt pz_phases VDD VSS PH1 PH2 S1B S2B S3B SIN SREF RST RSTB LCLK

* ph1 buffer and release chain, two stages per step
xp1b_n p1b PH1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; five nand inputs and the chain, about 7 fF
xp1b_p p1b PH1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; balanced edges
xe1_n e1 p1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; skewed, only the fall after ph1 falls is timed
xe1_p e1 p1b VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak, resets the chain during ph1
xe2_p e2 e1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; skewed, only the rise after ph1 falls is timed
xe2_n e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, resets the chain during ph1
xe3_n e3 e2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; skewed, only the fall after ph1 falls is timed
xe3_p e3 e2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak, resets the chain during ph1
xe4_p e4 e3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; skewed, only the rise after ph1 falls is timed
xe4_n e4 e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, resets the chain during ph1
xe5_n e5 e4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; skewed, only the fall after ph1 falls is timed
xe5_p e5 e4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak, resets the chain during ph1
xe6_p e6 e5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; dummy load for e5, so the last tap sees what the others see
xe6_n e6 e5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, resets the chain during ph1

* s1b, s2b, s3b = inverted nand(p1b, tap)
xg1_pa g1 p1b VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; small nand, only the output inverter as load
xg1_pb g1 VDD VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; input tied high, keeps the s1b path equal to the others
xg1_na g1 VDD g1m VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; input tied high
xg1_nb g1m p1b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair, twice the unit width
xs1b_n S1B g1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes the switch at ph1 rise, about 11 fF
xs1b_p S1B g1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; opens the switch one step after the one before
xg2_pa g2 p1b VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; small nand, only the output inverter as load
xg2_pb g2 e2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; as above
xg2_na g2 e2 g2m VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; late input on the output side
xg2_nb g2m p1b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair, twice the unit width
xs2b_n S2B g2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes the switch at ph1 rise, about 11 fF
xs2b_p S2B g2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; opens the switch one step after the one before
xg3_pa g3 p1b VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; small nand, only the output inverter as load
xg3_pb g3 e4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; as above
xg3_na g3 e4 g3m VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; late input on the output side
xg3_nb g3m p1b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; series pair, twice the unit width
xs3b_n S3B g3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; closes the switch at ph1 rise, about 11 fF
xs3b_p S3B g3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; opens the switch one step after the one before

* sin = inverted nor(PH1, e5), one step after s3b
xh_pa ha PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, the nor rise and one chain stage make the step
xh_pb h e5 ha VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; late input on the output side
xh_na h PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls h low at ph1 rise
xh_nb h e5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as the ph1 input
xsin_n SIN h VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens the input switches
xsin_p SIN h VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; closes them at ph1 rise

* reference switches, gated by sin
xp2b_n p2b PH2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; drives the sref and lclk gates, about 6 fF
xp2b_p p2b PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; balanced edges
xsref_pa srefa p2b VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; series pair raises 11 fF
xsref_pb SREF SIN srefa VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; series pair
xsref_na SREF p2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the reference switches at ph2 fall
xsref_nb SREF SIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds sref low while sin is high

* rst pulse from an rc copy of ph1
xrd_n rdrv PH1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; on resistance small beside the rppd
xrd_p rdrv PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; recharges the delay node during ph2
xrr rdrv rcn VSS rppd w=0.5u l=50u b=0 ; about 26 kohm, sets the pulse width with xrc
xrc rcn VSS cap_cmim w=2u l=2u ; 6 fF
xrdet_n rdly rcn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; strong nmos puts the threshold near vtn, tracks the corners
xrdet_p rdly rcn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pmos, limits the crowbar current
xrst_pa rsta rdly VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair raises 7 fF
xrst_pb RST p1b rsta VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the pulse, on the output side
xrst_na RST p1b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; holds rst low outside ph1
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
cw_p1b p1b VSS 1f
cw_p2b p2b VSS 1f
cw_rcn rcn VSS 0.5f
cw_lcn lcn VSS 0.5f

.ends pz_phases
