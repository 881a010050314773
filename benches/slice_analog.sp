pinzel slice_analog: decision time of one slice at 6.25 mV overdrive after a full-scale input of the other sign

.include other_slices.spice
.include d_load.spice
.include ../cells/pz_phases.spice
.include ../cells/pz_bias.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases through kit inverters into the shared generator, loaded by the other fourteen slices
vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4
xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk other_slices count=14

* +8 lsb, -0.25 lsb, -8 lsb, +0.25 lsb about a threshold of zero, one cycle each
vsp sinp 0 pwl(0n 0.35 3.9n 0.35 4n 0.246875 7.9n 0.246875 8n 0.15 11.9n 0.15 12n 0.253125 16n 0.253125)
vsn sinn 0 pwl(0n 0.15 3.9n 0.15 4n 0.253125 7.9n 0.253125 8n 0.35 11.9n 0.35 12n 0.246875 16n 0.246875)
rsp sinp inp 750
rsn sinn inn 750
vrp srp 0 0.25
vrn srn 0 0.25
rrp srp rp 212.5
rrn srn rn 212.5

xslice vdd 0 inp inn rp rn vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d pz_slice
xload d vdd 0 d_load

* the sr stage is bistable, so the operating point starts it low
.nodeset v(d)=0 v(xslice.db)={vdd}

.control
set num_threads=1
save v(d) v(ph2) v(vdd)
tran 10p 16n
let half = v(vdd)[0] / 2

* a search that finds no edge keeps -1, which counts as a wrong decision; d is timed at its last crossing,
* so a decision that starts the wrong way and turns counts in full
let tdown = -1
let tup = -1
meas tran tph2a when v(ph2)=$&half rise=1 from=4n to=8n
meas tran tdown when v(d)=$&half cross=last from=$&tph2a to=8n
meas tran tph2b when v(ph2)=$&half rise=1 from=12n to=16n
meas tran tup when v(d)=$&half cross=last from=$&tph2b to=16n
meas tran dfirst find v(d) at=3.9n
meas tran dlow find v(d) at=7.9n
meas tran dsecond find v(d) at=11.9n
meas tran dhigh find v(d) at=15.9n

let wrong = (dfirst lt half) + (dlow gt half) + (dsecond gt half) + (dhigh lt half) + (tdown lt 0) + (tup lt 0)
let fall_ns = (tdown - tph2a) * 1e9
let rise_ns = (tup - tph2b) * 1e9
echo "wrong_decisions = $&wrong"
if wrong = 0
  echo "fall_ns = $&fall_ns"
  echo "rise_ns = $&rise_ns"
  let worst = fall_ns
  if rise_ns > worst
    let worst = rise_ns
  end
  echo "t_decide_ns = $&worst"
end
.endc

.end
