kedgesense gain: least-squares slope of OUT against the drop over -60..+60 mV
*
* Figures: gain (V/V, the row), and beside it the fit's intercept at zero drop (out0_v) and its
* worst residual (resid_mv, at OUT).
* Seven drops, -60, -40, -20, 0, +20, +40, +60 mV, each held for two or more whole cycles; the
* last cycle of each is sampled: OUT at the start of p2e's (smp) fall (common.inc), the ADC's sampling instant
* (design review R7), never the ADC cap after its switch opens.
*
* Timeline (ns), cycles per benches/common.inc: ramp and reset, run at 220; drop -60 mV from the
* start, sampled in cycle 5; then each next drop from 20 ns into cycles 6, 8, .. 16, sampled at
* the end of cycles 7, 9, .. 17. Ends at 1810 ns.

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 PWL(0 -0.06 620n -0.06 621n -0.04 820n -0.04 821n -0.02 1020n -0.02 1021n 0
+ 1220n 0 1221n 0.02 1420n 0.02 1421n 0.04 1620n 0.04 1621n 0.06)
Vfill fill 0 0

Xclk clk run fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

.control
set num_threads=1
save v(vout) v(clk) v(smp) v(xfe.smpb)
tran 100p 1810n 0 100p

let h = 0.5*vecmax(v(clk))
let lim = 0.01*vecmax(v(clk))
* the start of p2e's fall: the first departure of smp or smpb from its rail (common.inc)
let dev = abs(v(smp) - vecmax(v(clk))) + abs(v(xfe.smpb))
let ok = 1
let n = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let xs = vector(7)
let ys = vector(7)
let c = 5
foreach d -0.06 -0.04 -0.02 0 0.02 0.04 0.06
* p2e falls at the end of cycle c's amplify phase (clk falls at 100c+100 ns)
  let tph = (100 * c + 60) * 1e-9
  let t_s = -1
  meas tran t_s when dev=$&lim rise=1 from=$&tph
  if (t_s < tph) | (t_s > tph + 45e-9)
    echo "gain: no p2e fall found in cycle $&c"
    let ok = 0
  else
    let v_s = -1
    meas tran v_s find v(vout) at=$&t_s
    if v_s < 0
      let ok = 0
    end
    let xs[$&n] = $d
    let ys[$&n] = v_s
    let sx = sx + $d
    let sy = sy + v_s
    let sxx = sxx + $d * $d
    let sxy = sxy + $d * v_s
* each sample for the datasheet's plot (docs/curves.py), into the run's folder
    print xs[$&n] ys[$&n] >> gain_samples.txt
  end
  let n = n + 1
  let c = c + 2
end

if ok > 0
  let g = (n * sxy - sx * sy) / (n * sxx - sx * sx)
  let b = (sy - g * sx) / n
  let r = 1000 * vecmax(abs(ys - (b + g * xs)))
  echo "gain = $&g"
  echo "out0_v = $&b"
  echo "resid_mv = $&r"
else
  echo "gain: a measure failed; no figure printed"
end
.endc

.end
