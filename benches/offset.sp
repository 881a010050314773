pinzel offset: threshold search on one comparator slice

.include fourteen_slices.spice
.param vin=0 vrp=0.25 vrn=0.25

vdd vdd 0 {vdd}

xbias vdd 0 vbn vbp vcmi vcml pz_bias

* phases through kit inverters, PH1 high at the operating point
vph1b ph1b 0 pulse(0 {vdd} 1.8n 50p 50p 2.15n 4n)
vph2b ph2b 0 pulse({vdd} 0 2.0n 50p 50p 1.75n 4n)
xinv1 ph1 ph1b vdd 0 sg13g2_inv_4
xinv2 ph2 ph2b vdd 0 sg13g2_inv_4

* input through 50 ohm, taps through the ladder's largest tap resistance
vip sinp 0 {0.25 + vin/2}
vin sinn 0 {0.25 - vin/2}
rsp sinp inp 50
rsn sinn inn 50
vrp srp 0 {vrp}
vrn srn 0 {vrn}
rrp srp rp 525
rrn srn rn 525

xphases vdd 0 ph1 ph2 s1b s2b s3b sin sref rst lclk pz_phases
xothers vdd 0 vcmi vcml s1b s2b s3b sin sref rst lclk fourteen_slices
xslice vdd 0 inp inn rp rn vbn vbp vcmi vcml s1b s2b s3b sin sref rst lclk d pz_slice

* flip-flop input as the decision's load, held in reset
* a flip-flop left free is bistable, and with mismatch the operating point then failed at slow_cold
xff q qb 0 d 0 vdd 0 sg13g2_dfrbp_1

* the sr stage is bistable too, and with mismatch at slow_cold its operating point failed unless started low
.nodeset v(d)=0 v(xslice.db)={vdd}

.control
set num_threads=1
let trials = 11

* stored offsets and gains, for the figure without autozero
op
let vc2 = v(xslice.o1p) - v(xslice.o1n) - v(xslice.p2p) + v(xslice.p2n)
let vc3 = v(xslice.o2p) - v(xslice.o2n) - v(xslice.lp) + v(xslice.ln)
set vc2v = "$&vc2"
set vc3v = "$&vc3"
destroy all

foreach cond 8 15
  if $cond = 8
    set rpv = 0.25
    set rnv = 0.25
  else
    set rpv = 0.3375
    set rnv = 0.1625
  end
  alterparam vrp = $rpv
  alterparam vrn = $rnv
  reset
  op
  let ideal = v(rp) - v(rn)
  set idealv = "$&ideal"
  destroy all
  let lo = $idealv - 0.025
  let hi = $idealv + 0.025
  set lov = "$&lo"
  set hiv = "$&hi"
  set bracket = 1

* ends of the bracket must decide 0 and 1
  foreach edge $lov $hiv
    alterparam vin = $edge
    reset
    tran 10p 3.8n
    meas tran dend find v(d) at=3.7n
    let side = dend gt 0.6
    if $edge = $lov
      if side
        set bracket = 0
      end
    else
      if side = 0
        set bracket = 0
      end
    end
    destroy all
  end

  repeat $&trials
    let mid = ($lov + $hiv) / 2
    set midv = "$&mid"
    alterparam vin = $midv
    reset
    tran 10p 3.8n
    meas tran dmid find v(d) at=3.7n
    if dmid > 0.6
      set hiv = "$midv"
    else
      set lov = "$midv"
    end
    destroy all
  end

  let threshold = ($lov + $hiv) / 2
  let residual = 1000 * (threshold - $idealv)
  set thv = "$&threshold"
  set resv = "$&residual"
  if $cond = 8

* small-signal gains to o1 and o2 at 4 mV either side of the threshold
    foreach step -0.004 0.004
      let vstep = $thv + $step
      set vstepv = "$&vstep"
      alterparam vin = $vstepv
      reset
      tran 10p 3.8n
      let o1 = v(xslice.o1p) - v(xslice.o1n)
      let o2 = v(xslice.o2p) - v(xslice.o2n)
      meas tran o1at find o1 at=2.65n
      meas tran o2at find o2 at=2.65n
      if $step < 0
        set o1lov = "$&o1at"
        set o2lov = "$&o2at"
      else
        set o1hiv = "$&o1at"
        set o2hiv = "$&o2at"
      end
      destroy all
    end
    let gain1 = ($o1hiv - $o1lov) / 0.008
    let gain2 = ($o2hiv - $o2lov) / 0.008
    let noaz = $resv - 1000 * ($vc2v / gain1 + $vc3v / gain2)
    echo "gain_o1 = $&gain1"
    echo "gain_o2 = $&gain2"
    if $bracket = 1
      echo "residual_mv = $resv"
      echo "noaz_mv = $&noaz"
    end
  else
    if $bracket = 1
      echo "residual15_mv = $resv"
    end
  end
  destroy all
end
.endc

.end
