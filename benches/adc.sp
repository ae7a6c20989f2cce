kedgesense adc: acquisition of the bench's ADC sampling switch (kb_adc) on its 1 pF
*
* The ADC's own sampling switch (benches/common.inc, kb_adc), closed (smp high), at OUT levels
* 0.36 to 0.84 V in 20 mV steps. At each level an AC run from OUT to the ADC capacitor gives the
* acquisition time constant tau = tan(-phase)/(2 pi f) at 10 MHz (one pole: the switch's
* resistance on the capacitor with its parasitics). Figures:
*   adc_tau_ns       the worst tau over the levels (design target <= 1 ns, design review B1)
*   adc_tau036_ns, adc_tau060_ns, adc_tau084_ns   tau at OUT 0.36, 0.6 and 0.84 V
* The switch is sized once for tau <= 1 ns at every corner and then fixed.

.include $ROOT/benches/common.inc

.param kb_vo = 0.6
Vavdd avdd 0 {vdd}
Vsmp  smp  0 {vdd}
Vsmpb smpb 0 0
Vo    vo   0 DC {kb_vo} AC 1
Xadc  vo smp smpb avdd 0 kb_adc

.control
set num_threads=1
let ok = 1
let tw = 0
let n = 0
let t036 = -1
let t060 = -1
let t084 = -1
let lv = 0.36
while lv < 0.8401
  alterparam kb_vo = $&lv
  reset
  ac lin 1 10meg 10meg
  let ph = cph(v(xadc.cadc))
  let tau = 1e9 * tan(-ph) / (2 * pi * 1e7)
  if tau le 0
    echo "adc: no acquisition pole found at OUT $&lv V"
    let ok = 0
  end
  if tau > tw
    let tw = tau
  end
  if abs(lv - 0.36) < 1e-3
    let t036 = tau
  end
  if abs(lv - 0.6) < 1e-3
    let t060 = tau
  end
  if abs(lv - 0.84) < 1e-3
    let t084 = tau
  end
  let n = n + 1
  let lv = lv + 0.02
end
if (n < 25) | (t036 le 0) | (t060 le 0) | (t084 le 0)
  echo "adc: the sweep did not cover OUT 0.36..0.84 V"
  let ok = 0
end
if ok > 0
  echo "adc_tau036_ns = $&t036"
  echo "adc_tau060_ns = $&t060"
  echo "adc_tau084_ns = $&t084"
  echo "adc_tau_ns = $&tw"
else
  echo "adc: a step failed; no figure printed"
end
.endc
.end
