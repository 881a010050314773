.subckt pz_phases VDD VSS PH1 PH2 S1B S2B S3B SIN SREF RST LCLK

* ph1 buffer
xp1b_n p1b PH1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three nands, the nor and the chain
xp1b_p p1b PH1 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; balanced edges

* release chain, two stages a step
xe1_n e1 p1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; skewed, only the fall after ph1 falls is timed
xe1_p e1 p1b VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak, resets the chain during ph1
xe2_p e2 e1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; skewed, only the rise after ph1 falls is timed
xe2_n e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, resets the chain during ph1
xe3_n e3 e2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; skewed fall
xe3_p e3 e2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak reset
xe4_p e4 e3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; skewed rise
xe4_n e4 e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak reset
xe5_n e5 e4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; skewed fall
xe5_p e5 e4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak reset
xe6_p e6 e5 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; dummy load for e5, so the last tap sees what the others see
xe6_n e6 e5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak reset

* s1b = not nand(p1b, vdd), opens with ph1 fall
xg1_pa g1 p1b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nand with one input tied high keeps the s1b path equal to the others
xg1_pb g1 VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tied off
xg1_na g1 VDD g1m VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; tied on
xg1_nb g1m p1b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series pair, twice the unit width
xs1b_n S1B g1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; closes s1 at ph1 rise, 0.6 pf of fifteen slices and the bus
xs1b_p S1B g1 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; opens s1 at ph1 fall

* s2b = not nand(p1b, e2), one step later
xg2_pa g2 p1b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; small nand, the output inverter is its only load
xg2_pb g2 e2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; as above
xg2_na g2 e2 g2m VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; late input on the output side
xg2_nb g2m p1b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair
xs2b_n S2B g2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.15 pf of fifteen slices and the bus
xs2b_p S2B g2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; balanced edges

* s3b = not nand(p1b, e4), one step later
xg3_pa g3 p1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small nand
xg3_pb g3 e4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xg3_na g3 e4 g3m VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; late input on the output side
xg3_nb g3m p1b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series pair
xs3b_n S3B g3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 0.2 pf of fifteen slices and the bus
xs3b_p S3B g3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; balanced edges

* sin = not nor(ph1, e5), one step after s3b
xh_pa ha PH1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; series pair drives the sin driver and the sref nand
xh_pb h e5 ha VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; late input on the output side
xh_na h PH1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; pulls h low at ph1 rise
xh_nb h e5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as the ph1 input
xsin_n SIN h VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; opens the input switches, 0.4 pf of fifteen slices and the bus
xsin_p SIN h VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; closes them at ph1 rise

* sref = and(ph2, not sin)
xp2b_n p2b PH2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; ph2 buffer
xp2b_p p2b PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; balanced edges
xp2_n p2 p2b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ph2 again, for the nand gates
xp2_p p2 p2b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; balanced edges
xsg_pa srefb p2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; nand of ph2 and h
xsg_pb srefb h VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as above
xsg_na srefb h sgm VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; h last, so sref follows sin within one gate
xsg_nb sgm p2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair
xsref_p SREF srefb VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; closes the reference switches, 0.25 pf
xsref_n SREF srefb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opens them at ph2 fall

* rst pulse from an rc copy of ph1
xrd_n rdrv PH1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; on resistance small beside the rppd
xrd_p rdrv PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; recharges the delay node during ph2
xrr rdrv rcn VSS rppd w=0.5u l=50u b=0 ; about 26 kohm, sets the pulse width with xrc
xrc rcn VSS cap_cmim w=2u l=2u ; 6 fF
xrdet_n rdly rcn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; strong nmos puts the threshold near vtn, tracks the corners
xrdet_p rdly rcn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pmos, limits the crowbar current
xrst_pa rsta rdly VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nor of p1b and rdly, series pair
xrst_pb rsti p1b rsta VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; starts the pulse, on the output side
xrst_na rsti p1b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; holds the pulse low outside ph1
xrst_nb rsti rdly VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; ends the pulse
xrpre_n rpre rsti VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; predriver of rst
xrpre_p rpre rsti VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; balanced edges
xrsto_n RST rpre VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; ends the reset, 0.6 pf of reset-finger and bleed-switch gates and the bus
xrsto_p RST rpre VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; starts it

* latch clock from an rc copy of sref, so the preamps settle for the same time at every corner
xls_n lsd srefb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sref again, for the delay and the nand
xls_p lsd srefb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; balanced edges
xlr lsd lcn VSS rppd w=0.5u l=14u b=0 ; about 7 kohm, sets the lclk delay with xlc
xlc lcn VSS cap_cmim w=3u l=3u ; 13.5 fF
xldet_n ldlyb lcn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak nmos, limits the crowbar current
xldet_p ldlyb lcn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; strong pmos puts the threshold near vdd - vtp
xldly_n ldly ldlyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; back to the positive sense
xldly_p ldly ldlyb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; balanced edges
xlg_pa lclkb lsd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand of sref and its delayed copy, so lclk falls with sref
xlg_pb lclkb ldly VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xlg_na lclkb ldly lgm VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; late input on the output side
xlg_nb lgm lsd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
xlclk_p LCLK lclkb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; starts the latch, 0.16 pf of fifteen latches and the bus
xlclk_n LCLK lclkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; resets it at ph2 fall

* estimated wire loads
cw_p1b p1b VSS 2f
cw_p2b p2b VSS 1f
cw_p2 p2 VSS 2f
cw_h h VSS 2f
cw_rcn rcn VSS 0.5f
cw_lcn lcn VSS 0.5f

.ends pz_phases
