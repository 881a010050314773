.subckt pz_adc VDD VSS INP INN REFP REFN PH1 PH2 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15

xbias VDD VSS VBN VBP VCMI VCML pz_bias

xladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS pz_ladder

xphases VDD VSS PH1 PH2 S1B S2B S3B SIN SREF RST LCLK pz_phases

xkick VDD VSS SREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 pz_kick

* comparator j takes TAP(j) and TAP(16 - j), threshold (j - 8) x 25 mV
xslice1 VDD VSS INP INN TAP1 TAP15 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D1 pz_slice
xslice2 VDD VSS INP INN TAP2 TAP14 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D2 pz_slice
xslice3 VDD VSS INP INN TAP3 TAP13 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D3 pz_slice
xslice4 VDD VSS INP INN TAP4 TAP12 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D4 pz_slice
xslice5 VDD VSS INP INN TAP5 TAP11 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D5 pz_slice
xslice6 VDD VSS INP INN TAP6 TAP10 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D6 pz_slice
xslice7 VDD VSS INP INN TAP7 TAP9 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D7 pz_slice
xslice8 VDD VSS INP INN TAP8 TAP8 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D8 pz_slice
xslice9 VDD VSS INP INN TAP9 TAP7 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D9 pz_slice
xslice10 VDD VSS INP INN TAP10 TAP6 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D10 pz_slice
xslice11 VDD VSS INP INN TAP11 TAP5 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D11 pz_slice
xslice12 VDD VSS INP INN TAP12 TAP4 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D12 pz_slice
xslice13 VDD VSS INP INN TAP13 TAP3 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D13 pz_slice
xslice14 VDD VSS INP INN TAP14 TAP2 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D14 pz_slice
xslice15 VDD VSS INP INN TAP15 TAP1 VBN VBP VCMI VCML S1B S2B S3B SIN SREF RST LCLK D15 pz_slice

* input and timing wiring along fifteen slices
cwinp INP VSS 20f
cwinn INN VSS 20f
cws1b S1B VSS 60f
cws2b S2B VSS 60f
cws3b S3B VSS 60f
cwsin SIN VSS 60f
cwsref SREF VSS 60f
cwrst RST VSS 60f
cwlclk LCLK VSS 60f

.ends pz_adc
