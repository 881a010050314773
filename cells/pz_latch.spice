.subckt pz_latch VDD VSS INP INN LCLK D DB

* tail and input pair
xtail tail LCLK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wide, short: discharges the pair drains and the outputs fast at ss, 1.08 V
xinp xp INP tail VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wl 3 um2 gives 3.2 mV pair sigma at 3.9 mV um
xinn xn INN tail VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matched to xinp

* cross-coupled inverters
xlatn_on on op xp VSS sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; regeneration gm against the drawn wiring; area keeps its offset under the pair's
xlatn_op op on xn VSS sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matched to xlatn_on
xlatp_on on op VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; short, so the pmos pair joins the regeneration at 1.08 V
xlatp_op op on VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to xlatp_on

* reset switches
xrst_on on LCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 10 fF to vdd well inside 0.3 ns at ss
xrst_op op LCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xrst_on
xrst_xp xp LCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the pair drains so no decision carries over
xrst_xn xn LCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xrst_xp

* buffers, so the sr state never loads op and on
xbuf1p_on onb on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong pmos, trips early as on falls
xbuf1n_on onb on VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak nmos, high threshold
xbuf1p_op opb op VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xbuf1p_on
xbuf1n_op opb op VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to xbuf1n_on
xbuf2p_on setb onb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives the nand input
xbuf2n_on setb onb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; fast fall sets the sr
xbuf2p_op resetb opb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; matched to xbuf2p_on
xbuf2n_op resetb opb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; matched to xbuf2n_on

* sr hold stage, D = nand(setb, DB), DB = nand(resetb, D)
xsrp_d1 D setb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; raises D into the flip-flop and the DB gate
xsrp_d2 D DB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feedback, only holds
xsrn_d1 D DB srd VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; series pair, wide for the falling edge
xsrn_d2 srd setb VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; series pair, wide for the falling edge
xsrp_db1 DB resetb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; mirror of the D gate
xsrp_db2 DB D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feedback, only holds
xsrn_db1 DB D srdb VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; series pair, wide for the falling edge
xsrn_db2 srdb resetb VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; series pair, wide for the falling edge

.ends pz_latch
