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
* and the capacitances used (cs_ff, cn_ff, cx_ff), the gain and the temperature (temp_c).
* The split of noise_ota_uv by where it comes from (nz_stage1_uv .. nz_stage3_uv, nz_bias_uv,
* nz_s4_uv, nz_adc_uv, nz_src_uv, nz_rest_uv; nz_chan_uv, nz_gate_uv, nz_flick_uv) is printed by
* the bench's post script, benches/noise_split.py: the deck writes the integrated noise plot
* (each device's component vectors, onoise_total and gain_lf) as ASCII to noise_split.raw in the
* run's folder, and the script sorts the OTA's devices into stages by their drain and source nets
* in the run's cells.spice, so the split works alike on the schematic and on the extracted OTA.
* The deck names no device of the OTA.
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
* (kb_ph = 1, amplify), benches/common.inc's kb_gates
.param kb_ph = 1
Xg    p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb smp smpb kb_gates ph={kb_ph}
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
* the output noise spectrum for the datasheet's plot (docs/curves.py), into the run's folder
* (columns frequency, V/sqrt(Hz)): it is in the plot before the current one (the integrated
* totals); the current plot is set back at once
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
setplot next
let v_ota = onoise_total
if (g_lf < 1) | (v_ota <= 0)
  echo "noise: no gain or no output noise found"
  let ok = 0
end
* the split by source is benches/noise_split.py's (the bench's post script): it reads the
* integrated plot's vectors, with the gain beside them, from this file in the run's folder
if ok > 0
  let gain_lf = g_lf
  set filetype=ascii
  write noise_split.raw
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
else
  echo "noise: a step failed; no figure printed"
end
.endc

.end
