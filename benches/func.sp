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
* run comes from the control logic (rtl/kedge_ctrl.sv, compiled by `make rtl` into
* build/kedge_ctrl.vvp) through ngspice's d_cosim with Icarus: clk enters it through a bridge at half
* of {vdd}, and its run leaves through a bridge of 0..{vdd} with 200 ps edges into the fixture's
* 50 ohm (the clock driver's); rst_n and en come from the bench. So the logic that acts during the
* run is in the whole circuit: its synchronisers set when run rises, and its valid output is read at
* every sample.
* Timeline: vrail ramps 0..10 ns before avdd 10..20 ns (design review R3); rst_n is low until 130 ns
* (it holds the logic through clk's first falling edge, at 100 ns) and en rises at 350 ns. The
* reset synchroniser releases at the falling edge at 300 ns, en's synchroniser sees en at 400 ns, and
* run rises one falling edge later, at 500 ns plus the logic's and the bridge's delay (about 1.2 ns),
* while clk is low: cycles 0..4 are reset (R6) and cycle 5 is the one in which run rises. Then one
* drop per cycle, changing 20 ns into its phi1:
*   cycle  5..11  +60 -60 +60 -60 +60 -60 +60 mV (alternating full scale: the ADC cap kicks OUT)
*   cycle 12..22  0 +30 -30 -60 +15 -45 +45 -15 +60 -60 0 mV
* The third cycle after run rises is cycle 7: samples of cycles 7..22, each OUT at the start of
* p2e's (smp) fall, the ADC's sampling instant (R7, common.inc). kedge_ctrl's valid must be high at
* each of them and low at that of cycle 6 (the second cycle of run); if not, no figure is printed.

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 PWL(0 0 520n 0 521n 0.06 620n 0.06 621n -0.06 720n -0.06 721n 0.06 820n 0.06
+ 821n -0.06 920n -0.06 921n 0.06 1020n 0.06 1021n -0.06 1120n -0.06 1121n 0.06 1220n 0.06
+ 1221n 0 1320n 0 1321n 0.03 1420n 0.03 1421n -0.03 1520n -0.03 1521n -0.06 1620n -0.06
+ 1621n 0.015 1720n 0.015 1721n -0.045 1820n -0.045 1821n 0.045 1920n 0.045 1921n -0.015
+ 2020n -0.015 2021n 0.06 2120n 0.06 2121n -0.06 2220n -0.06 2221n 0)
Vfill fill 0 0

* the fixture's clock; its own run (kb_clk's PWL) is left unused: run comes from kedge_ctrl
Xclk clk run_pwl fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

* ---- the control logic, rtl/kedge_ctrl.sv in Icarus (d_cosim): ports clk rst_n en -> run valid
* stb busy, in that order; stb and busy are left on digital nodes ----
Vrst rst_n 0 PWL(0 0 130n 0 130.2n {vdd})
Ven  en    0 PWL(0 0 350n 0 350.2n {vdd})
.model kc_in  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model kc_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)
.model kc_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/kedge_ctrl.vvp"]
Akc_in  [clk rst_n en] [kc_clk kc_rst_n kc_en] kc_in
Akc     [kc_clk kc_rst_n kc_en] [kc_run kc_valid kc_stb kc_busy] kc_vlog
Akc_out [kc_run kc_valid] [run valid] kc_out

.control
set num_threads=1
save v(vout) v(clk) v(smp) v(xfe.smpb) v(valid) v(run)
tran 100p 2310n 0 100p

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
* run rises while clk is low in cycle 5 (before 510 ns), and not earlier
let t_run = -1
meas tran t_run when v(run)=$&h rise=1
if (t_run < 500e-9) | (t_run > 510e-9)
  echo "func: run did not rise early in cycle 5 (at $&t_run s)"
  let ok = 0
end
* cycle 6's sample (the second cycle of run) is not valid
let t6 = 660e-9
let t_s6 = -1
meas tran t_s6 when dev=$&lim rise=1 from=$&t6
let v6 = vecmax(v(clk))
if (t_s6 > t6) & (t_s6 < t6 + 45e-9)
  meas tran v6 find v(valid) at=$&t_s6
end
if v6 > h
  echo "func: valid is not low at cycle 6's sample"
  let ok = 0
end
let c = 7
foreach d 0.06 -0.06 0.06 -0.06 0.06 0 0.03 -0.03 -0.06 0.015 -0.045 0.045 -0.015 0.06 -0.06 0
  let tph = (100 * c + 60) * 1e-9
  let t_s = -1
  meas tran t_s when dev=$&lim rise=1 from=$&tph
  let v_s = -1
  let v_v = 0
  if (t_s > tph) & (t_s < tph + 45e-9)
    meas tran v_s find v(vout) at=$&t_s
    meas tran v_v find v(valid) at=$&t_s
  end
  if v_v < h
    echo "func: valid is not high at the sample of cycle $&c"
    let ok = 0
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
