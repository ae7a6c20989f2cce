kedgesense noise: input-referred noise of one sample (an estimate)
*
* This is an estimate, as the specification states it: the continuous-time noise of the
* amplify-phase network from .noise, read on the ADC's sampling capacitor behind the ADC's
* switch (closed, smp high: the held sample, design review B1), plus the kT/C charge noise
* frozen on the two islands, summed as uncorrelated terms. Figures (uV rms, input-referred):
*   noise_ota_uv  .noise of the amplify network (clk held high) on the ADC's capacitor
*                 (node cadc inside kb_adc), integrated 1 kHz to 10 GHz, divided by the measured
*                 low-frequency gain |v(cadc)/v(vgated source)| (gain_lf); every device and
*                 resistor of the amplify network counts, the source resistors of the fixture too
*   noise_cs_uv   kT/C of Cs sampling: the N island's charge is frozen when S3 opens (bottom-plate
*                 sampling), variance k T C_N with C_N = Cs + Cf + the plate's parasitics; it
*                 reaches the sample as q/Cf, input-referred q/Cs
*   noise_x_uv    kT/C of the X island, frozen when S4 opens, variance k T C_X (Cr, the OTA input,
*                 S4's junction); it also reaches the sample as q/Cf, input-referred q/Cs (R1)
*   noise_uv      the root sum of squares (the row)
* and the split of noise_ota_uv by where it comes from (input-referred, uV): nz_stage1_uv (the
* pair, tail, fold sources and cascodes, stage-1 mirror), nz_stage2_uv, nz_stage3_uv, nz_bias_uv
* (kedge_bias), nz_s4_uv (S4, the switch in the loop on the island), nz_adc_uv (the ADC's switch), nz_src_uv (the
* fixture's source resistors), nz_rest_uv (the remainder, from the total). Each is the root sum
* of squares of the devices' component vectors (_idid channel, _igig induced gate, _flicker,
* _igs, _igd): for the kit's PSP devices these add up to onoise_total, while the per-device
* totals of the integrated plot do not. Also nz_chan_uv, nz_gate_uv, nz_flick_uv: the same split
* by kind over the OTA's devices.
* and the capacitances used (cs_ff, cn_ff, cx_ff), the gain and the temperature (temp_c).
* T is the simulation's temperature; C_N, C_X and Cs are measured at 1 MHz on separate copies of
* kedge_sc (and of the OTA and bias, for C_X) held by ideal sources in the state each island is
* frozen in; the copies share only ideal sources with the amplify network, so they add no noise
* to the sample. The default linear solver: KLU breaks .noise.
*
* Source impedances (design review B5, as in benches/common.inc): vrail and vgated each through
* 1 Ohm (the header's taps), vcm and vbase each through 100 Ohm (a reference buffer's output;
* their thermal noise counts), the 10 uA bias current with 10 MOhm beside it.
*
* Amplify network: the leaves as in the loop bench, switch gates at their amplify-phase levels
* (clk and run held high), drop 0, OUT held at 0.6 V by the loop bench's noiseless DC path into
* X (design review R6): a source following OUT plus 0.1 V (X = OUT - (0.6 - 0.7) V) through a
* noiseless resistor of 1 kOhm at DC and 1 TOhm in the AC and noise analyses (ngspice's ac=
* value); its pole is below 1 Hz.

.include $ROOT/benches/common.inc

Vavdd avdd 0 {vdd}
* ideal sources (the copies below take these) and the fixture's source impedances
Vrail vrail_i 0 {vrail}
Vg    vgated_i 0 DC {vrail} AC 1
Vcm   vcm_i 0 0.7
Vbase vbase_i 0 0.6
Rrail vrail_i vrail 1
Rg    vgated_i vgated 1
Rcm   vcm_i vcm 100
Rbase vbase_i vbase 100
Iib   avdd ibias 10u
Rib   avdd ibias 10meg
Btc   tc 0 V = temper

* ---- the amplify network ----
Xbias avdd 0 ibias vbn vbnc vbp kedge_bias
Xota  vcm x vout avdd 0 vbn vbnc vbp kedge_ota
Xsc   p n x f r vout vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob
+     s1pb s2pb avdd 0 kedge_sc
Xadc  vout smp smpb avdd 0 kb_adc
* switch gates: the static levels of kedge_noc and kedge_lvl with clk and run held high
* (kb_ph = 1, amplify), from ideal sources: with the clock generator's and the level shifters'
* latches in the deck the operating point does not converge
.param kb_ph = 1
Vp1   p1   0 {vdd*(1-kb_ph)}
Vp1b  p1b  0 {vdd*kb_ph}
Vp1e  p1e  0 {vdd*(1-kb_ph)}
Vp1eb p1eb 0 {vdd*kb_ph}
Vp2   p2   0 {vdd*kb_ph}
Vp2b  p2b  0 {vdd*(1-kb_ph)}
Vs4g  s4g  0 {vdd*(1-kb_ph)}
Vsrr  srr  0 {vdd*kb_ph}
Vsrrb srrb 0 {vdd*(1-kb_ph)}
Vsro  sro  0 {vdd*(1-kb_ph)}
Vsrob srob 0 {vdd*kb_ph}
Vs1pb s1pb 0 {vrail*kb_ph}
Vs2pb s2pb 0 {vrail*(1-kb_ph)}
Vsmp  smp  0 {vdd*kb_ph}
Vsmpb smpb 0 {vdd*(1-kb_ph)}
Bfb   fb 0 V = v(vout) + 0.1
Rdc   fb x 1k ac=1e12 noisy=0

* ---- control levels for the copies (ideal) ----
Vhi  hi 0 {vdd}
Vlo  lo 0 0
Vhr  hr 0 {vrail}
Vo06 o06 0 0.6

* ---- copy A: the X island as S4 opens (end of phi2): S4 open, Srr closed (R at vbase),
* S3 closed, Sfo closed to the OTA copy's output, which is held at AC ground by a resistor of
* 1 TOhm at DC and 1 mOhm in AC (ngspice's ac= value) to a 0.6 V source; the OTA copy
* keeps its own operating point (OUT 0.6 V) through the same kind of DC path.
* C_X = 1/(2 pi f |v(xa)|) for 1 A injected into xa.
Iiba  avdd ibiasa 10u
Xbiasa avdd 0 ibiasa vbna vbnca vbpa kedge_bias
Xotaa vcm_i xa oa avdd 0 vbna vbnca vbpa kedge_ota
*     p  n  x  f  r  out vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb
Xsca  pa na xa fa ra oa vrail_i vgated_i vcm_i vbase_i lo hi hi lo hi lo hi hi lo lo hi hr lo
+     avdd 0 kedge_sc
Rgnda oa o06 1e12 ac=1e-3 noisy=0
Bfba  fba 0 V = v(oa) + 0.1
Rdca  fba xa 1k ac=1e12 noisy=0
Ixa   0 xa DC 0 AC 1

* ---- copy B: the N island as S3 opens (end of phi1): S3 and S4 open, S1 (P at vrail) and
* Sfb (F at vbase) closed, Sro closed to OUT held at 0.6 V, X held at vcm. N's DC level from vcm
* through 1 kOhm at DC, 1 TOhm in AC. C_N = 1/(2 pi f |v(nb)|) for 1 A injected into nb.
Xscb  pb nb vcm_i fb_ rb o06 vrail_i vgated_i vcm_i vbase_i hi lo lo hi lo hi hi lo hi hi lo lo hr
+     avdd 0 kedge_sc
Rdcb  vcm_i nb 1k ac=1e12 noisy=0
Inb   0 nb DC 0 AC 1

* ---- copy C: Cs alone: S3 closed to its own vcm source (whose current is measured), P driven
* with 1 V AC by its own source (S1 open; S2's NMOS half on, to vgated, which carries the same
* AC), F held at 0.6 V through Sfo, R at vbase through Srr, X at vcm. Cs = |i(Vcmc)|/(2 pi f).
Vcmc  vcmc 0 0.7
Vpc   pc 0 DC {vrail} AC 1
Xscc  pc nc vcm_i fc rc o06 vrail_i vgated_i vcmc vbase_i lo hi hi lo hi lo hi hi lo lo hi hr hr
+     avdd 0 kedge_sc

.control
set num_threads=1
* results kept across the analyses (created before the first one, so they live in the const plot)
let ok = 1
let t_c = 0
let v_out = 0
let g_lf = 0
let c_x = 0
let c_n = 0
let c_s = 0
let v_ota = 0
op
let t_c = v(tc)
let v_out = v(vout)
if (abs(v_out - 0.6) > 0.02) | (abs(v(x) - 0.7) > 0.005) | (abs(v(oa) - 0.6) > 0.02) | (abs(v(xa) - 0.7) > 0.005)
  echo "noise: OUT (or the OTA copy's output) is not at 0.6 V, or X not at VCM"
  let ok = 0
end
if (v(p2) < v(avdd)/2) | (v(p1) > v(avdd)/2)
  echo "noise: the network is not in the amplify phase"
  let ok = 0
end

* gain from vgated at 1 kHz, and the capacitances at 1 MHz (Vg carries AC 1 V in the same run;
* the copies do not see it: they take vgated only on open switches or through AC-grounded paths)
ac lin 1 1k 1k
let g_lf = abs(v(xadc.cadc))
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_x = 1 / (w * abs(v(xa)))
let c_n = 1 / (w * abs(v(nb)))
let c_s = abs(i(vcmc)) / w

* the current plot after noise holds the integrated totals and, with a summary point, each
* device's component vectors
noise v(xadc.cadc) Vg dec 20 1k 10G 1
let v_ota = onoise_total
if (g_lf < 1) | (v_ota <= 0)
  echo "noise: no gain or no output noise found"
  let ok = 0
end
* split by stage: squares of the component vectors (V^2 at the capacitor), device by device
let sq1 = 0
let sq2 = 0
let sq3 = 0
let sqb = 0
let sqs = 0
let sqa = 0
let sqr = 0
let sqch = 0
let sqgt = 0
let sqfl = 0
foreach dv xota.xm1.nsg13_lv_nmos xota.xm2.nsg13_lv_nmos xota.xm5.nsg13_lv_nmos xota.xm3.nsg13_lv_pmos xota.xm4.nsg13_lv_pmos xota.xm3c.nsg13_lv_pmos xota.xm4c.nsg13_lv_pmos xota.xm7a.nsg13_lv_nmos xota.xm7b.nsg13_lv_nmos xota.xmfr.nsg13_lv_nmos xota.xmfw.nsg13_lv_nmos xota.xmfs.nsg13_lv_nmos xota.xmfp.nsg13_lv_pmos xota.xmfd.nsg13_lv_pmos xota.xmfq.nsg13_lv_nmos
  let sq1 = sq1 + onoise_total_n.{$dv}_idid^2 + onoise_total_n.{$dv}_igig^2 + onoise_total_n.{$dv}_flicker^2 + onoise_total_n.{$dv}_igs^2 + onoise_total_n.{$dv}_igd^2
  let sqch = sqch + onoise_total_n.{$dv}_idid^2
  let sqgt = sqgt + onoise_total_n.{$dv}_igig^2
  let sqfl = sqfl + onoise_total_n.{$dv}_flicker^2
end
foreach dv xota.xm6.nsg13_lv_nmos xota.xm8a.nsg13_lv_pmos xota.xm8b.nsg13_lv_pmos xota.xm9.nsg13_lv_nmos
  let sq2 = sq2 + onoise_total_n.{$dv}_idid^2 + onoise_total_n.{$dv}_igig^2 + onoise_total_n.{$dv}_flicker^2 + onoise_total_n.{$dv}_igs^2 + onoise_total_n.{$dv}_igd^2
  let sqch = sqch + onoise_total_n.{$dv}_idid^2
  let sqgt = sqgt + onoise_total_n.{$dv}_igig^2
  let sqfl = sqfl + onoise_total_n.{$dv}_flicker^2
end
foreach dv xota.xm10.nsg13_lv_pmos xota.xm11.nsg13_lv_nmos xota.xm11d.nsg13_lv_nmos xota.xm11p.nsg13_lv_pmos
  let sq3 = sq3 + onoise_total_n.{$dv}_idid^2 + onoise_total_n.{$dv}_igig^2 + onoise_total_n.{$dv}_flicker^2 + onoise_total_n.{$dv}_igs^2 + onoise_total_n.{$dv}_igd^2
  let sqch = sqch + onoise_total_n.{$dv}_idid^2
  let sqgt = sqgt + onoise_total_n.{$dv}_igig^2
  let sqfl = sqfl + onoise_total_n.{$dv}_flicker^2
end
foreach dv xbias.xmrc.nsg13_lv_nmos xbias.xmr.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xmn2c.nsg13_lv_nmos xbias.xmp.nsg13_lv_pmos xbias.xmpc.nsg13_lv_pmos xbias.xmn1.nsg13_lv_nmos xbias.xmn1c.nsg13_lv_nmos xbias.xmpn.nsg13_lv_pmos xbias.xmnc.nsg13_lv_nmos xbias.xmwp.nsg13_lv_pmos
  let sqb = sqb + onoise_total_n.{$dv}_idid^2 + onoise_total_n.{$dv}_igig^2 + onoise_total_n.{$dv}_flicker^2 + onoise_total_n.{$dv}_igs^2 + onoise_total_n.{$dv}_igd^2
end
foreach dv xsc.xm4.nsg13_lv_pmos
  let sqs = sqs + onoise_total_n.{$dv}_idid^2 + onoise_total_n.{$dv}_igig^2 + onoise_total_n.{$dv}_flicker^2 + onoise_total_n.{$dv}_igs^2 + onoise_total_n.{$dv}_igd^2
end
foreach dv xadc.xmn.nsg13_lv_nmos xadc.xmp.nsg13_lv_pmos
  let sqa = sqa + onoise_total_n.{$dv}_idid^2 + onoise_total_n.{$dv}_igig^2 + onoise_total_n.{$dv}_flicker^2 + onoise_total_n.{$dv}_igs^2 + onoise_total_n.{$dv}_igd^2
end
let sqr = onoise_total_rrail^2 + onoise_total_rg^2 + onoise_total_rcm^2 + onoise_total_rbase^2 + onoise_total_rib^2

if ok > 0
  let kb = 1.380649e-23
  let tk = t_c + 273.15
  let n_ota = 1e6 * v_ota / g_lf
  let n_cs  = 1e6 * sqrt(kb * tk * c_n) / c_s
  let n_x   = 1e6 * sqrt(kb * tk * c_x) / c_s
  let n_tot = sqrt(n_ota^2 + n_cs^2 + n_x^2)
  let cs_ff = 1e15 * c_s
  let cn_ff = 1e15 * c_n
  let cx_ff = 1e15 * c_x
  echo "temp_c = $&t_c"
  echo "gain_lf = $&g_lf"
  echo "cs_ff = $&cs_ff"
  echo "cn_ff = $&cn_ff"
  echo "cx_ff = $&cx_ff"
  echo "noise_ota_uv = $&n_ota"
  echo "noise_cs_uv = $&n_cs"
  echo "noise_x_uv = $&n_x"
  echo "noise_uv = $&n_tot"
  let kin = 1e6 / g_lf
  let z1 = kin * sqrt(sq1)
  let z2 = kin * sqrt(sq2)
  let z3 = kin * sqrt(sq3)
  let zb = kin * sqrt(sqb)
  let zs = kin * sqrt(sqs)
  let za = kin * sqrt(sqa)
  let zr = kin * sqrt(sqr)
  let zrest = kin * sqrt(abs(v_ota^2 - sq1 - sq2 - sq3 - sqb - sqs - sqa - sqr))
  let zch = kin * sqrt(sqch)
  let zgt = kin * sqrt(sqgt)
  let zfl = kin * sqrt(sqfl)
  echo "nz_stage1_uv = $&z1"
  echo "nz_stage2_uv = $&z2"
  echo "nz_stage3_uv = $&z3"
  echo "nz_bias_uv = $&zb"
  echo "nz_s4_uv = $&zs"
  echo "nz_adc_uv = $&za"
  echo "nz_src_uv = $&zr"
  echo "nz_rest_uv = $&zrest"
  echo "nz_chan_uv = $&zch"
  echo "nz_gate_uv = $&zgt"
  echo "nz_flick_uv = $&zfl"
else
  echo "noise: a step failed; no figure printed"
end
.endc

.end
