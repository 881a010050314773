.subckt pz_phases VDD VSS PH1 PH2 S1B S2B S3B SIN SREF RST LCLK

* ph1 buffer
xp1b_n p1b PH1 VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; drives three nands, the nor and the chain, about 55 um of gate
xp1b_p p1b PH1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; balanced edges

* release chain, two stages a step
xe1_n e1 p1b VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; skewed, only the fall after ph1 falls is timed
xe1_p e1 p1b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak, resets the chain during ph1
xe2_p e2 e1 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; skewed, only the rise after ph1 falls is timed
xe2_n e2 e1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; weak, resets the chain during ph1
xe3_n e3 e2 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; skewed fall
xe3_p e3 e2 VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; weak reset
xe4_p e4 e3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; skewed rise, drives the s3b nand and e5
xe4_n e4 e3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; weak reset
xe5_n e5 e4 VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u ; skewed fall into the wide nor pmos
xe5_p e5 e4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; weak reset; e5 carries the wide nor pmos, so this reset is the slowest and must settle before ph1 falls at slow_hot
xe6_p e6 e5 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; dummy load for e5, so the last tap sees what the others see
xe6_n e6 e5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak reset

* s1b = not nand(p1b, vdd), opens with ph1 fall
xg1_pa g1 p1b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; nand with one input tied high keeps the s1b path equal to the others
xg1_pb g1 VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; tied off
xg1_na g1 VDD g1m VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; tied on
xg1_nb g1m p1b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; series pair
xs1b_n S1B g1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; closes s1 at ph1 rise, 1 pf of fifteen slices, their wiring and the bus
xs1b_p S1B g1 VDD VDD sg13_lv_pmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u ; opens s1 at ph1 fall

* s2b = not nand(p1b, e2), one step later
xg2_pa g2 p1b VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u ; the output inverter is its only load
xg2_pb g2 e2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; untimed, e2 falls only while the chain resets
xg2_na g2 e2 g2m VSS sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; late input on the output side
xg2_nb g2m p1b VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; series pair
xs2b_n S2B g2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; 0.63 pf of fifteen slices, their wiring and the bus
xs2b_p S2B g2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; balanced edges

* s3b = not nand(p1b, e4), one step later
xg3_pa g3 p1b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; the output inverter is its only load
xg3_pb g3 e4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; untimed, as xg2_pb
xg3_na g3 e4 g3m VSS sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; late input on the output side
xg3_nb g3m p1b VSS VSS sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; series pair
xs3b_n S3B g3 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u ; 1 pf of fifteen slices, their wiring and the bus
xs3b_p S3B g3 VDD VDD sg13_lv_pmos w=52u l=0.13u ng=13 as=10.48p ad=10.48p ps=61.24u pd=61.24u ; balanced edges

* sin = not nor(ph1, e5), one step after s3b
xh_pa ha PH1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; series pair drives the sin driver and the sref nand; narrower than xh_pb to spare the ph1 input
xh_pb h e5 ha VDD sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; late input on the output side
xh_na h PH1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; pulls h low at ph1 rise against xh_pa until ph1 is nearly high, so the sin rise moves steeply with this width
xh_nb h e5 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; as the ph1 input
xsin_n SIN h VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; opens the input switches, 1 pf of fifteen slices, their wiring and the bus
xsin_p SIN h VDD VDD sg13_lv_pmos w=44u l=0.13u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u ; closes them at ph1 rise

* sref = and(ph2, not sin)
xp2b_n p2b PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ph2 buffer
xp2b_p p2b PH2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; balanced edges
xp2_n p2 p2b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; ph2 again, for the nand gates
xp2_p p2 p2b VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; balanced edges
xsg_pa srefb p2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; nand of ph2 and h
xsg_pb srefb h VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; as above
xsg_na srefb h sgm VSS sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; h last, so sref follows sin within one gate
xsg_nb sgm p2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; series pair
xsref_p SREF srefb VDD VDD sg13_lv_pmos w=92u l=0.13u ng=23 as=18.08p ad=18.08p ps=105.04u pd=105.04u ; closes the reference switches, 0.95 pf
xsref_n SREF srefb VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u ; opens them at ph2 fall

* rst pulse from an rc copy of ph1
xrd_n rdrv PH1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; on resistance small beside the rppd
xrd_p rdrv PH1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; recharges the delay node during ph2
xrr rdrv rcn VSS rppd w=0.5u l=48u b=0 ; about 25 kohm, sets the pulse width with xrc and the detector gate
xrc rcn VSS cap_cmim w=2u l=2u ; 6 fF
xrdet_n rdly rcn VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; strong nmos puts the threshold near vtn, tracks the corners
xrdet_p rdly rcn VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; weak pmos, limits the crowbar current
xrst_pa rsta rdly VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; nor of p1b and rdly, series pair
xrst_pb rsti p1b rsta VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; starts the pulse, on the output side
xrst_na rsti p1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only holds rsti low outside ph1, untimed
xrst_nb rsti rdly VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; ends the pulse
xrpre_n rpre rsti VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; predriver of rst
xrpre_p rpre rsti VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; balanced edges
xrsto_n RST rpre VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; ends the reset, 1.5 pf of reset-finger and bleed-switch gates, their wiring and the bus
xrsto_p RST rpre VDD VDD sg13_lv_pmos w=60u l=0.13u ng=15 as=12p ad=12p ps=70u pd=70u ; starts it

* latch clock from an rc copy of sref, so the preamps settle for the same time at every corner
xls_n lsd srefb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; sref again, for the delay and the nand; its fall starts the lclk fall
xls_p lsd srefb VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; its on resistance adds to the rppd, so this width sets how the lclk delay spreads over the corners
xlr lsd lcn VSS rppd w=0.5u l=14u b=0 ; about 7 kohm, sets the lclk delay with xlc
xlc lcn VSS cap_cmim w=3u l=3u ; 13.5 fF
xldet_n ldlyb lcn VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak nmos, limits the crowbar current
xldet_p ldlyb lcn VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; strong pmos puts the threshold near vdd - vtp
xldly_n ldly ldlyb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; back to the positive sense, a light load for the weak xldet_n
xldly_p ldly ldlyb VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u ; balanced edges
xlg_pa lclkb lsd VDD VDD sg13_lv_pmos w=5.8u l=0.13u ng=1 as=1.972p ad=1.972p ps=12.28u pd=12.28u ; nand of sref and its delayed copy, so lclk falls with sref
xlg_pb lclkb ldly VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; untimed, ldly falls after lsd
xlg_na lclkb ldly lgm VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; late input on the output side
xlg_nb lgm lsd VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; series pair
xlclk_p LCLK lclkb VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; starts the latch, 1.1 pf of fifteen latches, their wiring and the bus
xlclk_n LCLK lclkb VSS VSS sg13_lv_nmos w=44u l=0.13u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u ; resets it at ph2 fall

* estimated wire loads
cw_p1b p1b VSS 2f
cw_p2b p2b VSS 1f
cw_p2 p2 VSS 2f
cw_h h VSS 2f
cw_rcn rcn VSS 0.5f
cw_lcn lcn VSS 0.5f

.ends pz_phases
