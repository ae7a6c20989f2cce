kedgesense loop: phase margin of the OTA in its amplify-phase and parking feedback networks
*
* Figures: pm_amplify_deg (the row: the worst of OUT at 0.36, 0.6 and 0.84 V, clk held high),
* pm_amp036_deg, pm_amp060_deg, pm_amp084_deg (each level), pm_reset_deg (clk held low: the
* parking loop through Cr, OUT at 0.6 V), the unity-gain frequencies fu_*_mhz, the gain margins
* gm_*_db (gm_amplify_db the worst of the three levels) and peak_above_crossover_db, the highest
* loop gain above twice the crossover in any case (a lightly damped stage-2/3 pole pair shows there).
* The leaves are instantiated here (not kedge_top) so that a Tian probe can sit between the OTA's
* output and the network: Vt (+ on the network side) and It inject at the network node; two AC
* runs give the return ratio T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), PM = 180 + phase(T)
* at |T| = 1. Real switches, Cs, Cf, Cr and the ADC load (its switch closed in phi2); their
* gates at the levels kedge_noc and kedge_lvl hold with clk held high (amplify, run high) or low.
* Bias point (design review R6): the X island has no DC path in either phase. A source that
* follows OUT less (target - 0.7 V) feeds X through a noiseless resistor of 1 TOhm in the AC
* analysis (ngspice's ac= value) and 1 kOhm at DC, so the OTA holds OUT at the target (0.36, 0.6
* or 0.84 V, plus its own offset) whatever junction leakage reaches X: through 1 TOhm at DC a
* picoampere of leakage would move OUT by a volt, and the operating point does not converge.
* The path's pole, 1 TOhm with at least 0.2 pF on X, is below 1 Hz, over two decades under the
* sweep's start; the operating point is checked (OUT within 20 mV of the target, X within
* 5 mV of VCM).

.include $ROOT/benches/common.inc

.param kb_vo = 0.6 kb_clkv = 1 kb_vac = 1 kb_iac = 0

Vavdd avdd 0 {vdd}
* the fixture's source impedances (design review B5, as in benches/common.inc): vrail and
* vgated each through 1 Ohm (the header's taps), vcm and vbase each through 100 Ohm (a reference
* buffer's output), the 10 uA bias current with 10 MOhm beside it
Vrail vrail_i 0 {vrail}
Vgated vgated_i 0 {vrail}
Vcm vcm_i 0 0.7
Vbase vbase_i 0 0.6
Rrail vrail_i vrail 1
Rgated vgated_i vgated 1
Rcm vcm_i vcm 100
Rbase vbase_i vbase 100
Iib avdd ibias 10u
Rib avdd ibias 10meg

Xbias avdd 0 ibias vbn vbnc vbp kedge_bias
Xota  vcm x oo avdd 0 vbn vbnc vbp kedge_ota
Vt    vout oo DC 0 AC {kb_vac}
It    0 vout DC 0 AC {kb_iac}
Xsc   p n x f r vout vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob
+     s1pb s2pb avdd 0 kedge_sc
Xadc  vout smp smpb avdd 0 kb_adc

* switch gates: the static levels of kedge_noc and kedge_lvl in the phase held (kb_clkv = 1:
* clk high, amplify; 0: clk low, parking; run high), benches/common.inc's kb_gates
Xg    p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb smp smpb kb_gates ph={kb_clkv}

* noiseless DC path into X: 1 kOhm at DC, 1 TOhm in the AC analysis
Bfb   fb 0 V = v(vout) - (kb_vo - 0.7)
Rdc   fb x 1k ac=1e12 noisy=0

.control
set num_threads=1
let ok = 1
compose vlist values 0.36 0.6 0.84 0.6
compose clist values 1 1 1 0
let pm = vector(4)
let fu = vector(4)
let gmr = vector(4)
let pk = vector(4)
let j = 0
let na = 0
* cases: OUT at 0.36, 0.6, 0.84 V in phi2 (clk high); OUT at 0.6 V in phi1 (clk low)
while j < 4
  let vo = vlist[j]
  let ck = clist[j]
  alterparam kb_vo = $&vo
  alterparam kb_clkv = $&ck
  alterparam kb_vac = 1
  alterparam kb_iac = 0
  reset
  op
* the operating point: OUT at the target and the phase the case asks for
  let dvo = abs(v(vout) - vo)
  let dvx = abs(v(x) - 0.7)
  let hi = v(avdd) / 2
  let ph_ok = (v(p2) gt hi) * (v(p1) lt hi)
  if ck < 0.5
    let ph_ok = (v(p1) gt hi) * (v(p2) lt hi) * (v(sro) gt hi)
  end
  if (dvo > 0.02) | (dvx > 0.005) | (ph_ok < 1)
    echo "loop: case $&j: OUT or the phase is not at the wanted operating point"
    print v(vout) v(p1) v(p2) v(sro) v(x)
    let ok = 0
  end
  ac dec 40 100 10G
  let na = na + 1
  let i1 = i(vt)
  let v1 = v(vout)
  alterparam kb_vac = 0
  alterparam kb_iac = 1
  reset
  ac dec 40 100 10G
  let i2 = i(vt)
  let v2 = v(vout)
  set first = "ac$&na"
  let i1 = {$first}.i1
  let v1 = {$first}.v1
  let na = na + 1
  let tl = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
* the loop gain (dB) and phase (deg) of case j for the datasheet's plot (docs/curves.py), into
* the run's folder: columns frequency, tdb, frequency, tph
  wrdata loop_case{$&j}.dat tdb tph
  let f_u = -1
  let p_u = -1000
  meas ac f_u when tdb=0 fall=1
  meas ac p_u find tph at=$&f_u
  if (f_u < 0) | (p_u < -900)
    echo "loop: case $&j: no unity-gain crossing found"
    let ok = 0
  end
  let pm[$&j] = 180 + p_u
  let fu[$&j] = f_u / 1e6
* gain margin: the loop gain where the phase first falls through -180 deg (from the vectors, so
* that a sweep with no such point still reports: then the margin is at least the attenuation
* at the sweep's top); peak: the highest loop gain above twice the crossover, which must stay
* under 0 dB (a second crossing would make the phase margin above meaningless)
  let ix = vector(length(frequency))
  let below = tph lt -180
  let k180 = vecmin(below * ix + (1 - below) * 1e9)
  if k180 > 1e8
    let k180 = length(frequency) - 1
  end
  let gmr[$&j] = -tdb[$&k180]
  let above = real(frequency) gt (2 * f_u)
  let pk[$&j] = vecmax(above * tdb - (1 - above) * 1000)
  let j = j + 1
end

if ok > 0
  let worst = vecmin(pm[0,2])
  let p0 = pm[0]
  let p1 = pm[1]
  let p2 = pm[2]
  let p3 = pm[3]
  let f0 = fu[0]
  let f1 = fu[1]
  let f2 = fu[2]
  let f3 = fu[3]
  echo "pm_amp036_deg = $&p0"
  echo "pm_amp060_deg = $&p1"
  echo "pm_amp084_deg = $&p2"
  echo "fu_amp036_mhz = $&f0"
  echo "fu_amp060_mhz = $&f1"
  echo "fu_amp084_mhz = $&f2"
  echo "fu_reset_mhz = $&f3"
  echo "pm_reset_deg = $&p3"
  echo "pm_amplify_deg = $&worst"
  let g0 = gmr[0]
  let g1 = gmr[1]
  let g2 = gmr[2]
  let g3 = gmr[3]
  let gw = vecmin(gmr[0,2])
  let pkw = vecmax(pk)
  echo "gm_amp036_db = $&g0"
  echo "gm_amp060_db = $&g1"
  echo "gm_amp084_db = $&g2"
  echo "gm_reset_db = $&g3"
  echo "gm_amplify_db = $&gw"
  echo "peak_above_crossover_db = $&pkw"
else
  echo "loop: a measure failed; no figure printed"
end
.endc

.end
