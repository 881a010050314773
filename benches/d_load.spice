* the devices on the d pin of the kit's sg13g2_dfrbp_1, sized as in its netlist; its liberty gives the pin
* 1.55 ff at typical, below the smallest kit gate input (sg13g2_inv_1, 2.87 ff)
.subckt d_load D VDD VSS
xn db D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xp db D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
.ends d_load
