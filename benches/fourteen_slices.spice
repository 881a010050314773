.subckt fourteen_slices VDD VSS VCMI VCML S1B S2B S3B SIN SREF RST LCLK

* gates of the other fourteen slices on each timing net, one device of their summed width
xs1 VCMI S1B VCMI VDD sg13_lv_pmos w=336u l=0.13u ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u ; s1 pairs
xs2 VCMI S2B VCMI VDD sg13_lv_pmos w=112u l=0.13u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u ; s2 pairs
xs3 VCML S3B VCML VDD sg13_lv_pmos w=168u l=0.13u ng=28 as=33.72p ad=31.92p ps=191.2u pd=178.6u ; s3 pairs
xsin vcm SIN vcm VSS sg13_lv_nmos w=224u l=0.13u ng=56 as=43.76p ad=42.56p ps=253.9u pd=245.3u ; sin pairs, channel at the input common mode
xsref vcm SREF vcm VSS sg13_lv_nmos w=112u l=0.13u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u ; sref pairs, channel at the tap common mode
xrst vout RST vout VSS sg13_lv_nmos w=224u l=0.25u ng=56 as=43.76p ad=42.56p ps=253.9u pd=245.3u ; reset fingers of both preamps, channel at the output level
xrsth vdd RST vdd VDD sg13_lv_pmos w=224u l=0.13u ng=56 as=43.76p ad=42.56p ps=253.9u pd=245.3u ; bleed switches of both preamps
xlclkn VSS LCLK VSS VSS sg13_lv_nmos w=84u l=0.13u ng=28 as=16.86p ad=15.96p ps=101.2u pd=94.64u ; latch tails
xlclkp VDD LCLK VDD VDD sg13_lv_pmos w=42u l=0.13u ng=14 as=8.88p ad=7.98p ps=53.92u pd=47.32u ; latch reset devices
vcm vcm VSS 0.25
vout vout VSS 0.5

* timing bus along fifteen slices
cws1b S1B VSS 60f
cws2b S2B VSS 60f
cws3b S3B VSS 60f
cwsin SIN VSS 60f
cwsref SREF VSS 60f
cwrst RST VSS 60f
cwlclk LCLK VSS 60f

* wiring of the other fourteen slices, fourteen times the drawn slice's extracted wiring on each net (build/extracted/pz_slice.spice, Magic, C only)
cxs1b S1B VSS 115f ; 14 x 8.2 fF
cxs2b S2B VSS 83f ; 14 x 5.9 fF
cxs3b S3B VSS 92f ; 14 x 6.6 fF
cxsin SIN VSS 111f ; 14 x 7.9 fF
cxsref SREF VSS 118f ; 14 x 8.4 fF
cxrst RST VSS 402f ; 14 x 28.7 fF
cxlclk LCLK VSS 217f ; 14 x 15.5 fF

.ends fourteen_slices
