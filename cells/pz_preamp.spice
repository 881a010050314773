.subckt pz_preamp VDD VSS INP INN OUTP OUTN VBN VBP RST RSTB

* input pair, gm/id about 15 at 60 ua; 8 um keeps the miller load on c1 and c2 small
xm1 OUTN INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm2 OUTP INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* diode loads, gate on vdd; l 0.25 so gain is a geometry ratio and gds stays small
xml1 VDD VDD OUTN VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2 VDD VDD OUTP VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bleeds, four bias units each (40 ua of the 60 ua branch) to lift the output level
xmb1 OUTN VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmb2 OUTP VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* tail, twelve bias units (120 ua)
xmt tail VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* output short at the start of autozero, clears the last decision
xmrn OUTP RST OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp OUTP RSTB OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wiring
cwt tail VSS 2f
cwp OUTP VSS 2f
cwn OUTN VSS 2f

.ends pz_preamp
