.subckt pz_bias_loop VDD VSS VBN VBP VCMI VCML NB NG

* core
XMN1 NB NB VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 0.5 ua per square, weak inversion so the current stays near vt ln4 / r
XMC1 NC NC NB VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ stacked diode, sets nc one vgs above nb
XMN2A ND NG NR VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ k = 4, first of four copies of xmn1
XMN2B ND NG NR VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ k = 4
XMN2C ND NG NR VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ k = 4
XMN2D ND NG NR VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ k = 4
XMC2 NP NC ND VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copy of xmc1, holds nd at nb so both sides see the same vds
XR1 NR VSS VSS rppd w=1u l=17.4u b=0 $ 4.6 kohm, sets about 10 ua at typical
XMP3 NC NP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long channel for a low-lambda mirror
XMP4 NP NP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copy of xmp3

* start-up
XMPK NX VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, about 0.3 ua
XMNS NX NB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ sinks several ua once nb is up, so nx falls near vss
XMNK NP NX VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small kick, pulls np low while nx is high

* vbn output
XMP5A VBN NP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copy of xmp3, 10 ua
XMP5B VBN NP VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ copy of xmp3, 10 ua
XMC5 VBN NC NS VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ twice xmc1 at twice its current, keeps ns at nb
XMN5A NS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slice unit at the vds of a tail
XMN5B NS VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slice unit

* vbp output
XMN6A NQ NB VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copy of xmn1, 10 ua
XMN6B NQ NB VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copy of xmn1, 10 ua
XMC6 VBP NC NQ VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ twice xmc1, keeps nq at nb
XMP6A VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slice bleed unit
XMP6B VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ slice bleed unit

* vcmi replica, two copies of one 30 ua branch so the 16 pf charges within 0.5 us of start-up
XMP7A VCMI VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit, 10 ua
XMP7B VCMI VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit
XMP7C VCMI VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit
XMP7D VCMI VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit, second copy
XMP7E VCMI VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit, second copy
XMP7F VCMI VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit, second copy
XMN7A VCMI VCMI NT VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ quarter of the preamp input device at a quarter of its 60 ua
XMN7B VCMI VCMI NT VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ quarter input device
XMN7C VCMI VCMI NT VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second copy
XMN7D VCMI VCMI NT VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second copy
XR7A NT VSS VSS rppd w=1u l=32u b=0 $ about 0.27 v at 30 ua, so a tail keeps 0.2 v of vds at slow_cold
XR7B NT VSS VSS rppd w=1u l=32u b=0 $ second copy

* vcml replica, three copies of one 20 ua branch for the same reason
XMP8A VCML VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit, 10 ua
XMP8B VCML VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed unit
XMP8C VCML VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second copy
XMP8D VCML VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second copy
XMP8E VCML VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ third copy
XMP8F VCML VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ third copy
XMN8A VCML VCML NL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ latch input style device at 10 ua per um
XMN8B VCML VCML NL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second copy
XMN8C VCML VCML NL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ third copy
XR8A NL VSS VSS rppd w=1u l=44u b=0 $ lifts vcml to about 0.8 v
XR8B NL VSS VSS rppd w=1u l=44u b=0 $ second copy
XR8C NL VSS VSS rppd w=1u l=44u b=0 $ third copy

* decoupling
XC1 VBN VSS cap_cmim w=36u l=36u $ 2 pf
XC2 VBP VSS cap_cmim w=36u l=36u $ 2 pf
XC3 VCMI VSS cap_cmim w=104u l=104u $ 16 pf, keeps the kick of 30 switches under 2 mv
XC4 VCML VSS cap_cmim w=104u l=104u $ 16 pf, as xc3

* wire along fifteen slices
XW1 VBN VSS cap_cmim w=14u l=14u $ 0.3 pf
XW2 VBP VSS cap_cmim w=14u l=14u $ 0.3 pf
XW3 VCMI VSS cap_cmim w=14u l=14u $ 0.3 pf
XW4 VCML VSS cap_cmim w=14u l=14u $ 0.3 pf
.ends pz_bias_loop

.subckt pz_bias VDD VSS VBN VBP VCMI VCML
X1 VDD VSS VBN VBP VCMI VCML NB NB pz_bias_loop
.ends pz_bias
