pinzel review: switch on-resistance over each node's range

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcmi vcml pz_bias

* one sweep variable moves every switch over its node's range; the input reaches 0.1 to 0.4 v at 1.5 x full scale
vx x 0 0
bsin nsin 0 v = 0.1 + 0.3 * v(x)
bsref nsref 0 v = 0.15 + 0.2 * v(x)
bs1 ns1 0 v = v(vcmi) - 0.05 + 0.1 * v(x)
bs2 ns2 0 v = v(vcmi) - 0.05 + 0.1 * v(x)
bs3 ns3 0 v = v(vcml) - 0.05 + 0.1 * v(x)

* 1 mv across each closed switch, centred on the node
vdsin dsin nsin 0.5m
vssin nsin ssin 0.5m
vdsref dsref nsref 0.5m
vssref nsref ssref 0.5m
vds1 ds1 ns1 0.5m
vss1 ns1 ss1 0.5m
vds2 ds2 ns2 0.5m
vss2 ns2 ss2 0.5m
vds3 ds3 ns3 0.5m
vss3 ns3 ss3 0.5m

* device lines as in pz_slice, gates at the closed level; keep them equal to the slice's
xsin dsin vdd ssin 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsref dsref vdd ssref 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1 ds1 0 ss1 vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xs2 ds2 0 ss2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 ds3 0 ss3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.control
set num_threads=1
save vcmi vcml i(vdsin) i(vdsref) i(vds1) i(vds2) i(vds3)
save @n.xsin.nsg13_lv_nmos[vgt] @n.xsref.nsg13_lv_nmos[vgt]
save @n.xs1.nsg13_lv_pmos[vgt] @n.xs2.nsg13_lv_pmos[vgt] @n.xs3.nsg13_lv_pmos[vgt]
dc vx 0 1 0.025

* levels held by the bias during the sweep
let vcmi_level = mean(v(vcmi))
let vcml_level = mean(v(vcml))
echo "vcmi_v = $&vcmi_level"
echo "vcml_v = $&vcml_level"

let sin_r = 1m / abs(i(vdsin))
let sref_r = 1m / abs(i(vdsref))
let s1_r = 1m / abs(i(vds1))
let s2_r = 1m / abs(i(vds2))
let s3_r = 1m / abs(i(vds3))

* overdrive vgs - vth of psp at the node's source bias, pmos as a magnitude
let sin_od = @n.xsin.nsg13_lv_nmos[vgt]
let sref_od = @n.xsref.nsg13_lv_nmos[vgt]
let s1_od = @n.xs1.nsg13_lv_pmos[vgt]
let s2_od = @n.xs2.nsg13_lv_pmos[vgt]
let s3_od = @n.xs3.nsg13_lv_pmos[vgt]

let sin_rmax = vecmax(sin_r)
let sref_rmax = vecmax(sref_r)
let s1_rmax = vecmax(s1_r)
let s2_rmax = vecmax(s2_r)
let s3_rmax = vecmax(s3_r)

* input tracking goes through one slice's share of the 50 ohm source, sin and s1 in series into c1
let input_tau = (750 + sin_rmax + s1_rmax) * 150f * 1e9
let sin_tau = sin_rmax * 150f * 1e9
let sref_tau = sref_rmax * 150f * 1e9
let s1_tau = s1_rmax * 150f * 1e9
let s2_tau = s2_rmax * 60f * 1e9
let s3_tau = s3_rmax * 100f * 1e9

let sin_odmin = vecmin(sin_od)
let sref_odmin = vecmin(sref_od)
let s1_odmin = vecmin(s1_od)
let s2_odmin = vecmin(s2_od)
let s3_odmin = vecmin(s3_od)

echo "sin_resistance_max_ohm = $&sin_rmax"
echo "sref_resistance_max_ohm = $&sref_rmax"
echo "s1_resistance_max_ohm = $&s1_rmax"
echo "s2_resistance_max_ohm = $&s2_rmax"
echo "s3_resistance_max_ohm = $&s3_rmax"
echo "input_tau_ns = $&input_tau"
echo "sin_tau_ns = $&sin_tau"
echo "sref_tau_ns = $&sref_tau"
echo "s1_tau_ns = $&s1_tau"
echo "s2_tau_ns = $&s2_tau"
echo "s3_tau_ns = $&s3_tau"
echo "sin_overdrive_min_v = $&sin_odmin"
echo "sref_overdrive_min_v = $&sref_odmin"
echo "s1_overdrive_min_v = $&s1_odmin"
echo "s2_overdrive_min_v = $&s2_odmin"
echo "s3_overdrive_min_v = $&s3_odmin"
.endc

.end
