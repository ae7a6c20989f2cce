kedgesense offset: input-referred offset at zero drop, before trim
*
* Figure: offset_mv = (OUT - VBASE)/4 in mV, signed, OUT at the start of p2e's (smp) fall (common.inc) in
* cycle 5, after the two whole cycles 3 and 4 (timeline of benches/common.inc). The sign-off
* runs it over fixed-seed mismatch samples at tt and judges mean +- 3 sigma; the offset holds the
* OTA's offset through the network and the net charge left on the summing island (R1, R8).

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 0
Vfill fill 0 0

Xclk clk run fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

.control
set num_threads=1
save v(vout) v(clk) v(smp) v(xfe.smpb)
tran 100p 610n 0 100p

let h = 0.5*vecmax(v(clk))
let lim = 0.01*vecmax(v(clk))
* the start of p2e's fall: the first departure of smp or smpb from its rail (common.inc)
let dev = abs(v(smp) - vecmax(v(clk))) + abs(v(xfe.smpb))
let tph = 560e-9
let t_s = -1
meas tran t_s when dev=$&lim rise=1 from=$&tph
let v_s = -1
if (t_s > tph) & (t_s < 605e-9)
  meas tran v_s find v(vout) at=$&t_s
end
if v_s > 0
  let os = 1000 * (v_s - 0.6) / 4
  echo "offset_mv = $&os"
else
  echo "offset: no p2e fall or no OUT value found; no figure printed"
end
.endc

.end
