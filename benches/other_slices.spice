.subckt other_slices VDD VSS VCMI VCML S1B S2B S3B SIN SREF RST LCLK count=14

* gates of the other slices on each timing net, one device of their summed width; the junctions are the
* fourteen-slice device's, shared out per slice
xs1 VCMI S1B VCMI VDD sg13_lv_pmos w={count*24u} l=0.13u ng={count*6} as={count*65.04p/14} ad={count*63.84p/14} ps={count*376.5u/14} pd={count*367.9u/14} ; s1 pairs
xs2 VCMI S2B VCMI VDD sg13_lv_pmos w={count*8u} l=0.13u ng={count*2} as={count*22.48p/14} ad={count*21.28p/14} ps={count*131.2u/14} pd={count*122.6u/14} ; s2 pairs
xs3 VCML S3B VCML VDD sg13_lv_pmos w={count*12u} l=0.13u ng={count*2} as={count*33.72p/14} ad={count*31.92p/14} ps={count*191.2u/14} pd={count*178.6u/14} ; s3 pairs
xsin vcm SIN vcm VSS sg13_lv_nmos w={count*16u} l=0.13u ng={count*4} as={count*43.76p/14} ad={count*42.56p/14} ps={count*253.9u/14} pd={count*245.3u/14} ; sin pairs, channel at the input common mode
xsref vcm SREF vcm VSS sg13_lv_nmos w={count*8u} l=0.13u ng={count*2} as={count*22.48p/14} ad={count*21.28p/14} ps={count*131.2u/14} pd={count*122.6u/14} ; sref pairs, channel at the tap common mode
xrst vout RST vout VSS sg13_lv_nmos w={count*16u} l=0.25u ng={count*4} as={count*43.76p/14} ad={count*42.56p/14} ps={count*253.9u/14} pd={count*245.3u/14} ; reset fingers of both preamps, channel at the output level
xrsth vdd RST vdd VDD sg13_lv_pmos w={count*16u} l=0.13u ng={count*4} as={count*43.76p/14} ad={count*42.56p/14} ps={count*253.9u/14} pd={count*245.3u/14} ; bleed switches of both preamps
xlclkn VSS LCLK VSS VSS sg13_lv_nmos w={count*6u} l=0.13u ng={count*2} as={count*16.86p/14} ad={count*15.96p/14} ps={count*101.2u/14} pd={count*94.64u/14} ; latch tails
xlclkp VDD LCLK VDD VDD sg13_lv_pmos w={count*3u} l=0.13u ng={count} as={count*8.88p/14} ad={count*7.98p/14} ps={count*53.92u/14} pd={count*47.32u/14} ; latch reset devices
vcm vcm VSS 0.25
vout vout VSS 0.5

* timing bus along fifteen slices, whatever the count
cws1b S1B VSS 60f
cws2b S2B VSS 60f
cws3b S3B VSS 60f
cwsin SIN VSS 60f
cwsref SREF VSS 60f
cwrst RST VSS 60f
cwlclk LCLK VSS 60f

* the drawn slice's extracted wiring on each net (build/extracted/pz_slice.spice, Magic, C only), times the
* count; the totals are those rounded for fourteen slices
cxs1b S1B VSS {count*115f/14} ; 8.2 fF a slice
cxs2b S2B VSS {count*83f/14} ; 5.9 fF
cxs3b S3B VSS {count*92f/14} ; 6.6 fF
cxsin SIN VSS {count*111f/14} ; 7.9 fF
cxsref SREF VSS {count*118f/14} ; 8.4 fF
cxrst RST VSS {count*402f/14} ; 28.7 fF
cxlclk LCLK VSS {count*217f/14} ; 15.5 fF

.ends other_slices
