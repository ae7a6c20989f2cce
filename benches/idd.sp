kedgesense idd: average analog supply current over whole clock cycles, from a transient
*
* Figures: idd_ma (average current drawn from avdd, mA; the row) and irail_ua (average current
* drawn from vrail, uA, signed: positive = drawn from the rail).
* The whole front end (bias with its 10 uA bench current, OTA, clock generator, level shifters,
* switches) and the ADC load, with drops alternating between +60 and -60 mV every cycle (the
* largest charge moved each cycle); averaged over the four whole cycles 5..8 (500 to 900 ns,
* timeline of benches/common.inc), well after the start-up. A transient, not an operating point:
* the clock generator's latch has no defined DC state.

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 PWL(0 0.06 320n 0.06 321n -0.06 420n -0.06 421n 0.06 520n 0.06 521n -0.06
+ 620n -0.06 621n 0.06 720n 0.06 721n -0.06 820n -0.06 821n 0.06)
Vfill fill 0 0

Xclk clk run fill kb_clk
Xfe  avdd vrail drop clk run vout smp p2 kb_fe

.control
set num_threads=1
save i(vavdd) i(vrail) v(clk)
tran 100p 905n 0 100p

let i_dd = 1
let i_rl = 1
meas tran i_dd avg i(vavdd) from=500n to=900n
meas tran i_rl avg i(vrail) from=500n to=900n
if (i_dd < 0) & (i_rl < 1)
  let idd = -1000 * i_dd
  let irl = -1e6 * i_rl
  echo "idd_ma = $&idd"
  echo "irail_ua = $&irl"
else
  echo "idd: no average current found; no figure printed"
end
.endc

.end
