kedgesense model, block 1: the OTA in its amplify-phase loading (AC identification, static curve, stage currents)
*
* Run by benches/model.py (model/extract.py says how each figure is read), which puts the corner's
* header and netlist ahead of this text. The fixture of benches/loop.sp with clk held high: the
* real switches, Cs, Cf, Cr and the ADC load; the switch gates at the levels that kedge_noc and
* kedge_lvl hold in phi2 (ideal sources); OUT held at kb_vo by a source that follows OUT less
* (kb_vo - 0.7 V) into X through 1 kOhm at DC and 1 TOhm in the AC analysis.
* Vio (0 V) between the OTA's pin oo and the network's OUT measures the OTA's output current.
* Excitations (one AC run each): kb_a0 the gated tap, kb_a1 a current into s1, kb_a2 into s2,
* kb_a3 into OUT on the network side.
* Forcing paths Rf1..Rf3 (1 ohm when on, 1 TOhm when off) hold s1, s2 or OUT at a source for the
* stages' largest currents.
* Capacitors at the corner, each on its own AC source (read in the first run), at the sizes that
* benches/model.py reads from the netlist and fills in: one Cs unit, Cf and Cr of kedge_sc, the
* ADC's cap of benches/common.inc, and the OTA's Cm1 and Cm2.
* Iadc (kb_ir, 10 uA when on) drives a DC current from the ADC's capacitor node through its switch
* into OUT: the switch's resistance at each output level.
* The four excitations at OUT 0.6 V and again at its full-scale ends, 0.36 and 0.84 V: stage 3's
* transconductance follows the level.
* Writes ac0_0.6.txt .. ac3_0.84.txt (wrdata) and prints "dc VO E" lines,
* "ron VO R" lines, "op" lines and figures.

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.param kb_vo = 0.6 kb_a0 = 1 kb_a1 = 0 kb_a2 = 0 kb_a3 = 0
.param kb_f1 = 0 kb_f2 = 0 kb_f3 = 0 kb_v1 = 0 kb_v2 = 0 kb_v3 = 0.6 kb_ir = 0

Vavdd avdd 0 {vdd}
Vrail vrail_i 0 {vrail}
Vgated vgated_i 0 {vrail} AC {kb_a0}
Vcm vcm_i 0 0.7
Vbase vbase_i 0 0.6
Rrail vrail_i vrail 1
Rgated vgated_i vgated 1
Rcm vcm_i vcm 100
Rbase vbase_i vbase 100
Iib avdd ibias 10u
Rib avdd ibias 10meg

Xbias avdd 0 ibias vbn vbnc vbp kedge_bias
Xota  vcm x oo avdd 0 vbn vbnc vbp kedge_ota
Vio   oo vout 0
Xsc   p n x f r vout vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob
+     s1pb s2pb avdd 0 kedge_sc
Xadc  vout smp smpb avdd 0 kb_adc

* switch gates in phi2 (clk high, run high), benches/common.inc's kb_gates
Xg    p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb smp smpb kb_gates ph=1

* noiseless DC path into X: 1 kOhm at DC, 1 TOhm in the AC analysis
Bfb   fb 0 V = v(vout) - (kb_vo - 0.7)
Rdc   fb x 1k ac=1e12 noisy=0

* the ADC switch's DC probe: kb_ir into its capacitor node, out through the switch
Iadc 0 xadc.cadc DC {kb_ir}

* AC injections
Ii1 0 xota.s1 DC 0 AC {kb_a1}
Ii2 0 xota.s2 DC 0 AC {kb_a2}
Ii3 0 vout DC 0 AC {kb_a3}

* forcing paths
Rf1 xota.s1 nf1 {1 + 1e12*(1-kb_f1)}
Vf1 nf1 0 {kb_v1}
Rf2 xota.s2 nf2 {1 + 1e12*(1-kb_f2)}
Vf2 nf2 0 {kb_v2}
Rf3 vout nf3 {1 + 1e12*(1-kb_f3)}
Vf3 nf3 0 {kb_v3}

* capacitors of the kit's sizes (PLUS on the source, MINUS on ground)
XCu cu 0 cap_cmim @CS@
Vcu cu 0 DC 0 AC {kb_a0}
XCf cq 0 cap_cmim @CF@
Vcf cq 0 DC 0 AC {kb_a0}
XCr cr 0 cap_cmim @CR@
Vcr cr 0 DC 0 AC {kb_a0}
XCa ca 0 cap_cmim @CADC@
Vca ca 0 DC 0 AC {kb_a0}
XCm1 cm1 0 cap_cmim @CM1@
Vcm1 cm1 0 DC 0 AC {kb_a0}
XCm2 cm2 0 cap_cmim @CM2@
Vcm2 cm2 0 DC 0 AC {kb_a0}

.control
set num_threads=1
* ---- 1: the OTA's static curve: the input e = v(vcm) - v(x) for OUT from 0.30 to 0.90 V ----
foreach vo 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alterparam kb_vo = $vo
  reset
  op
  let e = v(vcm) - v(x)
  let o = v(vout)
  echo "dc $&o $&e"
end
* ---- 1b: the ADC switch's resistance at the same output levels (10 uA through it) ----
alterparam kb_ir = 10u
foreach vo 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alterparam kb_vo = $vo
  reset
  op
  let rsw = (v(xadc.cadc) - v(vout)) / 10u
  let lvl = 0.5 * (v(xadc.cadc) + v(vout))
  echo "ron $&lvl $&rsw"
end
alterparam kb_ir = 0
* ---- 2: the operating point at OUT 0.6 V (kept as strings: vectors go with their plot) ----
alterparam kb_vo = 0.6
reset
op
let v1op = v(xota.s1)
let v2op = v(xota.s2)
let voop = v(vout)
let xop = v(x)
echo "op_vout = $&voop"
echo "op_x = $&xop"
echo "op_s1 = $&v1op"
echo "op_s2 = $&v2op"
let v1hi = v1op + 0.25
let v1lo = v1op - 0.25
let v2hi = v2op + 0.25
let v2lo = v2op - 0.25
set s1op = "$&v1op"
set s2op = "$&v2op"
set s1hi = "$&v1hi"
set s1lo = "$&v1lo"
set s2hi = "$&v2hi"
set s2lo = "$&v2lo"
* ---- 3: the stages' largest currents (into the held node) ----
* stage 1: s1 held at its operating point, e = +0.3 V and -0.3 V (OUT target 0.9 V and 0.3 V)
alterparam kb_f1 = 1
alterparam kb_v1 = $s1op
alterparam kb_vo = 0.9
reset
op
let ia = i(vf1)
echo "i1_ep = $&ia"
alterparam kb_vo = 0.3
reset
op
let ia = i(vf1)
echo "i1_em = $&ia"
* stage 2: s2 held, s1 held 0.25 V above and below its operating point
alterparam kb_vo = 0.6
alterparam kb_f2 = 1
alterparam kb_v2 = $s2op
alterparam kb_v1 = $s1hi
reset
op
let ia = i(vf2)
echo "i2_up = $&ia"
alterparam kb_v1 = $s1lo
reset
op
let ia = i(vf2)
echo "i2_dn = $&ia"
* stage 3: OUT held at 0.6 V, s2 held 0.25 V above and below its operating point
alterparam kb_f1 = 0
alterparam kb_f3 = 1
alterparam kb_v2 = $s2hi
reset
op
let ia = i(vf3)
echo "i3_up = $&ia"
alterparam kb_v2 = $s2lo
reset
op
let ia = i(vf3)
echo "i3_dn = $&ia"
alterparam kb_f2 = 0
alterparam kb_f3 = 0
* ---- 4: four AC excitations at OUT 0.6 V, then at its full-scale ends 0.36 and 0.84 V ----
alterparam kb_a0 = 0
foreach lv 0.6 0.36 0.84
  alterparam kb_vo = $lv
  foreach k 0 1 2 3
    alterparam kb_a{$k} = 1
    reset
    ac dec 20 1k 3g
    wrdata ac{$k}_{$lv}.txt v(xota.s1) v(xota.s2) v(vout) v(x) v(vcm) i(vio) v(p) v(n) v(f) v(r) v(xadc.cadc)
    alterparam kb_a{$k} = 0
    if $lv = 0.6
      if $k = 0
* each capacitor's current over its 1 V at 1 MHz
        let w = 2 * pi * 1e6
        let mcu = mag(i(vcu)) / w
        let mcf = mag(i(vcf)) / w
        let mcr = mag(i(vcr)) / w
        let mca = mag(i(vca)) / w
        let mcm1 = mag(i(vcm1)) / w
        let mcm2 = mag(i(vcm2)) / w
        meas ac c_unit find mcu at=1e6
        meas ac c_f find mcf at=1e6
        meas ac c_r find mcr at=1e6
        meas ac c_adc find mca at=1e6
        meas ac c_m1 find mcm1 at=1e6
        meas ac c_m2 find mcm2 at=1e6
        echo "cap_unit = $&c_unit"
        echo "cap_cf = $&c_f"
        echo "cap_cr = $&c_r"
        echo "cap_adc = $&c_adc"
        echo "cap_cm1 = $&c_m1"
        echo "cap_cm2 = $&c_m2"
      end
    end
  end
end
echo "model_ac_done = 1"
.endc

.end
