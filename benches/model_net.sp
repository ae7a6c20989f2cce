kedgesense model, block 2: the switched-capacitor network with a near-ideal OTA
*
* Run by benches/model.py (model/extract.py says how each figure is read), which puts the corner's
* header and netlist ahead of this text and fills @DROP@ and @TSTOP@. The real kedge_sc, kedge_noc,
* two kedge_lvl and the ADC's switch on its 1 pF (benches/common.inc), behind the fixture's source
* impedances, with the OTA replaced by a transconductor of 10 mS into 100 MOhm (gain 1e6, resting
* at 0.6 V) that saturates at 1 mA, OUT clamped by diodes near 0.2 V and 1.0 V (in reset OUT has no
* feedback). The drop steps through -60, -40, .. +60 mV, each for two cycles from cycle 5 on.
* Writes net.txt (wrdata: time, OUT, clk, p2, p1, smp, smpb, s4g, the input plate p).

.include $ROOT/analog/kedge_top.sp
.include $ROOT/benches/common.inc

.option method=gear reltol=1e-4

.model kb_dcl d is=1e-15 n=1
.subckt kb_net avdd avss vrail vgated vcm vbase clk run vout smp smpb p2 p1 s4g p
Bota  avss vout I = 1e-3 * tanh(10 * (v(vcm) - v(x)))
Rota  vout vrest 100meg
Vrest vrest avss 0.6
Vlo   vlo avss 0.2
Vhi   vhi avss 1.0
Dlo   vlo vout kb_dcl
Dhi   vout vhi kb_dcl
xsc   p n x f r vout vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob
+     s1pb s2pb avdd avss kedge_sc
xnoc  clk run avdd avss p1 p1b p1e p1eb p2 p2b smp smpb s4g srr srrb sro srob kedge_noc
xlvl1 vrail avss p1 p1b s1p s1pb kedge_lvl
xlvl2 vrail avss p2 p2b s2p s2pb kedge_lvl
.ends kb_net

Vavdd avdd 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} {vdd})
Vrail vrail 0 PWL(0 0 {kb_tr} {vrail})
Vdrop drop 0 PWL(@DROP@)
Vfill fill 0 0
Xclk clk run fill kb_clk

* the fixture's source impedances (benches/common.inc, kb_fe)
Rrail  vrail  vrail_t 1
Bvg    vg_i   0 V = v(vrail) - v(drop)
Rvg    vg_i   vgated_t 1
Vcm    vcm_i  0 PWL(0 0 {kb_tr} 0 {2*kb_tr} 0.7)
Rcm    vcm_i  vcm_t 100
Vbase  vbase_i 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} 0.6)
Rbase  vbase_i vbase_t 100
Rclk   clk    clk_t 50
Rrun   run    run_t 50
Xn     avdd 0 vrail_t vgated_t vcm_t vbase_t clk_t run_t vout smp smpb p2 p1 s4g p kb_net
Xadc   vout smp smpb avdd 0 kb_adc

.control
set num_threads=1
save v(vout) v(clk) v(p2) v(p1) v(smp) v(smpb) v(s4g) v(p)
tran 500p @TSTOP@ 0 500p
wrdata net.txt v(vout) v(clk) v(p2) v(p1) v(smp) v(smpb) v(s4g) v(p)
echo "model_net_done = 1"
.endc

.end
