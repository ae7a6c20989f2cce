* kedgesense OTA characterisation: kedge_ota with kedge_bias in an ideal amplify network
* Amplify network of phi2 without switches: Cs = 1 pF from the input plate p to X, Cf = 0.25 pF
* from X to OUT, Cr = 40 fF from X to AC ground, the OTA's own input capacitance; load 1 pF
* ADC + 0.2 pF wiring (with the Cf path about 1.4 pF). beta2 = Cf/(Cs+Cf+Cr+Cx), about 0.16
* with the OTA's input capacitance of about 0.27 pF (Cr here is 40 fF; the product's is 49 fF).
* DC bias: OUT is held at vout0 by a noiseless path from a shifted copy of OUT into X (an
* inductor of 1 GH: a short at DC, so the gate current of the input pair drops nothing across
* it, open above a few Hz, and no charge leaks onto X during a step).
* Figures: gain_db (open-loop gain at 1 Hz), beta2 (the amplify network's feedback factor), ugf_mhz (open-loop unity-gain frequency),
* pm_deg and fc_mhz (amplify-loop phase margin and crossover, Tian's two injections at the
* OTA output), psrr_db (avdd to input at 1 Hz), idd_ma (OTA and bias), settle_ns (0.1% of a
* 240 mV output step, worse polarity, step of the input plate with 0.1 ns edges). These hold on
* the schematic and on the netlist extracted from the layout alike.
* At ff_hot settle_ns reads a numerical creep of the 1 GH DC path on the floating island (it
* moves with the integrator and its tolerance: docs/failures.md item 35); no row reads this bench,
* and the settle rows come from benches/settle.sp.
* With opdev=1 (signoff sim ... ota --schematic --at opdev=1) also the sizing's inputs
* (sizing/size.py, design review B7), from device probes of the schematic's operating point:
* gm1dev_ms, gm1_ms (the loop's), eta1, gm2_ms, gm3_ms, cm1_ff, cm2_ff, cgd10_ff, c1_ff, c2_ff,
* cfold_ff and the poles pfold_mhz, pm1_mhz, pm2_mhz. The node capacitances are the devices'
* alone: the schematic has no wire loads (they are in the layout). The extracted netlist renumbers
* its devices, so these probes need the schematic; with opdev=1 on the extracted netlist ngspice
* stops with an error and the run is void.
.param vout0=0.6
.param opdev=0
.param vstep=0.06
vdd avdd 0 dc {vdd} ac 0
vss avss 0 0
ib avdd ibias 10u
xb avdd avss ibias vbn vbnc vbp kedge_bias
vcm inp 0 dc 0.7 ac 0
xo inp x o avdd avss vbn vbnc vbp kedge_ota
* Tian probe between the OTA output o and the network node out
vinj out o dc 0 ac 0
iinj 0 out dc 0 ac 0
* amplify network
vp p 0 dc 0 ac 0 pulse(0 {vstep} 5n 0.1n 0.1n 1u 2u)
cs p x 1p
cf x out 0.25p
cr x 0 40f
cl out 0 1.2p
* noiseless DC path: X follows OUT shifted by 0.7 - vout0
eshift ns 0 out 0 1
vshift ns2 ns {0.7-vout0}
ldc ns2 x 1e9
* the switch of the device-level section (an ideal source: its level is read after op)
vopdev nopdev 0 {opdev}
.option method=gear reltol=1e-4
.control
set num_threads=1
save all
* kept in the const plot (made before the first analysis), read after every analysis
let opdev_on = 0
op
let opdev_on = v(nopdev)
let idd = -i(vdd)*1000
echo "idd_ma = $&idd"
* ---- the sizing's inputs (sizing/size.py, design review B7): stage transconductances, the
* capacitance of each stage output and of the fold and mirror nodes from the operating point.
* A node's capacitance: each gate on it (intrinsic cgg plus both overlaps), each drain (cdd,
* its overlap and junction), each source (css, its overlap and junction). Schematic only.
if opdev_on > 0.5
  let gm_m1 = @n.xo.xm1.nsg13_lv_nmos[gm]
  let gm2 = @n.xo.xm6.nsg13_lv_nmos[gm]
  let gm3 = @n.xo.xm10.nsg13_lv_pmos[gm]
  let cm1 = @c.xo.xcm1.c1[capacitance]
  let cm2 = @c.xo.xcm2.c1[capacitance]
  let cgd10 = @n.xo.xm10.nsg13_lv_pmos[cgdol] + abs(@n.xo.xm10.nsg13_lv_pmos[cgd])
  let c1 = @n.xo.xm6.nsg13_lv_nmos[cgg] + @n.xo.xm6.nsg13_lv_nmos[cgsol] + @n.xo.xm6.nsg13_lv_nmos[cgdol]
  let c1 = c1 + @n.xo.xm4c.nsg13_lv_pmos[cdd] + @n.xo.xm4c.nsg13_lv_pmos[cgdol] + @n.xo.xm4c.nsg13_lv_pmos[cjd]
  let c1 = c1 + @n.xo.xm7b.nsg13_lv_nmos[cdd] + @n.xo.xm7b.nsg13_lv_nmos[cgdol] + @n.xo.xm7b.nsg13_lv_nmos[cjd]
* C2 without XM10's gate-drain part, which sits across s2 and out beside Cm2
  let c2 = @n.xo.xm10.nsg13_lv_pmos[cgg] + @n.xo.xm10.nsg13_lv_pmos[cgsol]
  let c2 = c2 + @n.xo.xm8b.nsg13_lv_pmos[cdd] + @n.xo.xm8b.nsg13_lv_pmos[cgdol] + @n.xo.xm8b.nsg13_lv_pmos[cjd]
  let c2 = c2 + @n.xo.xm9.nsg13_lv_nmos[cdd] + @n.xo.xm9.nsg13_lv_nmos[cgdol] + @n.xo.xm9.nsg13_lv_nmos[cjd]
* fold node f2 (output side): XM4c's source, XM4's and XM2's drains
  let cf = @n.xo.xm4c.nsg13_lv_pmos[css] + @n.xo.xm4c.nsg13_lv_pmos[cgsol] + @n.xo.xm4c.nsg13_lv_pmos[cjs]
  let cf = cf + @n.xo.xm4.nsg13_lv_pmos[cdd] + @n.xo.xm4.nsg13_lv_pmos[cgdol] + @n.xo.xm4.nsg13_lv_pmos[cjd]
  let cf = cf + @n.xo.xm2.nsg13_lv_nmos[cdd] + @n.xo.xm2.nsg13_lv_nmos[cgdol] + @n.xo.xm2.nsg13_lv_nmos[cjd]
  let p_fold = @n.xo.xm4c.nsg13_lv_pmos[gm] / (2 * pi * cf)
* stage-1 mirror node g1: both gates, XM7a's and XM3c's drains
  let cg1 = @n.xo.xm7a.nsg13_lv_nmos[cgg] + @n.xo.xm7a.nsg13_lv_nmos[cgsol] + @n.xo.xm7a.nsg13_lv_nmos[cgdol]
  let cg1 = cg1 + @n.xo.xm7b.nsg13_lv_nmos[cgg] + @n.xo.xm7b.nsg13_lv_nmos[cgsol] + @n.xo.xm7b.nsg13_lv_nmos[cgdol]
  let cg1 = cg1 + @n.xo.xm7a.nsg13_lv_nmos[cdd] + @n.xo.xm7a.nsg13_lv_nmos[cjd]
  let cg1 = cg1 + @n.xo.xm3c.nsg13_lv_pmos[cdd] + @n.xo.xm3c.nsg13_lv_pmos[cgdol] + @n.xo.xm3c.nsg13_lv_pmos[cjd]
  let p_m1 = @n.xo.xm7a.nsg13_lv_nmos[gm] / (2 * pi * cg1)
* stage-2 mirror node h: both gates, XM8a's and XM6's drains
  let ch = @n.xo.xm8a.nsg13_lv_pmos[cgg] + @n.xo.xm8a.nsg13_lv_pmos[cgsol] + @n.xo.xm8a.nsg13_lv_pmos[cgdol]
  let ch = ch + @n.xo.xm8b.nsg13_lv_pmos[cgg] + @n.xo.xm8b.nsg13_lv_pmos[cgsol] + @n.xo.xm8b.nsg13_lv_pmos[cgdol]
  let ch = ch + @n.xo.xm8a.nsg13_lv_pmos[cdd] + @n.xo.xm8a.nsg13_lv_pmos[cjd]
  let ch = ch + @n.xo.xm6.nsg13_lv_nmos[cdd] + @n.xo.xm6.nsg13_lv_nmos[cgdol] + @n.xo.xm6.nsg13_lv_nmos[cjd]
  let p_m2 = @n.xo.xm8a.nsg13_lv_pmos[gm] / (2 * pi * ch)
  let gm1dev_ms = gm_m1 * 1e3
  let gm2_ms = gm2 * 1e3
  let gm3_ms = gm3 * 1e3
  let cm1_ff = cm1 * 1e15
  let cm2_ff = cm2 * 1e15
  let cgd10_ff = cgd10 * 1e15
  let c1_ff = c1 * 1e15
  let c2_ff = c2 * 1e15
  let cfold_ff = cf * 1e15
  let pfold_mhz = p_fold / 1e6
  let pm1_mhz = p_m1 / 1e6
  let pm2_mhz = p_m2 / 1e6
  echo "gm1dev_ms = $&gm1dev_ms"
  echo "gm2_ms = $&gm2_ms"
  echo "gm3_ms = $&gm3_ms"
  echo "cm1_ff = $&cm1_ff"
  echo "cm2_ff = $&cm2_ff"
  echo "cgd10_ff = $&cgd10_ff"
  echo "c1_ff = $&c1_ff"
  echo "c2_ff = $&c2_ff"
  echo "cfold_ff = $&cfold_ff"
  echo "pfold_mhz = $&pfold_mhz"
  echo "pm1_mhz = $&pm1_mhz"
  echo "pm2_mhz = $&pm2_mhz"
end
* 1: open-loop gain A = v(o)/(v(inp)-v(x)), driven differentially from the input plate
alter vp acmag=1
ac dec 20 1 10g
let amp = v(o)/(v(inp)-v(x))
let gdb = db(amp)
meas ac gain_db find gdb at=1
meas ac ugf when gdb=0 fall=1
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
* the loop's gm1: A = gm1/(s Cm1) between the dominant pole and the higher ones (1 MHz here)
let amag = mag(amp)
meas ac a1m find amag at=1e6
if opdev_on > 0.5
  let gm1_ms = a1m * 2 * pi * 1e6 * op1.cm1 * 1e3
  let eta1 = gm1_ms / op1.gm1dev_ms
  echo "gm1_ms = $&gm1_ms"
  echo "eta1 = $&eta1"
end
* 2: supply to output in the same loop; PSRR = A/Add
alter vp acmag=0
alter vdd acmag=1
ac dec 20 1 10g
let add = v(o) - ac1.amp*(v(inp)-v(x))
let psr = db(ac1.amp/add)
meas ac psrr_db find psr at=1
alter vdd acmag=0
* 3, 4: loop gain T by voltage and current injection
alter vinj acmag=1
ac dec 40 1k 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
alter iinj acmag=0
let vb1 = ac3.v(out)
let i1 = -ac3.i(vinj)
let vb2 = v(out)
let zb = vb1/i1
let za = vb2/vb1
let hh = 1 + za/zb - 1/vb1
let tl = -hh*zb/(za+zb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
meas ac tdc_db find tdb at=1k
* beta2 = T/A, both read at 1 MHz (the feedback network's factor with the OTA's own input
* capacitance)
let tmag = mag(tl)
meas ac t1m find tmag at=1e6
let beta2 = t1m / ac1.a1m
echo "beta2 = $&beta2"
* 5, 6: 0.1% settling of a 240 mV output step, both polarities (input plate -+60 mV)
tran 10p 150n 0 20p
let vfin = v(out)[length(v(out))-1]
let err = abs(v(out)-vfin) - 0.24e-3
meas tran tlast1 when err=0 cross=last
let ts1 = (tlast1 - 5n)*1e9
echo "settle_fall_ns = $&ts1"
set tsf = "$&ts1"
alterparam vstep=-0.06
reset
tran 10p 150n 0 20p
let vfin = v(out)[length(v(out))-1]
let err = abs(v(out)-vfin) - 0.24e-3
meas tran tlast2 when err=0 cross=last
let ts2 = (tlast2 - 5n)*1e9
echo "settle_rise_ns = $&ts2"
let ts1 = $tsf
let settle_ns = ts1
if ts2 > ts1
  let settle_ns = ts2
end
echo "settle_ns = $&settle_ns"
.endc
.end
