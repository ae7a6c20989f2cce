kedgesense func: the whole front end from a supply ramp through reset, a sequence of drops
*
* Figure: err_pct, the worst sample error from the third cycle after run rises on, against
* 0.6 V + 4 x drop, with the mean error (offset) removed, in % of the 240 mV full scale.
* Beside it: offset_out_mv (the removed mean error, at OUT), and mem_uv_per_mv, the memory of the
* previous cycle (design review B2): the least-squares slope of each sample's residual against
* the previous cycle's drop, in uV at OUT per mV of drop. The residual is the sample less its
* straight-line fit against its own drop, and the slope is taken against the part of the
* previous drop that its own drop does not explain (the alternating cycles hold the previous
* drop at minus the present one); this is the previous drop's coefficient in a least-squares fit
* of the sample on 1, its own drop and the previous drop.
* vrail ramps 0..10 ns before avdd 10..20 ns (design review R3); run is low (reset, R6) until
* 220 ns, inside cycle 2's low clock phase; then one drop per cycle:
*   cycle  2..8   +60 -60 +60 -60 +60 -60 +60 mV (alternating full scale: the ADC cap kicks OUT)
*   cycle  9..19  0 +30 -30 -60 +15 -45 +45 -15 +60 -60 0 mV
* Cycle 2 is the partial one in which run rises, so cycle 4 is the third: samples of cycles
* 4..19, each OUT at the start of p2e's (smp) fall, the ADC's sampling instant (R7, common.inc).

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 PWL(0 0 220n 0 221n 0.06 320n 0.06 321n -0.06 420n -0.06 421n 0.06 520n 0.06
+ 521n -0.06 620n -0.06 621n 0.06 720n 0.06 721n -0.06 820n -0.06 821n 0.06 920n 0.06 921n 0
+ 1020n 0 1021n 0.03 1120n 0.03 1121n -0.03 1220n -0.03 1221n -0.06 1320n -0.06 1321n 0.015
+ 1420n 0.015 1421n -0.045 1520n -0.045 1521n 0.045 1620n 0.045 1621n -0.015 1720n -0.015
+ 1721n 0.06 1820n 0.06 1821n -0.06 1920n -0.06 1921n 0)
Vfill fill 0 0

Xclk clk run fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

.control
set num_threads=1
save v(vout) v(clk) v(smp) v(xfe.smpb)
tran 100p 2010n 0 100p

let h = 0.5*vecmax(v(clk))
let lim = 0.01*vecmax(v(clk))
* the start of p2e's fall: the first departure of smp or smpb from its rail (common.inc)
let dev = abs(v(smp) - vecmax(v(clk))) + abs(v(xfe.smpb))
let ok = 1
let err = vector(16)
let vsa = vector(16)
let dsa = vector(16)
let dpa = vector(16)
let dprev = -0.06
let n = 0
let c = 4
foreach d 0.06 -0.06 0.06 -0.06 0.06 0 0.03 -0.03 -0.06 0.015 -0.045 0.045 -0.015 0.06 -0.06 0
  let tph = (100 * c + 60) * 1e-9
  let t_s = -1
  meas tran t_s when dev=$&lim rise=1 from=$&tph
  let v_s = -1
  if (t_s > tph) & (t_s < tph + 45e-9)
    meas tran v_s find v(vout) at=$&t_s
  end
  if v_s < 0
    echo "func: no sample found in cycle $&c"
    let ok = 0
  else
    let err[$&n] = v_s - (0.6 + 4 * $d)
    let vsa[$&n] = v_s
  end
  let dsa[$&n] = $d
  let dpa[$&n] = dprev
  let dprev = $d
  let n = n + 1
  let c = c + 1
end

if ok > 0
  let e0 = mean(err)
  let worst = 100 * vecmax(abs(err - e0)) / 0.24
  let e0mv = 1000 * e0
  echo "err_pct = $&worst"
  echo "offset_out_mv = $&e0mv"
* memory: partial least-squares slope of the sample on the previous drop
  let xd = dsa - mean(dsa)
  let xp = dpa - mean(dpa)
  let yv = vsa - mean(vsa)
  let gs = mean(xd * yv) / mean(xd * xd)
  let hp = mean(xd * xp) / mean(xd * xd)
  let rs = yv - gs * xd
  let qp = xp - hp * xd
  let mem = 1000 * mean(rs * qp) / mean(qp * qp)
  let rsw = 1000 * vecmax(abs(rs))
  echo "mem_uv_per_mv = $&mem"
  echo "fit_resid_mv = $&rsw"
else
  echo "func: a measure failed; no figure printed"
end
.endc

.end
