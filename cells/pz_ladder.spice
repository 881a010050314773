.subckt pz_ladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS

* sixteen equal segments of 50 ohm, so the taps recover from the reference switches' kick before lclk
xr1 TAP1 REFN VSS rppd w=10u l=1.66u b=0
xr2 TAP2 TAP1 VSS rppd w=10u l=1.66u b=0
xr3 TAP3 TAP2 VSS rppd w=10u l=1.66u b=0
xr4 TAP4 TAP3 VSS rppd w=10u l=1.66u b=0
xr5 TAP5 TAP4 VSS rppd w=10u l=1.66u b=0
xr6 TAP6 TAP5 VSS rppd w=10u l=1.66u b=0
xr7 TAP7 TAP6 VSS rppd w=10u l=1.66u b=0
xr8 TAP8 TAP7 VSS rppd w=10u l=1.66u b=0
xr9 TAP9 TAP8 VSS rppd w=10u l=1.66u b=0
xr10 TAP10 TAP9 VSS rppd w=10u l=1.66u b=0
xr11 TAP11 TAP10 VSS rppd w=10u l=1.66u b=0
xr12 TAP12 TAP11 VSS rppd w=10u l=1.66u b=0
xr13 TAP13 TAP12 VSS rppd w=10u l=1.66u b=0
xr14 TAP14 TAP13 VSS rppd w=10u l=1.66u b=0
xr15 TAP15 TAP14 VSS rppd w=10u l=1.66u b=0
xr16 REFP TAP15 VSS rppd w=10u l=1.66u b=0

* tap wiring to two slices each
cw1 TAP1 VSS 5f
cw2 TAP2 VSS 5f
cw3 TAP3 VSS 5f
cw4 TAP4 VSS 5f
cw5 TAP5 VSS 5f
cw6 TAP6 VSS 5f
cw7 TAP7 VSS 5f
cw8 TAP8 VSS 5f
cw9 TAP9 VSS 5f
cw10 TAP10 VSS 5f
cw11 TAP11 VSS 5f
cw12 TAP12 VSS 5f
cw13 TAP13 VSS 5f
cw14 TAP14 VSS 5f
cw15 TAP15 VSS 5f

.ends pz_ladder
