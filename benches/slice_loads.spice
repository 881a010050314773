* tails and bleeds of fifteen slices, 32 and 12.8 bias units each
.subckt slice_loads vdd vss vbn vbp
xt1 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt2 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt3 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt4 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt5 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt6 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt7 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt8 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt9 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt10 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt11 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt12 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt13 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt14 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xt15 vdd vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xb1 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb2 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb3 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb4 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb5 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb6 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb7 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb8 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb9 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb10 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb11 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb12 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb13 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb14 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u
xb15 vss vbp vdd vdd sg13_lv_pmos w=25.6u l=0.5u ng=16 as=5.344p ad=4.864p ps=35.48u pd=31.68u

* bias wiring of fifteen drawn slices, fifteen times the extracted slice's (build/extracted/pz_slice.spice, Magic, C only)
cwvbn vbn vss 660f ; 15 x 44 fF
cwvbp vbp vss 497f ; 15 x 33.1 fF
.ends slice_loads
