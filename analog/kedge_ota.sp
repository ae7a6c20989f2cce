* kedge_ota: three-stage nested-Miller OTA of kedgesense.
* inn is X, the summing island (inverting input); inp is VCM = 0.7 V.
* Stage 1 (inverting from inp): NMOS pair folded into PMOS cascodes, NMOS mirror load (l=2u).
*   The X device's drain is the fold node f1, held by a PMOS cascode. The cascodes' gate vbf
*   comes from a replica of the pair's source (XMfr, from inp) lifted by a diode (XMfw) and
*   dropped by a replica of the cascode (XMfd): f1 sits one diode Vgs above the pair's source at
*   every corner, so the pair keeps its Vds when the thresholds fall (design review B8), and no
*   avdd-referenced device sets f1 (design review R2). Pair Vds at the loop bench's operating
*   point (OUT 0.6 V), OTA of commit d4433a7: 0.36 V at tt, 0.35 V at ss_hot, 0.43 V at ss_cold, 0.33 V at ff_cold and
*   0.23 V at ff_hot, where its Vdsat is 0.19 V (66 mV of Vds there before, design review B8);
*   the fold source XM3 keeps 0.35 V against its Vdsat of 0.20 V at ss_cold. With the 72.8 um fold
*   sources (OTA bench operating point): pair 0.24 V at ff_hot, XM3 0.34 V at ss_cold.
* Stage 2 (non-inverting): NMOS common source into a PMOS 1:1 mirror of narrow, short devices
*   (low gm for their noise current, the mirror pole kept high), sink on the weak-diode line
*   vbnc (low gm); no fixed current share (design review B1: stage 2's noise current reaches
*   OUT above the crossover).
* Stage 3 (inverting): PMOS common source, NMOS current-source load from a local diode.
* Cm1: out to the stage-1 output (s1), Cm2: out to the stage-2 output (s2); cap_cmim, top plate
* (PLUS) on the stage output, bottom plate (MINUS) on out, the low-impedance node.
* Figures below: "ss_hot op" and "tt op" are the OTA bench's operating point (benches/ota.sp);
* "sizing" is python3 -m sizing.size (build/sizing.txt) with the OTA bench's ss_hot figures in
* sizing/ota_ss_hot.txt: the least settling time of its loop model within the margin and noise
* goals and this netlist's supply current. The sizing does not reproduce this netlist within 15%
* (gm2, gm3, Cm2 and the settling time outside; design review B7 pending); build/sizing.txt sets
* the two side by side.
* Ports: vbpc (the PMOS cascode gate of kedge_bias) is no port of this version: no device here
* uses it (design review B6).
.subckt kedge_ota inp inn out avdd avss vbn vbnc vbp
* ---- stage 1 ----
XM5   s    vbn  avss avss sg13_lv_nmos w=210u l=1u ng=21 $ tail, 21 units of kedge_bias's 10 uA NMOS source: 221 uA (ss_hot op; sizing 214 uA for its gm1 of 0.94 mS)
XM1   f1   inn  s    avss sg13_lv_nmos w=60u l=1u ng=6 $ X device, drain on the fold node f1: gm 1.29 mS at 110 uA (gm/ID 11.7, ss_hot op), loop gm1 1.07 mS (sizing 0.94 mS from a 43 um pair at 107 uA with Cm1 1.33 pF, its width searched against beta2; an earlier sizing's 1.67 mS, tried on this branch with a wider pair, lowered beta2 and the hot corners' crossover and missed the settle rows). 60 um rather than 90 um: less X-island capacitance (noise bench cx 324 against 435 fF at tt), so beta2 0.160 and the hot corners settle (settle bench ff_hot 33.7 -> 31.6 ns rise); 60 um2 for the offset row
XM2   f2   inp  s    avss sg13_lv_nmos w=60u l=1u ng=6 $ VCM device, matched to XM1 (separate instance, own mismatch draw)
XM3   f1   vbp  avdd avdd sg13_lv_pmos w=72.8u l=1u ng=7 $ fold source, 14.56 PMOS units = 144 uA (110 pair + 34 fold, ss_hot op); 2.8 um over 14 units for the fold branch at ff_hot, where the tail runs 11.5 uA a unit (its Vds 0.41 V against the reference diode's 0.19 V): 14 units left the branch 19 uA, which bounds stage 1's output current while the X step holds the mirror off (settle bench ff_hot fall 32.8 ns; with 25 uA 28.9 ns); gm/ID 7.1 (Vdsat 0.25 V) is what its Vds of 0.38 V at ss_hot allows: the largest stage-1 noise term
XM4   f2   vbp  avdd avdd sg13_lv_pmos w=72.8u l=1u ng=7 $ fold source, matched to XM3
XM3c  g1   vbf  f1   f1   sg13_lv_pmos w=60u l=0.3u ng=6 $ PMOS cascode, gate on vbf; own n-well tied to f1, so no body effect carries avdd into f1 (supply row); fold pole 522 MHz at ss_hot (OTA bench, sizing/ota_ss_hot.txt)
XM4c  s1   vbf  f2   f2   sg13_lv_pmos w=60u l=0.3u ng=6 $ PMOS cascode, output side, matched to XM3c (own n-well on f2)
XM7a  g1   g1   avss avss sg13_lv_nmos w=10u l=2u ng=1 $ mirror diode: gm/ID 7.6 at ss_hot, so g1 sits near s1 (XM6's Vgs); l=2u for the stage-1 gain; mirror pole 105 MHz at ss_hot (OTA bench)
XM7b  s1   g1   avss avss sg13_lv_nmos w=10u l=2u ng=1 $ mirror output, matched to XM7a
* fold-cascode gate vbf (design review B8): vbf = inp - Vgs(XMfr) + Vgs(XMfw) - Vsg(XMfd), so
* f1 = vbf + Vsg(XM3c) = s + Vgs(XMfw) with XMfr at the pair's and XMfd at the cascode's density
XMfr  avdd inp  fs   avss sg13_lv_nmos w=6u l=1u ng=1 $ replica of the pair device (11 uA at the pair's ID/W), source fs follows s
XMfs  fs   vbn  avss avss sg13_lv_nmos w=20u l=1u ng=2 $ 2 NMOS units = 20 uA: XMfr's 10 uA and XMfw's 10 uA
XMfw  fa   fa   fs   avss sg13_lv_nmos w=6u l=1u ng=1 $ lift diode, 10 uA: its Vgs is the pair's Vds
XMfp  fa   vbp  avdd avdd sg13_lv_pmos w=10u l=1u ng=2 $ 2 PMOS units = 20 uA into fa: XMfw's and XMfd's 10 uA each
XMfd  vbf  vbf  fa   fa   sg13_lv_pmos w=16u l=0.3u ng=2 $ replica of the cascode at its ID/W (own n-well on fa), 10 uA
XMfq  vbf  vbn  avss avss sg13_lv_nmos w=10u l=1u ng=1 $ 1 NMOS unit = 10 uA out of vbf
* ---- stage 2 ----
XM6   h    s1   avss avss sg13_lv_nmos w=20u l=2u ng=2 $ stage-2 input, gm2 = gm6 = 0.37 mS at 43 uA (ss_hot op; sizing 0.166 mS): kept above the sizing for the loop bench's margins (on this branch, about half this gm2 with a 25 uA stage 2 cost 8 deg of phase margin at tt)
XM8a  h    h    avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror diode, gm/ID 4.5 (ss_hot op): narrow for a low gm (noise: 4 um rather than 6 um pays for XM3's extra 2.8 um, noise bench tt 168.1 -> 167.1 uV with both), short for its pole; l=1u moved the pole down and the gain margin to 2 dB (loop bench tt)
XM8b  s2   h    avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror output, 1:1; Vds 0.50 V against Vdsat 0.36 V at ss_hot, least at ff_hot with OUT at 0.36 V: 0.38 V against 0.35 V
XM9   s2   vbnc avss avss sg13_lv_nmos w=4u l=3u ng=1 $ sink, 4x the weak diode of kedge_bias (w=1u l=3u at 10 uA): 43 uA at gm/ID 3.5 (ss_hot op), a quarter of the gm of a sink on vbn at the same current (gm/ID 14 at ss_hot)
* ---- stage 3 ----
XM10  out  s2   avdd avdd sg13_lv_pmos w=240u l=0.25u ng=24 $ driver, gm3 6.35 mS at 564 uA (ss_hot op; sizing 5.37 mS); doubled from 120 um: gain margin 6.0 -> 8.6 dB and noise 198 -> 177 uV (loop and noise benches, tt, on this branch); short l for a small C2
XM11  out  nb3  avss avss sg13_lv_nmos w=120u l=0.5u ng=12 $ load, 12x XM11d = 564 uA at ss_hot; short L keeps its Cgd from out small
XM11d nb3  nb3  avss avss sg13_lv_nmos w=10u l=0.5u ng=1 $ local diode: out's steps reach no shared bias net
XM11p nb3  vbp  avdd avdd sg13_lv_pmos w=20u l=1u ng=4  $ 4 PMOS units = 40 uA into the local diode
* ---- compensation ----
XCm1  s1   out  cap_cmim w=27.4u l=27.4u $ Cm1 1.24 pF at ss_hot (OTA bench; sizing 1.33 pF), top plate on s1
XCm2  s2   out  cap_cmim w=13u l=13u $ Cm2 0.28 pF at ss_hot, with Cgd(XM10) 0.09 pF, 0.37 pF in the loop (OTA bench; sizing 0.200 pF + Cgd), top plate on s2
XCnb3 nb3 avss cap_cmim w=36u l=36u $ 2 pF on the local sink bias (about 1300 um2, kept): it filters the local diode's noise, which XM11 copies twelve times into OUT (noise bench, tt, on this branch: stage-3 term 34 uV with it, 62 uV without); top plate on nb3, bottom on avss
* Wire loads: none drawn here. The OTA's straps are in its layout (layout/kedge_ota.py), and
* every whole-circuit row simulates the netlist extracted from it (the layout key of kedge_ota in
* signoff/kedgesense.toml); the estimated loads of design review B4 went with the drawing.
.ends kedge_ota
