* kedge_ota: three-stage nested-Miller OTA of kedgesense.
* inn is X, the summing island (inverting input); inp is VCM = 0.7 V.
* Stage 1 (inverting from inp): NMOS pair folded into PMOS cascodes, NMOS mirror load (l=2u).
*   The X device's drain is the fold node f1, held by a PMOS cascode whose gate is vbn (an
*   avss-referenced diode), so f1 does not follow avdd (design review R2); the pair has about
*   0.37 V of Vds, well in saturation (no NMOS cascode on the pair).
* Stage 2 (non-inverting): NMOS common source into a PMOS 1:2 mirror, NMOS cascoded sink.
* Stage 3 (inverting): PMOS common source, NMOS current-source load.
* Cm1: out to the stage-1 output (s1), Cm2: out to the stage-2 output (s2); cap_cmim, bottom
* plate (MINUS) on out, the low-impedance node.
* Sizing: python3 -m sizing.size (first cut from the ss_hot gm/ID tables) is quoted as "sizing" below;
* the netlist departs from it where the whole-circuit benches showed it must, each departure said
* beside its device.
* vbpc is a port of the contract (docs/blocks.md) but no device of this version uses it.
.subckt kedge_ota inp inn out avdd avss vbn vbnc vbp vbpc
* ---- stage 1 ----
XM5   s    vbn  avss avss sg13_lv_nmos w=160u l=1u ng=16 $ tail, 16 units = 160 uA (sizing 223 uA for gm1/0.80); 160 uA serves since the uncascoded pair gives the fold about 0.95 of its gm, and it is above the slew floor I1 >= 85 uA; Vds >= 0.15 V at 1.03 V
XM1   f1   inn  s    avss sg13_lv_nmos w=70u l=1u ng=7 $ X device, drain on the fold node f1: gm1 about 1.0 mS at 80 uA (gm/ID 13, ss_hot; sizing 1.34 mS with Cm1 1.44 pF, the same gm1/Cm1 ratio within 15% as 1.0 mS with 0.87 pF); 70 um2 for the offset row (pair sigma 0.66 mV, Pelgrom 3.9 mV um)
XM2   f2   inp  s    avss sg13_lv_nmos w=70u l=1u ng=7   $ VCM device, matched to XM1 (separate instance, own mismatch draw)
XM3   f1   vbp  avdd avdd sg13_lv_pmos w=60u l=1u ng=6   $ fold source, 12 units = 120 uA (80 pair + 40 fold); gm/ID 7 keeps its offset share 0.32 mV
XM4   f2   vbp  avdd avdd sg13_lv_pmos w=60u l=1u ng=6   $ fold source, matched to XM3
XM3c  g1   vbn  f1   f1   sg13_lv_pmos w=60u l=0.3u ng=6 $ PMOS cascode, 40 uA, gate on vbn (avss-referenced): f1 = vbn + Vsg = 0.74 V at ss_hot, leaving the fold source 0.3 V at 1.03 V; wide and short for a small Vsg; own n-well tied to f1, so no body effect carries avdd into f1 (supply row)
XM4c  s1   vbn  f2   f2   sg13_lv_pmos w=60u l=0.3u ng=6 $ PMOS cascode, output side, matched to XM3c (own n-well on f2)
XM7a  g1   g1   avss avss sg13_lv_nmos w=20u l=2u ng=2   $ mirror diode, 40 uA: 40 um2, offset share 0.31 mV; no cascode (Vgs too small for two Vdsat)
XM7b  s1   g1   avss avss sg13_lv_nmos w=20u l=2u ng=2   $ mirror output, matched to XM7a; l=2u for the stage-1 gain
* ---- stage 2 ----
XM6   h    s1   avss avss sg13_lv_nmos w=7.5u l=2u ng=2 $ gm6 about 0.14 mS at 17 uA, same density as XM7a; gm2 = 2*gm6 = 0.28 mS (sizing 0.116 mS; raised on the settle bench to move the stage-2/3 poles out at ss_hot)
XM6f  n6f  vbn  avss avss sg13_lv_nmos w=15u l=1u ng=2  $ 15 uA fixed share (2 units): keeps the 1:2 mirror balanced against the doubled sink XM9
XM6fc h    vbnc n6f  avss sg13_lv_nmos w=10u l=0.5u ng=2  $ cascode: the fixed share keeps its ratio to the sink XM9
XM8a  h    h    avdd avdd sg13_lv_pmos w=12u l=0.25u ng=2 $ mirror diode, 32 uA; short L keeps its pole above 4 GHz*rad
XM8b  s2   h    avdd avdd sg13_lv_pmos w=24u l=0.25u ng=4 $ 1:2 mirror output, I2 = 60 uA (slew floor I2 >= 38 uA; doubled with gm2)
XM9c  s2   vbnc n9   avss sg13_lv_nmos w=20u l=0.5u ng=2 $ cascode of the stage-2 sink (stage-2 gain), scaled with XM9
XM9   n9   vbn  avss avss sg13_lv_nmos w=60u l=1u ng=6   $ sink, 6 units = 60 uA
* ---- stage 3 ----
XM10  out  s2   avdd avdd sg13_lv_pmos w=120u l=0.25u ng=12 $ gm3 about 3 mS at 240 uA (gm/ID 12; sizing 4.5 mS at 379 uA, trimmed on the settle bench: a wider driver adds C2 and cost phase margin); short l for a small C2; out up to 0.84 V at 1.03 V
XM11  out  nb3  avss avss sg13_lv_nmos w=60u l=0.5u ng=6 $ load, 6x XM11d = 240 uA >= slew floor I3 >= 185 uA (SR (CL + Cm1 + Cm2)); short L keeps its Cgd from out small
XM11d nb3  nb3  avss avss sg13_lv_nmos w=10u l=0.5u ng=1 $ local diode: out's steps reach no shared bias net (time constant about 1 ns)
XM11p nb3  vbp  avdd avdd sg13_lv_pmos w=20u l=1u ng=4  $ 4 PMOS units = 40 uA into the local diode
* ---- compensation ----
XCm1  s1   out  cap_cmim w=24u l=24u $ Cm1 = 0.87 pF (sizing 1.44 pF with C1 and C2 counted; trimmed on the settle bench at ss_hot against the phase-margin floor at ff_cold, with gm1 scaled to keep gm1/Cm1), top plate on s1
XCm2  s2   out  cap_cmim w=11u l=11u $ Cm2 = 0.18 pF (sizing 0.30 pF, less XM10's Cgd of about 0.1 pF that adds to it in the transistor loop): raised from 0.12 pF on the loop and noise benches to damp the stage-2/3 pole pair (gain margin, noise peaking near 150 MHz), top plate on s2
XCnb3 nb3 avss cap_cmim w=36u l=36u $ 2 pF on the local sink bias: filters the diode pair's noise, which XM11 copies six times into OUT, above about 40 MHz; top plate on nb3
.ends kedge_ota
