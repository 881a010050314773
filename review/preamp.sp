pinzel review: preamp headroom and gain

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcmi vcml pz_bias

* inputs at the autozero level, differential ac drive
vip inp vcmi dc 0 ac 0.5
vin inn vcmi dc 0 ac 0.5 180
vrst rst 0 0

xpre1 vdd 0 inp inn o1p o1n vbn vbp rst pz_preamp

* load as in pz_slice, whose lines these copy: c2, s2 closed, preamp 2, c3, s3 closed, latch in reset
cwo1p o1p 0 4f
cwo1n o1n 0 4f
xc2p p2p o1p cap_cmim w=6.32u l=6.32u
xc2n p2n o1n cap_cmim w=6.32u l=6.32u
xs2p p2p 0 vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2n p2n 0 vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwp2p p2p 0 1f
cwp2n p2n 0 1f
xpre2 vdd 0 p2p p2n o2p o2n vbn vbp rst pz_preamp
cwo2p o2p 0 5f
cwo2n o2n 0 5f
xc3p lp o2p cap_cmim w=8.16u l=8.16u
xc3n ln o2n cap_cmim w=8.16u l=8.16u
xs3p lp 0 vcml vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs3n ln 0 vcml vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
cwlp lp 0 1f
cwln ln 0 1f
xlatch vdd 0 lp ln 0 d db pz_latch

.control
set num_threads=1
op

* vds - vdss from the psp operating point, pmos as magnitudes
let m1_margin = 1000 * (@n.xpre1.xm1.nsg13_lv_nmos[vds] - @n.xpre1.xm1.nsg13_lv_nmos[vdss])
let m2_margin = 1000 * (@n.xpre1.xm2.nsg13_lv_nmos[vds] - @n.xpre1.xm2.nsg13_lv_nmos[vdss])
let ml1_margin = 1000 * (@n.xpre1.xml1.nsg13_lv_nmos[vds] - @n.xpre1.xml1.nsg13_lv_nmos[vdss])
let ml2_margin = 1000 * (@n.xpre1.xml2.nsg13_lv_nmos[vds] - @n.xpre1.xml2.nsg13_lv_nmos[vdss])
let mb1_margin = 1000 * (@n.xpre1.xmb1.nsg13_lv_pmos[vds] - @n.xpre1.xmb1.nsg13_lv_pmos[vdss])
let mb2_margin = 1000 * (@n.xpre1.xmb2.nsg13_lv_pmos[vds] - @n.xpre1.xmb2.nsg13_lv_pmos[vdss])
let mt_margin = 1000 * (@n.xpre1.xmt.nsg13_lv_nmos[vds] - @n.xpre1.xmt.nsg13_lv_nmos[vdss])

echo "m1_vds_minus_vdsat_mv = $&m1_margin"
echo "m2_vds_minus_vdsat_mv = $&m2_margin"
echo "ml1_vds_minus_vdsat_mv = $&ml1_margin"
echo "ml2_vds_minus_vdsat_mv = $&ml2_margin"
echo "mb1_vds_minus_vdsat_mv = $&mb1_margin"
echo "mb2_vds_minus_vdsat_mv = $&mb2_margin"
echo "mt_vds_minus_vdsat_mv = $&mt_margin"

let level = v(o1p)
let tail = v(xpre1.tail)
let branch = 1e6 * @n.xpre1.xmt.nsg13_lv_nmos[ids] / 2
echo "output_level_v = $&level"
echo "tail_v = $&tail"
echo "branch_current_ua = $&branch"

* gain kept signed, so a reversed stage cannot pass
ac dec 20 1meg 100g
let response = (v(o1p) - v(o1n)) / (v(inp) - v(inn))
let gain = real(response[0])
let magnitude = mag(response)
let corner = magnitude[0] / sqrt(2)
meas ac f3db when magnitude = $&corner fall=1
let bandwidth = f3db / 1g
echo "gain = $&gain"
echo "bandwidth_ghz = $&bandwidth"
.endc

.end
