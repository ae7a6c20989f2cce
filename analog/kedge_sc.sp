* kedge_sc: switched-capacitor network of kedgesense (bottom-plate sampling, gain Cs/Cf = 4)
*
* Nodes: p = input plate of Cs, n = summing plate of Cs, x = OTA inverting input, f = output
* plate of Cf, r = plate of Cr, out = OTA output.
* cap_cmim: PLUS is the top plate; top plates face n and x, bottom plates face p, f and r.
* Phases (from kedge_noc): phi1 = p1 family high, phi2 = p2 family high; reset = run low.
*   phi1: S1, S3, Sfb, Sro closed; phi2: S2, S4, Sfo, Srr closed;
*   reset: S1, S3, S4, Sfb, Srr closed; S2, Sfo, Sro open.
* Switch gates: s1pb, s2pb swing avss..vrail (kedge_lvl outputs); all others avss..avdd.
* All MOS L = 0.13 um. Every switch gives as/ad/ps/pd (kit formula for its ng): the drain
* (the smaller, shared diffusion for ng >= 2) faces the node named first in its comment.
* Ron: S1, S3, S4, Sfo as measured by benches/noc.sp (DC); the others from a 1 mV DC
* measurement of a 1 um device, scaled by width. Worst corner unless named.
*
.subckt kedge_sc p n x f r out vrail vgated vcm vbase p1 p1b p1e p1eb p2 p2b s4g srr srrb
+ sro srob s1pb s2pb avdd avss

* ---- capacitors: one 250 fF unit (12.85 um square), Cs = four units, so Cs:Cf = 4:1 ----
XCs1 n p cap_cmim w=12.85u l=12.85u   $ Cs unit 1 of 4 (top plate n)
XCs2 n p cap_cmim w=12.85u l=12.85u   $ Cs unit 2 of 4
XCs3 n p cap_cmim w=12.85u l=12.85u   $ Cs unit 3 of 4
XCs4 n p cap_cmim w=12.85u l=12.85u   $ Cs unit 4 of 4: Cs = 1.0 pF
XCf  n f cap_cmim w=12.85u l=12.85u   $ Cf = one unit, 0.25 pF: gain 4 set by the unit count
XCr  x r cap_cmim w=5.7u l=5.7u       $ Cr 49 fF: beta1 = Cr/(Cr+Cx) = 0.15 with the OTA input 0.27 pF + S4 junction, within 10% of beta2 = 0.16

* ---- S1: p - vrail in phi1 (P side is the shared drain of S1 and S2) ----
XM1p p s1pb vrail vrail sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ p; Ron 430 ohm at vrail 1.08 V ss_cold; gate off at vrail, well at vrail (R3)
XM1n p p1 vrail avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ p; TG half kept minimum: at p = vrail >= avdd it carries no current
* ---- S2: p - vgated in phi2 ----
XM2p p s2pb vgated vrail sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ p; as S1; off leak x Ron 0.6 uV at ss_hot (0.001% of 60 mV, budget 0.02%)
XM2n p p2 vgated avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ p; minimum TG half, as S1

* ---- S3: n - vcm, p1e (PMOS-led; well at vcm, R2) ----
XM3p n p1eb vcm vcm sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ n; Ron 3.3 kohm at ss_cold: (R_S1+R_S3) Cs = 3.7 ns (budget 4); no wider: off gate overlap to avdd 1.1 fF (R2 budget 1.5 fF in all)
XM3n n p1e vcm avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ n; minimum: helps only at ff_cold, gate at avss in phi2

* ---- S4: n - x in phi2 and reset; PMOS only, on with its gate at avss, well at vcm (R2) ----
XM4 x s4g n vcm sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.235p ps=14.36u pd=7.26u $ x; Ron 1.28 kohm at ss_cold: R_S4 Cx = 0.36 ns with the OTA input 0.27 pF (plan budget 0.2 ns, set for 0.15 pF): kept, since its channel charge lands on the island (offset row); its pole near 440 MHz is inside the loop bench's phase margin

* ---- Sfb: f - vbase in phi1 (resets Cf to vcm - vbase) ----
XMfbn f p1 vbase avss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ f; TG 8.5 kohm at 0.6 V ss_cold: 2.1 ns on Cf in a 49 ns phase
XMfbp f p1b vbase avdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ f; equal to the NMOS half (TG resistance flat at 0.6 V)
* ---- Sfo: f - out in phi2 (closes the amplify loop) ----
XMfon f p2 out avss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ f; worst over out 0.36..0.84 V: 159 ohm tt, 345 ohm ss_hot (R_Sfo Cf 0.09 ns); 1.16 kohm ss_cold (mid-rail hole, 0.29 ns)
XMfop f p2b out avdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ f; PMOS half carries out above 0.6 V; equal width keeps the TG flat
* ---- Sro: r - out in phi1, not in reset (closes the parking loop through Cr) ----
XMron r sro out avss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ r; TG 6.4 kohm at 0.6 V ss_cold: 0.2 ns on Cr, far above the parking loop's crossover
XMrop r srob out avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ r; equal half
* ---- Srr: r - vbase in phi2 and reset (re-references Cr) ----
XMrrn r srr vbase avss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ r; TG 13 kohm at ss_cold: 0.4 ns on Cr in a 49 ns phase
XMrrp r srrb vbase avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ r; equal half
.ends kedge_sc
