.subckt pz_preamp VDD VSS INP INN OUTP OUTN VBN VBP RST

* input pair
xm1 OUTN INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; gm/id about 15 at 60 ua, small miller load on c1 and c2
xm2 OUTP INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to xm1

* diode loads
xml1 VDD VDD OUTN VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate on vdd, l 0.25 so the gain is a geometry ratio
xml2 VDD VDD OUTP VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xml1

* bleeds, each fed in through a load-type finger
xmb1 bln VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four bias units, 40 of the 60 ua branch
xmb2 blp VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matched to xmb1
xmf1 bln VDD OUTN VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shares the diode's gate and source, so the bleed stops where the diode stops and clamps the high side
xmf2 blp VDD OUTP VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmf1

* reset fingers, extra diode loads while rst is high
xmr1 VDD RST OUTN VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; five times the load width, both outputs fall to the common mode in c/gm
xmr2 VDD RST OUTP VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmr1

* tail
xmt tail VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; twelve bias units, 120 ua

* estimated wiring
cwt tail VSS 2f
cwp OUTP VSS 2f
cwn OUTN VSS 2f
cwbp blp VSS 1f
cwbn bln VSS 1f

.ends pz_preamp
