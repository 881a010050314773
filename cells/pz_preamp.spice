.subckt pz_preamp VDD VSS INP INN OUTP OUTN VBN VBP RST

* input pair
xm1 OUTN INP tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; gm/id about 14 at 80 ua, small miller load on c1 and c2
xm2 OUTP INN tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matched to xm1

* diode loads
xml1 VDD VDD OUTN VSS sg13_lv_nmos w=0.8u l=0.25u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; gate on vdd, l 0.25 so the gain is a geometry ratio
xml2 VDD VDD OUTP VSS sg13_lv_nmos w=0.8u l=0.25u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matched to xml1

* bleeds, switched off while rst is high so the loads carry the whole branch
xmb1 bln VBP VDD VDD sg13_lv_pmos w=12.8u l=0.5u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u ; 6.4 bias units, 64 of the 80 ua branch, so the diode's overdrive halves
xmb2 blp VBP VDD VDD sg13_lv_pmos w=12.8u l=0.5u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u ; matched to xmb1
xmh1 bln RST OUTN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drain-side switch keeps the bleed's gate and source as in the bias replica
xmh2 blp RST OUTP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmh1

* reset fingers, extra diode loads while rst is high
xmr1 VDD RST OUTN VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; with the bleeds off the loads carry four times their current in five times the width
xmr2 VDD RST OUTP VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xmr1

* tail
xmt tail VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; sixteen bias units, 160 ua

.ends pz_preamp
