kedgesense supply: a 50 mV step with 1 ns edges on avdd, 10 ns into the amplify phase
*
* Figure: step_mv, the worst |move| of the end-of-phase output (OUT at the start of p2e's fall, common.inc)
* against the same run without a step, over steps up (+50 mV) and down (-50 mV) and over three
* drops; beside it each move (mv_up_0, mv_up_p60, mv_up_m60, mv_dn_0, mv_dn_p60, mv_dn_m60, signed).
* Three copies of the front end with its ADC load sit on the one avdd at drops 0, +60 and -60 mV
* (they share only ideal sources). vrail, vgated, vcm, vbase, the bias current (an ideal source
* from avdd) and run stay steady; only avdd moves. Measured cycle 5 (timeline of
* benches/common.inc): its amplify phase starts at 550.1 ns (clk rising at 50%), the step runs from
* 560.1 to 561.1 ns and stays; sample at p2e's fall near 600 ns. Three transients: no step, up, down.
* Time steps of at most 200 ps (five on each 1 ns edge of the step): against 50 ps step_mv moved by
* at most 0.013 mV and each signed move by at most 0.07 mV (step_mv 1.3344 against 1.3215 mV at tt,
* 2.2812 against 2.2858 mV at ff_hot; 100 ps gave 1.3302 and 2.2836; signoff sim
* signoff/kedgesense.toml supply at each corner, OTA extracted, commits 3a8fec9 and 2065faf, the
* same circuit), and the bench takes about 250 s a corner instead of 560 s: the planted supply
* fault reruns it at every corner inside CI's time.

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4
.param kb_dstep = 0

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd} 560.1n {vdd} 561.1n {vdd + kb_dstep})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vd0 drop0 0 0
Vd1 drop1 0 0.06
Vd2 drop2 0 -0.06
Vfill fill 0 0

Xclk clk run fill kb_clk
Xfe0 avdd vrail drop0 clk run vout0 smp0 p2_0 kb_fe
Xfe1 avdd vrail drop1 clk run vout1 smp1 p2_1 kb_fe
Xfe2 avdd vrail drop2 clk run vout2 smp2 p2_2 kb_fe

.control
set num_threads=1
let ok = 1
* runs: tran1 without a step, tran2 up, tran3 down
foreach st 0 0.05 -0.05
  alterparam kb_dstep = $st
  reset
  save v(vout0) v(vout1) v(vout2) v(smp0) v(smp1) v(smp2) v(xfe0.smpb) v(xfe1.smpb) v(xfe2.smpb) v(clk) v(avdd)
  save v(xfe0.xfe.xota.f1) v(xfe0.xfe.xota.f2) v(xfe0.xfe.vbp) v(xfe0.xfe.xota.vbf) v(xfe0.xfe.x)
  tran 200p 610n 0 200p
* the zero-drop copy's ota nodes through the step, for the failures record's plot
  if $st = 0.05
    wrdata supply_nodes.dat v(avdd) v(xfe0.xfe.xota.f1) v(xfe0.xfe.xota.f2) v(xfe0.xfe.vbp) v(xfe0.xfe.xota.vbf) v(xfe0.xfe.x) v(vout0)
  end
  let h = 0.5*vecmax(v(clk))
  let lim = 0.01*vecmax(v(clk))
  let s = vector(3)
  let a_end = v(avdd)[length(time) - 1]
  if abs(a_end - vecmax(v(clk)) - $st) > 1e-3
    echo "supply: avdd did not take the step $st"
    let ok = 0
  end
  let j = 0
* the start of p2e's fall: the first departure of smp or smpb from its rail (common.inc)
  let dev0 = abs(v(smp0) - v(avdd)) + abs(v(xfe0.smpb))
  let dev1 = abs(v(smp1) - v(avdd)) + abs(v(xfe1.smpb))
  let dev2 = abs(v(smp2) - v(avdd)) + abs(v(xfe2.smpb))
  foreach k 0 1 2
    let t_s = -1
    meas tran t_s when dev$k=$&lim rise=1 from=560n
    let v_s = -1
    if (t_s > 560e-9) & (t_s < 605e-9)
      meas tran v_s find v(vout$k) at=$&t_s
    end
    if v_s < 0
      echo "supply: no sample found (copy $k, step $st)"
      let ok = 0
    end
    let s[$&j] = v_s
    let j = j + 1
  end
end

if ok > 0
  let up = 1000 * (tran2.s - tran1.s)
  let dn = 1000 * (tran3.s - tran1.s)
  let worst = vecmax(abs(up))
  if vecmax(abs(dn)) > worst
    let worst = vecmax(abs(dn))
  end
  let u0 = up[0]
  let u1 = up[1]
  let u2 = up[2]
  let d0 = dn[0]
  let d1 = dn[1]
  let d2 = dn[2]
  echo "mv_up_0 = $&u0"
  echo "mv_up_p60 = $&u1"
  echo "mv_up_m60 = $&u2"
  echo "mv_dn_0 = $&d0"
  echo "mv_dn_p60 = $&d1"
  echo "mv_dn_m60 = $&d2"
  echo "step_mv = $&worst"
else
  echo "supply: a measure failed; no figure printed"
end
.endc

.end
