noc: kedge_noc and two kedge_lvl with their real switch loads (kedge_sc)
* Characterisation of the clock generator and level shifters (datasheet, no row reads it).
* Transient: reset until 20 ns, run rises while clk is low; the second whole cycle is measured
* (clk rises at 150 ns, falls at 200 ns; 50% points 150.1 ns and 200.1 ns).
* Figures:
*   clk_p2_ns      clk rising (50%) to p2 rising (50%)
*   gap_min_ns     smallest non-overlap over every pair of a p1-family and a p2-family
*                  control, both transitions, 50% of each signal's own swing (s1pb, s2pb: vrail)
*   gap_p1p2_ns    p1 falling to p2 rising, gap_p2p1_ns p2 falling to p1 rising
*   lead_p1e_ns, lead_p2e_ns   p1 (p2) falling minus p1e (p2e) falling
*   edge_smp_ns    fall time (90% to 10%) of p2e (smp) on the ADC switch's gates
*   skew_smp_ns    p2eb (smpb) rising minus p2e (smp) falling, both at 50%
*   lead_s4_ns     p2e falling (50%) minus s4g rising (50%): S4 opens first (design review B2)
*   idd_noc_ua, irail_lvl_ua   average avdd and vrail current over one whole clock cycle
*   reset_errors   control pins at the wrong level in reset (15 ns), of 15
*   ron_s1s3_ohm   R_S1 + R_S3 (phi1 state, DC: 1 uA into p and into n), rc_s1s3_ns with Cs = 1 pF
*   ron_s4_ohm     R_S4 (phi2 state, DC: 1 uA into x, n held at vcm), rc_s4_ns with Cx = 150 fF
*   ron_sfo_ohm    R_Sfo, worst over out = 0.36..0.84 V (DC), rc_sfo_ns with Cf = 0.25 pF
* Ideal sources stand for vcm, vbase, vgated and the OTA output; 150 fF at x stands for the OTA input.

.include $ROOT/benches/common.inc
.param cx=150f
* supplies ramp up from zero in reset (a defined start for the latches)
Vavdd avdd 0 PWL(0 0 2n {vdd})
Vrail vrail 0 PWL(0 0 2n {vrail})
Vgtd vgated vrail 0
Vcm vcm 0 0.7
Vbase vbase 0 0.6
Vclk clk 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Vrun run 0 PWL(0 0 20n 0 20.2n {vdd})

* ---- the clock generator, the two shifters and the network with its loads ----
Xnoc clk run avdd 0 p1 p1b p1e p1eb p2 p2b p2e p2eb s4g srr srrb sro srob kedge_noc
Xls1 vrail 0 p1 p1b s1p s1pb kedge_lvl
Xls2 vrail 0 p2 p2b s2p s2pb kedge_lvl
Xsc p n x f r out vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb
+ avdd 0 kedge_sc
Cx x 0 {cx}
Vout out 0 0.6
* exported loads: the bench's ADC sampling switch (kb_adc, common.inc) on p2e/p2eb with OUT held
* at 0.6 V, an ADC bottom-plate switch on p2/p2b
Xadc out p2e p2eb avdd 0 kb_adc
Cl2 p2 0 20f
Cl2b p2b 0 20f

* ---- DC copies for Ron: phi1 state (S1, S3 on) and phi2 state (S4, Sfo on), own steady supplies ----
Vdd2 dd2 0 {vdd}
Vrail2 vr2 0 {vrail}
Xph1 pa na xa fa ra outa vr2 vr2 vcm vbase dd2 0 dd2 0 0 dd2 dd2 0 dd2 dd2 0 0 vr2
+ dd2 0 kedge_sc
Ipa 0 pa 1u
Ina 0 na 1u
Voa outa 0 0.6
Xph2 pb nb xb fb rb outb vr2 vr2 vcm vbase 0 dd2 0 dd2 dd2 0 0 dd2 0 0 dd2 vr2 0
+ dd2 0 kedge_sc
Vnb nb vcm 0
Ixb 0 xb 1u
Ifb 0 fb 1u
Vob outb 0 0.6

.option method=gear reltol=1e-4
.control
set num_threads=1
* ---- Ron from DC ----
op
let ron_s1 = (v(pa) - v(vr2))/1u
let ron_s3 = (v(na) - v(vcm))/1u
let ron_s1s3_ohm = ron_s1 + ron_s3
let rc_s1s3_ns = ron_s1s3_ohm*1p*1e9
let ron_s4_ohm = (v(xb) - v(nb))/1u
let rc_s4_ns = ron_s4_ohm*150f*1e9
echo "ron_s1_ohm = $&ron_s1"
echo "ron_s3_ohm = $&ron_s3"
echo "ron_s1s3_ohm = $&ron_s1s3_ohm"
echo "rc_s1s3_ns = $&rc_s1s3_ns"
echo "ron_s4_ohm = $&ron_s4_ohm"
echo "rc_s4_ns = $&rc_s4_ns"
dc Vob 0.36 0.84 0.02
let rsfo = (v(fb) - v(outb))/1u
let ron_sfo_ohm = vecmax(rsfo)
let rc_sfo_ns = ron_sfo_ohm*0.25p*1e9
echo "ron_sfo_ohm = $&ron_sfo_ohm"
echo "rc_sfo_ns = $&rc_sfo_ns"
* ---- timing ----
tran 5p 230n
let hv = v(dd2)[0]/2
let hr = v(vr2)[0]/2
let vth = hv
* reset state at 15 ns (run low): p1 = p1e = 1, p2 = p2e = 0, s4g = 0, srr = 1, sro = 0,
* complements opposite, s1pb = 0 (S1 on) and s2pb = vrail (S2 off); count the wrong levels
let reset_errors = 0
foreach s p1 p1e srr p2b p2eb srob
  let lv = -1
  meas tran lv find v($s) at=15n
  if lv lt hv
    let reset_errors = reset_errors + 1
  end
end
foreach s p1b p1eb p2 p2e s4g srrb sro
  let lv = -1
  meas tran lv find v($s) at=15n
  if lv gt hv
    let reset_errors = reset_errors + 1
  end
end
meas tran lv find v(s1pb) at=15n
if lv gt hr
  let reset_errors = reset_errors + 1
end
meas tran lv find v(s2pb) at=15n
if lv lt hr
  let reset_errors = reset_errors + 1
end
echo "reset_errors = $&reset_errors"
* clk 50% points
meas tran tcr when v(clk)=$&hv rise=2
meas tran tcf when v(clk)=$&hv fall=2
* phi1 -> phi2 (clk rising): last p1-family off, first p2-family on
let off_max = -1
let on_min = 1
foreach s p1 p1e sro
  let tedge = 1
  meas tran tedge when v($s)=$&hv fall=1 from=149n to=160n
  if tedge gt off_max
    let off_max = tedge
  end
end
foreach s p1b p1eb srob
  let tedge = 1
  meas tran tedge when v($s)=$&hv rise=1 from=149n to=160n
  if tedge gt off_max
    let off_max = tedge
  end
end
let tedge = 1
meas tran tedge when v(s1pb)=$&hr rise=1 from=149n to=160n
if tedge gt off_max
  let off_max = tedge
end
foreach s p2 p2e srr
  let tedge = -1
  meas tran tedge when v($s)=$&hv rise=1 from=149n to=160n
  if tedge lt on_min
    let on_min = tedge
  end
end
foreach s p2b p2eb srrb s4g
  let tedge = -1
  meas tran tedge when v($s)=$&hv fall=1 from=149n to=160n
  if tedge lt on_min
    let on_min = tedge
  end
end
let tedge = -1
meas tran tedge when v(s2pb)=$&hr fall=1 from=149n to=160n
if tedge lt on_min
  let on_min = tedge
end
let gap_r = on_min - off_max
* phi2 -> phi1 (clk falling): last p2-family off, first p1-family on
let off2_max = -1
let on1_min = 1
foreach s p2 p2e srr
  let tedge = 1
  meas tran tedge when v($s)=$&hv fall=1 from=199n to=210n
  if tedge gt off2_max
    let off2_max = tedge
  end
end
foreach s p2b p2eb srrb s4g
  let tedge = 1
  meas tran tedge when v($s)=$&hv rise=1 from=199n to=210n
  if tedge gt off2_max
    let off2_max = tedge
  end
end
let tedge = 1
meas tran tedge when v(s2pb)=$&hr rise=1 from=199n to=210n
if tedge gt off2_max
  let off2_max = tedge
end
foreach s p1 p1e sro
  let tedge = -1
  meas tran tedge when v($s)=$&hv rise=1 from=199n to=210n
  if tedge lt on1_min
    let on1_min = tedge
  end
end
foreach s p1b p1eb srob
  let tedge = -1
  meas tran tedge when v($s)=$&hv fall=1 from=199n to=210n
  if tedge lt on1_min
    let on1_min = tedge
  end
end
let tedge = -1
meas tran tedge when v(s1pb)=$&hr fall=1 from=199n to=210n
if tedge lt on1_min
  let on1_min = tedge
end
let gap_f = on1_min - off2_max
let gap_min_ns = 1e9*gap_r
if gap_f lt gap_r
  let gap_min_ns = 1e9*gap_f
end
let gap_rise_ns = 1e9*gap_r
let gap_fall_ns = 1e9*gap_f
* p1/p2 pairs and early leads
meas tran t1f when v(p1)=$&hv fall=1 from=149n to=160n
meas tran t2r when v(p2)=$&hv rise=1 from=149n to=160n
meas tran t1ef when v(p1e)=$&hv fall=1 from=149n to=160n
meas tran t2f when v(p2)=$&hv fall=1 from=199n to=210n
meas tran t2ef when v(p2e)=$&hv fall=1 from=199n to=210n
meas tran t1r when v(p1)=$&hv rise=1 from=199n to=210n
let clk_p2_ns = 1e9*(t2r - tcr)
let clk_p1_ns = 1e9*(t1r - tcf)
let gap_p1p2_ns = 1e9*(t2r - t1f)
let gap_p2p1_ns = 1e9*(t1r - t2f)
let lead_p1e_ns = 1e9*(t1f - t1ef)
let lead_p2e_ns = 1e9*(t2f - t2ef)
meas tran t2ebr when v(p2eb)=$&hv rise=1 from=199n to=210n
meas tran ts4r when v(s4g)=$&hv rise=1 from=199n to=210n
let h9 = 0.9*v(dd2)[0]
let h1 = 0.1*v(dd2)[0]
meas tran t2e9 when v(p2e)=$&h9 fall=1 from=199n to=210n
meas tran t2e1 when v(p2e)=$&h1 fall=1 from=199n to=210n
let edge_smp_ns = 1e9*(t2e1 - t2e9)
let skew_smp_ns = 1e9*(t2ebr - t2ef)
let lead_s4_ns = 1e9*(t2ef - ts4r)
echo "clk_p2_ns = $&clk_p2_ns"
echo "clk_p1_ns = $&clk_p1_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "gap_p1p2_ns = $&gap_p1p2_ns"
echo "gap_p2p1_ns = $&gap_p2p1_ns"
echo "lead_p1e_ns = $&lead_p1e_ns"
echo "lead_p2e_ns = $&lead_p2e_ns"
echo "edge_smp_ns = $&edge_smp_ns"
echo "skew_smp_ns = $&skew_smp_ns"
echo "lead_s4_ns = $&lead_s4_ns"
* supply current of the generator, the shifters and the switch gates over one whole cycle
meas tran iavdd avg i(Vavdd) from=100.1n to=200.1n
meas tran ivrail avg i(Vrail) from=100.1n to=200.1n
let idd_noc_ua = -1e6*iavdd
let irail_lvl_ua = -1e6*ivrail
echo "idd_noc_ua = $&idd_noc_ua"
echo "irail_lvl_ua = $&irail_lvl_ua"
.endc
.end
