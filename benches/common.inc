* kedgesense benches: the fixture that every transient bench shares.
*
* Timeline (every transient bench): vrail ramps 0 -> {vrail} in 0..10 ns, then avdd
* 0 -> {vdd} in 10..20 ns (vrail up before avdd, design review R3); the references and the
* bias current follow avdd's ramp and then stay steady. Cycle k spans [100k, 100k+100) ns:
* clk low (phi1) first, clk high (phi2) from 100k+50 ns; 200 ps edges, so the amplify phase
* starts at 100k+50.1 ns (clk rising at 50%). run is low (reset) through cycles 0 and 1 and
* rises at 220 ns, while clk is low: cycle 2 is partial, cycles 3 and 4 are the first two
* whole cycles, and the first measured cycle of any bench is cycle 5 or later (R6).
* The drop of a cycle changes 20 ns into its phi1 (kb_drop_at), a 1 ns edge.
* The sample of a cycle is OUT at the start of p2e's fall: the last instant at which the ADC
* switch's gates both sit at their rails (smp within 1% of avdd and smpb within 1% of avss added
* together), before that switch's own gate and channel charge reach OUT (design review R7). With
* its 96 um halves and 0.05 ns edges, OUT had already moved at the edges' 10% and
* 90% points (func bench at tt, 7 and 11 mV at OUT 0.37 and 0.85 V).
*
* A bench stretches an amplify phase by driving the "fill" input of kb_clk high from just
* before the clock's own fall to just after its next rise (see kb_clk).

.param kb_tr   = 10n          $ each supply ramp
.param kb_trun = 220n         $ run rises (cycle 2, clk low)

* ---- clock and run (avdd domain; kb_fe puts the clock driver's 50 ohm behind them) ----
* clk = max(10 MHz pulse train, fill): fill holds clk high across a skipped low phase, so a
* phase starting at T is stretched to 150 ns when fill rises at T+49.7 ns and falls at T+100.4 ns.
.subckt kb_clk clk run fill
Vpulse clkp 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Bclk   clk  0 V = max(v(clkp), v(fill))
Vrun   run  0 PWL(0 0 {kb_trun} 0 {kb_trun+200p} {vdd})
.ends kb_clk

* ---- the ADC's sampling switch and its 1 pF load (not part of kedge_top) ----
* Transmission gate on smp/smpb, W = 96 um each half in 12 fingers of 8 um, explicit junctions
* (end diffusions 0.34 um, shared ones 0.38 um; the drain side faces vout); 1 pF cap_cmim,
* 25.8 um square (1.5 fF/um^2 and 40 aF/um of edge), PLUS on the switch side.
* The ADC's own switch, sized once (design review B1) so that it acquires its 1 pF with a time
* constant of at most 1 ns at every corner over OUT 0.36..0.84 V, and then fixed: benches/adc.sp
* prints that time constant (0.64 ns worst, at ss_cold, OUT near 0.6 V, the transmission gate's
* mid-rail hole at avdd 1.08 V and -10 C; 2 um halves gave 43 ns there).
.subckt kb_adc vout smp smpb avdd avss
XMn vout smp  cadc avss sg13_lv_nmos w=96u l=0.13u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u
XMp vout smpb cadc avdd sg13_lv_pmos w=96u l=0.13u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u
XCadc cadc avss cap_cmim w=25.8u l=25.8u
.ends kb_adc

* ---- the front end as every transient bench drives it: the fixture (design review B5) ----
* Source impedances, as the datasheet's conditions of use state them:
*   vrail, vgated  1 ohm each: the header's taps. The bench's vrail is the ideal rail; the drop
*                  source sits between it and vgated's tap (vgated = vrail - drop, then 1 ohm).
*   vcm, vbase     100 ohm each: a reference buffer's output (0.7 V and 0.6 V, ramped with avdd).
*   clk, run       50 ohm each, behind their 200 ps edges (the clock driver).
*   ibias          10 uA, with 10 Mohm beside it (the bias source's output resistance).
* The IP sees only the tap side of each resistor; it decouples its own references where it needs to.
* It needs none on vcm and vbase: their kicks (S3's and Sfb's charge in phi1, up to 6.4 and 23 mV
* at the pins) die through the 100 ohm within the phase, and from 60 ns into each amplify phase to
* its sample they sit within 0.21 mV and 0.03 mV of the buffer's value (func bench at tt, commit
* 3ffd6b7).
.subckt kb_fe avdd vrail drop clk run vout smp p2
Rrail  vrail  vrail_t 1
Bvg    vg_i   0 V = v(vrail) - v(drop)
Rvg    vg_i   vgated_t 1
Vcm    vcm_i  0 PWL(0 0 {kb_tr} 0 {2*kb_tr} 0.7)
Rcm    vcm_i  vcm_t 100
Vbase  vbase_i 0 PWL(0 0 {kb_tr} 0 {2*kb_tr} 0.6)
Rbase  vbase_i vbase_t 100
Rclk   clk    clk_t 50
Rrun   run    run_t 50
Iib    avdd   ibias PWL(0 0 {kb_tr} 0 {2*kb_tr} 10u)
Rib    avdd   ibias 10meg
Xfe    avdd 0 vrail_t vgated_t vcm_t vbase_t ibias clk_t run_t vout smp smpb p2 p2b kedge_top
Xadc   vout smp smpb avdd 0 kb_adc
.ends kb_fe

* ---- the switch gates of a held phase (the loop, noise and model decks) ----
* The static levels that kedge_noc and kedge_lvl hold with run high, from ideal sources: ph = 1 is
* clk held high (phi2, amplify), ph = 0 clk held low (phi1, parking). With the clock generator's
* and the level shifters' latches in such a deck the operating point does not converge.
.subckt kb_gates p1 p1b p1e p1eb p2 p2b s4g srr srrb sro srob s1pb s2pb smp smpb params: ph=1
Vp1   p1   0 {vdd*(1-ph)}
Vp1b  p1b  0 {vdd*ph}
Vp1e  p1e  0 {vdd*(1-ph)}
Vp1eb p1eb 0 {vdd*ph}
Vp2   p2   0 {vdd*ph}
Vp2b  p2b  0 {vdd*(1-ph)}
Vs4g  s4g  0 {vdd*(1-ph)}
Vsrr  srr  0 {vdd*ph}
Vsrrb srrb 0 {vdd*(1-ph)}
Vsro  sro  0 {vdd*(1-ph)}
Vsrob srob 0 {vdd*ph}
Vs1pb s1pb 0 {vrail*ph}
Vs2pb s2pb 0 {vrail*(1-ph)}
Vsmp  smp  0 {vdd*ph}
Vsmpb smpb 0 {vdd*(1-ph)}
.ends kb_gates
