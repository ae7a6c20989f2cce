kedgesense settle: 0.1% settling of a 240 mV output step, both polarities, three prior drops each
*
* Figures: rise_ns, fall_ns (the longest of three cases each) and the six cases:
*   rise_zero_ns  drop 0 -> +60 mV      fall_zero_ns  drop 0 -> -60 mV      (the row's own transition)
*   rise_opp_ns   drop -60 -> +60 mV    fall_opp_ns   drop +60 -> -60 mV    (opposite full scale)
*   rise_same_ns  drop +60 -> +60 mV    fall_same_ns  drop -60 -> -60 mV    (the ADC cap kicks OUT)
* and park_mv: OUT - VBASE (VBASE = 0.6 V at the reference buffer) at the clk rising edge (50%)
* of each measured cycle, where OUT is still parked through Cr (p2 rises about a nanosecond
* later); the worst of the six, signed (design review B3: within +-20 mV).
* Each measured cycle is preceded by two whole normal cycles at its prior drop; its amplify
* phase is stretched to 150 ns and OUT at its end (the clk falling edge at 50%, about 0.4 ns
* before S4 opens and the ADC switch's turn-off disturbs OUT) is the final value.
* The settling time is the last exit of OUT from final +-240 uV (0.1% of 240 mV), counted from
* the clk rising edge at 50% (the start of the amplify phase); the exit is interpolated between
* the last time point outside the band and the next (time steps of at most 50 ps).
*
* Timeline (ns), cycles per benches/common.inc; measured cycles are 200 ns long:
*   0..500    ramp, reset (cycles 0, 1), run at 220, cycles 2..4 at drop 0
*   500       rise_zero  (+60)      700, 800   at -60     900   rise_opp  (+60)
*   1100,1200 at +60                1300       rise_same (+60)
*   1500,1600 at 0                  1700       fall_zero (-60)
*   1900,2000 at +60                2100       fall_opp  (-60)
*   2300,2400 at -60                2500       fall_same (-60), ends 2700

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4
.param branch=0
Vbranch nbranch 0 {branch}

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})

* drop (V), changing 20 ns into phi1 of each cycle whose drop differs from the one before
Vdrop drop 0 PWL(0 0 520n 0 521n 0.06 720n 0.06 721n -0.06 920n -0.06 921n 0.06
+ 1520n 0.06 1521n 0 1720n 0 1721n -0.06 1920n -0.06 1921n 0.06 2120n 0.06 2121n -0.06)

* stretch the amplify phase of the measured cycles M = 500, 900, 1300, 1700, 2100, 2500 ns:
* fill high from M+99.7 to M+150.4 ns
Vfill fill 0 PWL(0 0
+ 599.7n 0 599.8n {vdd} 650.3n {vdd} 650.4n 0
+ 999.7n 0 999.8n {vdd} 1050.3n {vdd} 1050.4n 0
+ 1399.7n 0 1399.8n {vdd} 1450.3n {vdd} 1450.4n 0
+ 1799.7n 0 1799.8n {vdd} 1850.3n {vdd} 1850.4n 0
+ 2199.7n 0 2199.8n {vdd} 2250.3n {vdd} 2250.4n 0
+ 2599.7n 0 2599.8n {vdd} 2650.3n {vdd} 2650.4n 0)

Xclk clk run fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

.control
set num_threads=1
save v(vout) v(clk) v(xfe.xfe.xota.f1) v(xfe.xfe.xota.f2) v(xfe.xfe.xota.vbf)
* fold branch currents need device probes, which only the schematic has (--schematic --at branch=1)
let with_branch = @vbranch[dc]
if with_branch > 0.5
  save @n.xfe.xfe.xota.xm3c.nsg13_lv_pmos[ids] @n.xfe.xfe.xota.xm4c.nsg13_lv_pmos[ids]
end
tran 50p 2720n 0 50p
* the waveforms for the datasheet's plot (docs/curves.py), into the run's folder: columns
* time, v(vout), time, v(clk)
wrdata settle_wave.dat v(vout) v(clk)

let h = 0.5*vecmax(v(clk))
let band = 240e-6
let ok = 1
let ts = vector(6)
let pk = vector(6)
let vsg1 = vector(6)
let vsg2 = vector(6)
let ib1 = vector(6)
let ib2 = vector(6)
let fold1 = v(xfe.xfe.xota.f1) - v(xfe.xfe.xota.vbf)
let fold2 = v(xfe.xfe.xota.f2) - v(xfe.xfe.xota.vbf)
let ix = vector(length(time))
let i = 0
foreach m 500 900 1300 1700 2100 2500
  let tm = $m * 1e-9
  let tph = tm + 60e-9
* start of the amplify phase: clk rising through vdd/2
  let t_amp = -1
  meas tran t_amp when v(clk)=$&h rise=1 from=$&tm
* end of the stretched phase: clk falling through vdd/2 (OUT is still in the amplify loop and
* the ADC switch still closed: S4 opens about 0.4 ns later, then the ADC switch and p2)
  let t_fin = -1
  meas tran t_fin when v(clk)=$&h fall=1 from=$&tph
  if (t_amp < 0) | (t_fin < t_amp + 140e-9)
    echo "settle: cycle at $m ns: no amplify start or end found"
    let ok = 0
  else
* the parked level just before the amplify phase
    let v_pk = -1
    meas tran v_pk find v(vout) at=$&t_amp
    let pk[$&i] = 1000 * (v_pk - 0.6)
    let v_fin = -1
    meas tran v_fin find v(vout) at=$&t_fin
* least source-gate voltage of each fold cascode while the step settles
    let t_end = t_amp + 35e-9
    let g1min = -9
    let g2min = -9
    meas tran g1min min fold1 from=$&t_amp to=$&t_end
    meas tran g2min min fold2 from=$&t_amp to=$&t_end
    if (g1min < -0.5) | (g2min < -0.5)
      echo "settle: cycle at $m ns: no fold cascode voltage found"
      let ok = 0
    end
    let vsg1[$&i] = 1000 * g1min
    let vsg2[$&i] = 1000 * g2min
    if with_branch > 0.5
      let i1min = -1
      let i2min = -1
      meas tran i1min min @n.xfe.xfe.xota.xm3c.nsg13_lv_pmos[ids] from=$&t_amp to=$&t_end
      meas tran i2min min @n.xfe.xfe.xota.xm4c.nsg13_lv_pmos[ids] from=$&t_amp to=$&t_end
      if (i1min < -0.5) | (i2min < -0.5)
        echo "settle: cycle at $m ns: no fold branch current found"
        let ok = 0
      end
      let ib1[$&i] = 1e6 * i1min
      let ib2[$&i] = 1e6 * i2min
    end
* last time point out of the band inside the phase, then the exact exit between it and the next point
    let outside = (time ge t_amp) * (time le t_fin) * (abs(v(vout) - v_fin) gt band)
    let k = vecmax(outside * ix)
    if (v_fin < 0) | (k < 1)
      echo "settle: cycle at $m ns: no final value or no exit from the band found"
      let ok = 0
    else
      let e1 = abs(v(vout)[$&k] - v_fin) - band
      let e2 = abs(v(vout)[$&k + 1] - v_fin) - band
      let t_out = time[$&k] + (time[$&k + 1] - time[$&k]) * e1 / (e1 - e2)
      let ts[$&i] = (t_out - t_amp) * 1e9
    end
  end
  let i = i + 1
end

if ok > 0
  let pkw = pk[0]
  let j = 1
  while j < 6
    if abs(pk[$&j]) gt abs(pkw)
      let pkw = pk[$&j]
    end
    let j = j + 1
  end
  let rise = vecmax(ts[0,2])
  let fall = vecmax(ts[3,5])
  let r0 = ts[0]
  let r1 = ts[1]
  let r2 = ts[2]
  let f0 = ts[3]
  let f1 = ts[4]
  let f2 = ts[5]
  echo "rise_zero_ns = $&r0"
  echo "rise_opp_ns = $&r1"
  echo "rise_same_ns = $&r2"
  echo "fall_zero_ns = $&f0"
  echo "fall_opp_ns = $&f1"
  echo "fall_same_ns = $&f2"
  echo "rise_ns = $&rise"
  echo "park_mv = $&pkw"
  echo "fall_ns = $&fall"
  let f1v = vecmin(vsg1)
  let f2v = vecmin(vsg2)
  echo "fold1_vsg_min_mv = $&f1v"
  echo "fold2_vsg_min_mv = $&f2v"
  if with_branch > 0.5
    let f1i = vecmin(ib1)
    let f2i = vecmin(ib2)
    echo "fold1_min_ua = $&f1i"
    echo "fold2_min_ua = $&f2i"
  end
else
  echo "settle: a measure failed; no figure printed"
end
.endc

.end
