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

* ---- S1: p - vrail in phi1 (P side is the shared drain of S1 and S2); PMOS only ----
XM1p p s1pb vrail vrail sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ p; Ron 430 ohm at vrail 1.08 V ss_cold; gate off at vrail, well at vrail (R3)
* S1 has no NMOS half: its gate (p1, avdd) sits at most 0.24 V above its source (vrail >= 1.08 V),
* so it would carry no current, and its charge would only kick P (design review B6).
* ---- S2: p - vgated in phi2; PMOS only ----
XM2p p s2pb vgated vrail sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ p; as S1; off leak x Ron 0.6 uV at ss_hot (0.001% of 60 mV, budget 0.02%)
* S2 has no NMOS half, for the same reason as S1.

* ---- S3: n - vcm, p1e (PMOS-led; well at vcm, R2) ----
XM3p n p1eb vcm vcm sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ n; Ron 3.3 kohm at ss_cold: (R_S1+R_S3) Cs = 3.7 ns (budget 4); no wider: off gate overlap to avdd 1.1 fF (R2 budget 1.5 fF in all)
XM3n n p1e vcm avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ n; minimum: helps only at ff_cold, gate at avss in phi2

* ---- S4: n - x in phi2 and reset; PMOS only, on with its gate at avss, well at vcm (R2) ----
* s4g rises on phase 2's early edge, before the ADC's switch opens (kedge_noc, design review B2).
XM4 x s4g n vcm sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.235p ps=14.36u pd=7.26u $ x; Ron 1.28 kohm at ss_cold: R_S4 Cx = 0.36 ns with the OTA input 0.27 pF (plan budget 0.2 ns, set for 0.15 pF): kept, since its channel charge lands on the island (offset row); its pole near 440 MHz is inside the loop bench's phase margin
* S4's charge on X (design review B3): a PMOS dummy with source and drain on x turns on
* as S4 turns off and takes back the channel and overlap charge that S4 leaves on the island, so
* the parking loop holds OUT near VBASE. Its gate s4d swings avss..vcm (an inverter supplied from
* vcm), so in phi2 it sits off at vcm, not at avdd: no avdd-moving capacitance joins X (R2).
XM4d x s4d x vcm sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ x; 0.69 of S4's width, set on the park level at tt (OUT 23 mV under VBASE with 3.25 um, half width, and 7 mV over with 5 um, OTA of commit 0ddc527); at 4.5 um the park is -8.1 to +8.3 mV over the five corners (settle bench, commit 008aa63)
XM4dn s4d s4g avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ s4d; pulls the dummy's gate to avss as s4g rises (dummy on as S4 turns off)
XM4dp s4d s4g vcm vcm sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ s4d; holds the dummy's gate at vcm while S4 is on (Vsg 0: off); off while s4g is high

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
* ---- estimated wire capacitance (design review B4), from the floorplan in kedge_top.sp ----
* 0.15 fF/um for every routed net: a 0.2 um Metal2/Metal3 line, 18 aF/um2 of area and 35 aF/um
* of fringe on each edge to substrate, plus 41 aF/um of sidewall to a neighbour on each side at
* minimum space, all counted to avss (the kit's magic extraction table, ihp-sg13g2-extract.tech,
* metal2); on the upper metals it overstates. The phase lines that drive this block's gates are
* counted in their drivers' leaves (kedge_noc, kedge_lvl). x and n run between avss shields.
cw_p      p      avss 10.5f  $ 70 um x 0.15 fF/um: bottom-plate strap under the four Cs units (58 um) and on to S1/S2 (12 um)
cw_n      n      avss 12.8f  $ 85 um x 0.15: top-plate strap over the five units (72 um) and down to S3/S4 (13 um)
cw_x      x      avss 6.8f   $ 45 um x 0.15: S4 and its dummy to Cr (10 um) and on to the OTA's inverting input (35 um)
cw_f      f      avss 3.8f   $ 25 um x 0.15: Cf's bottom plate to Sfb and Sfo at the array's right end
cw_r      r      avss 2.3f   $ 15 um x 0.15: Cr's bottom plate to Sro and Srr
cw_out    out    avss 9f     $ 60 um x 0.15: the OTA's output to Sfo and Sro (30 um) and on to the vout pin for the ADC (30 um)
cw_vcm    vcm    avss 6f     $ 40 um x 0.15: the vcm pin to S3, the S3/S4 wells and the dummy's inverter
cw_vbase  vbase  avss 4.5f   $ 30 um x 0.15: the vbase pin to Sfb and Srr
cw_vrail  vrail  avss 2.3f   $ 15 um x 0.15: the vrail tap to S1 and the S1/S2 well
cw_vgated vgated avss 2.3f   $ 15 um x 0.15: the vgated tap to S2
cw_s4d    s4d    avss 1.2f   $ 8 um x 0.15: the dummy's inverter to its gate
.ends kedge_sc
